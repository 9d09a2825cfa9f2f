# Layout

The QVCO is drawn by our own klayout.db code (`micqo/layout/`) from the design file. The kit's SG13_dev PCells give every device (npn13G2, cmim, rppd, rhigh and the nmos PCell as sg13_lv_nmos), and our code draws only the wires, via stacks, guard rings and labels. `micqo layout` writes `tank_coil`, `couple_coil`, `vco_core`, `qvco` and the coil-free copy `qvco_nocoil` into `build/gds/`.

![qvco](qvco_layout.png)

The picture is `micqo render build/gds/qvco.gds qvco doc/qvco_layout.png` of the pass-8 design (doc/sizing.md). It shows conductors, vias and MIM only; the coil markers would cover the windings.

## Floorplan

The three coils stand in one row with the design's gap of 150 um between cell edges. The bounding box is the coil row's, 1271.0 by 354.6 um, and the sizer's area model is that row (doc/sizing.md). The coupling coil sits at the centre with its ports down. Each tank coil is turned so that its ports face the coupling coil, and tank Q is the mirror image of tank I about the row's centre line. Each core sits in the gap beside its tank's ports, so the tank leads run about 20 um from the coil to the core. The gap's drawing keeps its distance to the coupling coil, so a smaller coupling coil moves the cores with it; a gap under 145 um can't hold a core and the generator stops. The coupling leads run from the bottom of each core to the coupling coil's ports, about 240 um each, inside the coupling coil's guard ring but outside its marker. The tail mirror and the bias sit in the strip under the coupling coil, right below its centre tap. The gate hold MIMs fill the tops of the gaps and the decoupling MIMs their bottoms. Every bus that both halves share (VDD, GND, VCTRL, VREF and the mirror gate) runs along the bottom edge.

| block | cells | width (um) | height (um) | centre x (um) | centre y (um) |
| --- | --- | --- | --- | --- | --- |
| qvco | 1 | 1271.0 | 354.6 | 0.0 | 0.0 |
| tank coil I | 1 | 354.6 | 354.6 | -458.2 | 0.0 |
| coupling coil | 1 | 262.6 | 262.6 | 0.0 | 0.0 |
| tank coil Q | 1 | 354.6 | 354.6 | 458.2 | 0.0 |
| core I | 1 | 129.2 | 104.0 | -211.4 | 0.0 |
| core Q | 1 | 129.2 | 104.0 | 211.4 | 0.0 |
| VREF decoupling MIM (I side) | 1 | 27.0 | 27.0 | -247.1 | -87.1 |
| VDD decoupling MIM (I side) | 1 | 37.7 | 37.7 | -209.8 | -136.8 |
| gate hold MIM (I side) | 2 | 137.8 | 67.8 | -207.8 | 91.3 |
| VREF decoupling MIM (Q side) | 1 | 27.0 | 27.0 | 247.1 | -87.1 |
| VDD decoupling MIM (Q side) | 1 | 37.7 | 37.7 | 209.8 | -136.8 |
| gate hold MIM (Q side) | 1 | 67.8 | 67.8 | 172.8 | 91.3 |
| tail mirror and reference | 9 | 65.5 | 5.4 | -7.2 | -143.5 |
| gate filter resistor | 1 | 309.9 | 0.9 | 0.0 | -156.8 |
| bias sink | 1 | 1.0 | 5.4 | 34.5 | -143.5 |
| VREF top resistor | 1 | 6.4 | 3.7 | 49.0 | -144.7 |

The table is printed by `micqo floorplan` from the drawn GDS. Sizes include each cell's implant and guard ring.

### Ports

| port | layer | place |
| --- | --- | --- |
| VDD | TopMetal2 | bottom bus, x = 0 |
| GND | Metal1 | bottom bus, x = 0 |
| VCTRL | Metal3 | bottom bus, x = 0 |
| IREF | Metal2 | left end of the gate filter resistor, x = -157 um |
| IP, IN | TopMetal1 | tank I leads, x = -289.6 um |
| QP, QN | TopMetal1 | tank Q leads, x = 289.6 um |

## vco_core

The core is drawn as two mirror-image halves about its horizontal centre line, the P half below and the N half above. Each half holds its four one-stripe HBTs in a row, its eleven varactors, R_B and C2. The tank nodes run as two TopMetal2 buses, 8 um wide, from the core's tank side across the HBT collectors and the varactor gates. The emitters meet on one Metal3 spine through the centre line, which also reaches R_E and C_E.

The two cross-coupled pairs (C1 and the fixed MIM pair across the tank) sit on the centre line. Each pair is drawn point-symmetric about its own centre, so that the top plate of one element and the bottom plate of the other reach the same bus through the same wiring. A plain mirror image would put both risers of a pair on one line.

## Guard rings

Each coil keeps its own ring with its one break, turned with the coil. Each core has a closed p+ ring of its own, which encloses no coil. The grounds form a tree: each tank ring meets its core's ring at one Metal1 strap, each core ring drops to the bottom GND bus once, the decoupling and hold MIMs reach ground at one point each, and no metal closes a loop around any coil. `micqo check qvco` checks that on the drawn qvco (symmetry of each placed coil, one break per ring, no closed loop on any conductor layer through any via).

## Extraction

Magic cannot extract the coils, so `micqo extract` joins two parts by net name under `.subckt qvco` with its port order.

- The kit's KLayout LVS deck extracts qvco, and we take only its three inductor3 devices with their measured geometry. Our winding trace checks each placed coil through TopMetal2, TopVia2 and TopMetal1, and a broken half is carried as `open_a=1` or `open_b=1`. Each coil gets its substrate network from the coil model, and the coil instance itself carries `csub=0`.
- `signoff extract signoff/qvco_parts.toml qvco_nocoil` runs Magic on the coil-free copy. That copy is qvco with every shape inside the coil markers removed, so the guard rings and the lead stubs outside the markers stay, with their labels. Its schematic is qvco's without the three coil instances. `signoff/qvco_parts.toml` is never signed off.
- The coils are written as `XTANK_I.XL1`, `XTANK_Q.XL1` and `XCOUPLE.XL1`, which ngspice flattens to the same names as the schematic's hierarchy. One bench deck, with the same top-level K lines, serves both netlists (design review CR-1).
- Magic's netlist does not carry `rfmode`, so the join writes `rfmode=1` on every sg13_lv_nmos whose drain and source are on VCTRL, and fails if their finger count differs from the schematic's (88). With rfmode 0 the frequency moves by 1.7 % and the amplitude by 7.6 %.
- Magic writes every MOS finger as a device of its own. The join puts the fingers back into the schematic's devices (the varactors' two fingers, the mirror's eight) under the schematic's names, and names the other kit devices after their schematic paths where one fits, so that the vce deck's probes (`@q.xdut.xcore_i.xqp0.qnpn13g2[ic]`) reach the same HBTs as on the schematic. Parallel fingers on the same nets are alike, so any grouping gives the same netlist. Each Monte Carlo draw then falls on the schematic's device count, and a transient runs about 40 % faster than with the 72 loose mirror fingers (10.1 against 16.4 s for the amplitude deck at typ on one core, with 0.17 % of amplitude between them).
- The join fails on a coil net that is found on one side only.

The K lines come from the filament sum of the drawn coils at the placement that the layout uses (`micqo/layout/floorplan.py`), the tank coils turned and tank Q mirrored. With the tank coils turned, the tank-to-tank mutual changes sign and falls from 2.0 to 1.2 pH in magnitude, and the coupling coil couples to tank Q with the opposite sign to tank I.

Neither part extracts the inductance of the wiring. The tank leads are about 20 um of TopMetal1 and the coupling leads about 240 um of TopMetal1, which by a hand estimate of 1 nH/mm adds about 0.02 nH to each tank half (under 1 %) and about 0.24 nH to each coupling half, which is 28 % of the 0.85 nH half. The simulations do not see it, and the lock mode depends on it. With about this inductance on each coupling lead, the pair stays in phase at typ from starts near in phase, and it does so with half of it too. With it, some starts from the tanks' noise alone also end in phase. The lock-mode and quadrature figures of the extracted QVCO therefore hold only without the leads' inductance.

## Extracted against schematic

The figures below are pass 8's design at typ. The schematic column is `signoff sim signoff/qvco.toml BENCH --schematic --corner typ --samples 0` in the working tree of commit fbdd7dc, the extracted column the signoff run in the working tree of commit 5f10c06.

| figure | schematic | extracted | change |
| --- | --- | --- | --- |
| frequency, VCTRL 0 V | 4.094 GHz | 4.030 GHz | -1.6 % |
| frequency, VCTRL 1.2 V | 4.364 GHz | 4.255 GHz | -2.5 % |
| tuning range | 270.2 MHz | 225.6 MHz | -16.5 % |
| core current | 2.380 mA | 2.346 mA | -1.4 % |
| differential amplitude, VCTRL 0 V | 0.529 V | 0.531 V | +0.4 % |
| differential amplitude, VCTRL 1.2 V | 0.604 V | 0.586 V | -3.0 % |
| quadrature error, VCTRL 0.6 V | 0.51 deg | 0.63 deg | +0.12 deg |
| quadrature error, VCTRL 0.9 V | 0.30 deg | 0.50 deg | +0.20 deg |
| Vce peak | 1.198 V | 1.199 V | +0.1 % |
| varactor gate voltage | 1.510 V | 1.494 V | -1.1 % |
| collector current per stripe | 0.589 mA | 0.567 mA | -3.7 % |

The wiring that Magic finds is 57.5 fF on IP and QP and 56.1 fF on IN and QN, 38 fF of it to ground, and 43.5 fF on the tail node (`micqo allowances`). The I and Q tanks carry the same capacitance to within 0.01 fF, because core Q and its wiring are the mirror image of core I. The extraction costs 17 % of the tuning range at typ and 16 % at slow, where the row misses (190.7 MHz against 200; doc/sizing.md, pass 8). From starts near in phase the extracted QVCO stays in phase at slow, where the schematic leaves that state, so the lock-mode row misses too (`signoff/pending`).

`micqo check qvco` passes on the drawn qvco for all three placed coils: each coil is its own mirror image, the halves are equal, each ring has one break, and no conductor closes a loop round any coil.
