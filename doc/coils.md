# Coils

The QVCO has two coil cells of one form. Each is a symmetric, centre-tapped, two-turn octagonal coil drawn by `micqo/layout/coil.py`. The turns are TopMetal2, the single crossing at the top takes one path down to TopMetal1 through TopVia2 arrays, and the two feeds LA and LB leave the outer turn at the bottom on TopMetal1. The centre tap LC sits at the middle of the inner turn's bottom and leaves through the gap in the outer turn on TopMetal2. The kit's LVS deck extracts the cell as its `inductor3` device, with the terminals in the order LA, LC, LB and substrate.

The parameters are those of the kit's device. w is the turn width, s the spacing and d the inner opening of the innermost turn, flat to flat, which is how the kit's LVS deck measures it. Only two turns are drawn, because with two turns the tap passes between the feeds without a second cross-under.

| cell | LA | LB | LC | substrate | serves |
| --- | --- | --- | --- | --- | --- |
| tank_coil | LA | LB | VDD | GND | the I or Q tank at 4.17 GHz |
| couple_coil | LA | LB | TAIL | GND | the superharmonic coupling at 8.34 GHz |

Every coil is enclosed by a ptap guard ring (Activ, pSD, Cont and Metal1, 2 um wide) 25 um outside the inductor marker, labelled GND. The ring has one 10 um break at the top, through every layer, so it carries no loop current. A closed ring is a shorted turn. For the sized tank coil it would have 1.91 nH and 90 Ohm with 694 pH of mutual inductance to the winding, and it would pull the coil's Q at 4.17 GHz from 13.8 to 9.6 and its inductance down by 1.7 % (`pytest -s tests/test_guard_ring.py -k closed_ring` on the design of commit 3d26b41; the first-cut coil lost 13.8 to 10.6 and 1.1 %).

## Geometry

`micqo size` picks both coils with the rest of the QVCO (doc/sizing.md), commit 3d26b41:

| cell | w (um) | s (um) | d (um) | outer (um) | L at f (nH) | Q at 27 C | Q at 125 C | Q at 125 C, largest sheet | self-resonance (GHz) | cell area (um2) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tank_coil | 6.0 | 2.1 | 317.5 | 345.7 | 3.569 | 13.8 | 11.0 | 8.9 | 14.8 | 167,854 |
| couple_coil | 4.0 | 2.1 | 218.5 | 238.7 | 2.531 | 13.8 | 11.6 | 9.7 | 22.5 | 91,627 |

L and Q are the model's differential figures with LC at AC ground, at 4.17 and 8.34 GHz. The largest sheet is the process specification's top of the TopMetal1 and TopMetal2 spread, which the sizer takes at the slow corner. The cell area is the coil area model's, which `tests/test_size.py` holds to the drawn cell.

Before the sizer, a first cut took the tank coil from a differential capacitance budget of 1.0 pF (1.457 nH) and held the coupling coil at 1.0 nH. It gave w 8 / d 165.7 um and w 6 / d 117.0 um, which stay as the cases tank_w8 and couple_w6 of `tests/cases/coils/coils.toml`. The sizer chooses a larger tank coil, because the start-up gain of 3 at the slow corner binds.

## Model

`micqo/coil/model.py` holds the model and `micqo model` writes it as `models/coils.spice`, one ngspice subcircuit `inductor3 la lc lb sub` with the parameters w, s, d, nr_r, csub, open_a and open_b.

### Inductance

The inductance is a Greenhouse sum over the centre line of each half (LA to LC, and LC to LB), with every strip split across its width into four strands of equal current, mitred where the path bends. Each strand has Grover's self inductance of a rectangular bar (TopMetal2 3.0 um, TopMetal1 2.0 um thick). Parallel strands couple through the exact filament integral at the geometric mean distance of their rectangular sections, inclined ones through the coplanar filament integral, and perpendicular ones not at all. The LC lead carries no differential current and is left out. Centre lines alone overrated the coupling of the two pieces at every bend, which put each half 2 to 4 % above the sum over the drawn GDS.

### Resistance

The series resistance per half is the traced metal at its sheet resistance (TopMetal2 11 mOhm, TopMetal1 18 mOhm) plus 1.1 Ohm per TopVia2, from the SG13G2 Process Specification, sections 2.13 and 2.14, with 3800 and 3700 ppm/K (section 2.13) and 27 C as reference. No coefficient is given for the vias, so their share is held constant.

The frequency dependence comes from a cross-section solution (`micqo/coil/section.py`). The strip is split into rectangular filaments of uniform current, coupled through their partial inductances per unit length, and all filaments of one strip share one voltage drop. This is the method of Weeks, Wu, McAllister and Singh, "Resistive and Inductive Skin Effect in Rectangular Conductors", with the mean log distance between two rectangles taken in closed form. Two-sided skin effect, crowding at the edges and the proximity of the neighbouring turn follow from that one solution. Where two turns run side by side one pitch apart (same layer, same current sense) the pair is solved together; elsewhere (feeds, crossing bars, the outer corners) the strip is solved alone.

| strip at 4.17 GHz | alone | beside a turn | infinitely wide slab |
| --- | --- | --- | --- |
| TopMetal2, w = 6 um | 1.167 | 1.280 | 1.107 |
| TopMetal2, w = 8 um | 1.251 | 1.377 | 1.107 |
| TopMetal2, w = 12 um | 1.373 | 1.509 | 1.107 |
| TopMetal1, w = 8 um | 1.120 | 1.203 | 1.018 |

The figures are R_ac/R_dc. The old model put the whole current on one face of the strip (2.41 for TopMetal2 at 4.17 GHz). The slab column is the two-sided formula Re(x coth x), x = (1 + j) t / (2 delta), which leaves out the edges; Cockcroft, "Skin Effect in Rectangular Conductors at High Frequencies", makes the same point about strips of finite breadth.

SPICE has no frequency-dependent resistor in an AC analysis, so each half carries a ladder, R_x parallel with L_x, fitted to the solved resistance at 4.17 and 8.34 GHz. The ladder's inductance at 4.17 GHz is taken off the half. A hotter strip has a deeper skin, so its excess resistance grows more slowly than its resistivity; both ladder elements take one temperature coefficient, fitted so that the ladder gives the solved excess at 4.17 GHz at 125 C (ngspice honours tc1 on inductors).

### Capacitance

The capacitances come from a finite-difference solution of Laplace's equation over the cross-section of two turns side by side, and of each strip alone, in the kit's dielectric stack: oxide (4.1) from the silicon surface up to 1.5 um over TopMetal2, 0.4 um of nitride (6.6), then air (SG13G2 Process Specification, section 2.16 and Fig. 1.1.1). The silicon surface is the ground of that solution. For the design width of 8 um the solution gives 99.4 aF/um from turn to turn, 63.0 aF/um from a turn to the silicon beside another turn, and 91.5 aF/um (TopMetal2) or 127.8 aF/um (TopMetal1) for a strip alone. The parallel-plate value the old model used was 25.9 aF/um for the same TopMetal2 strip.

The voltage falls evenly along each half, so the energy stored in the distributed capacitance is a quadratic form in the three terminal voltages. `terminal_capacitance` integrates it exactly, including the TopMetal1 to TopMetal2 overlap of the crossing (13 aF/um2, section 2.17), and the lumped network holds the resulting matrix: capacitors between LA, LC and LB, and one from each terminal to a single silicon node under the coil. Adjacent turns also couple through the silicon below them, and one node for the whole coil keeps that path free of substrate resistance. A terminal pair whose coupling and ground parts leave a negative capacitance is clamped at zero; for the design coils nothing is clamped, and for the old 12 um tank coil 0.9 fF was.

The silicon node reaches `sub` through the Yue-Wong substrate branch of the whole coil's metal area (50 Ohm cm from section 2.13, 100 um effective depth).

| cell | LA to LB (fF) | LA to LC (fF) | LC to LB (fF) | LA, LC, LB to silicon (fF) | across LA to LB (fF) |
| --- | --- | --- | --- | --- | --- |
| tank_coil | 8.23 | 1.47 | 1.27 | 21.9, 41.5, 22.3 | 19.9 |
| couple_coil | 5.55 | 1.19 | 1.06 | 14.5, 27.0, 14.7 | 13.4 |

The last column is the capacitance a differential drive sees with the silicon held at the coil's mid-point.

### Netlists

The library holds one entry for each geometry in `designs/qvco.json` and picks it when w, s and d lie within 1 % and nr_r matches. A coil that matches no entry evaluates to 0/0, and ngspice stops with "unknown parameter (-nan)". The corners move the coil model through temperature only, because the kit's res, cap and hbt corners do not reach our own library.

The schematic netlists leave csub at 1. Our extraction sets csub=0 and writes the same capacitances to the silicon, the substrate resistance and the silicon capacitance as explicit elements, because signoff requires the extracted netlist to hold at least half of the wiring capacitance that Magic finds on the coil metal.

open_a=1 or open_b=1 puts 1 GOhm in series with half A (LA to LC) or half B (LC to LB). Our extraction sets it where the drawn winding is broken.

## Accuracy

| quantity | held against | agreement | run |
| --- | --- | --- | --- |
| L_A, L_B, L_diff | numerical Neumann sum over filaments of the drawn GDS, nine geometries | model 0.1 to 1.4 % above | `pytest -s tests/test_neumann.py` on ae04266 |
| k | the same | within 0.002 | the same |
| R at 4.17 GHz, first-cut 12 um tank coil | electromagnetic simulation (figures reported with it) | 2.10 Ohm against about 2.3 Ohm, 9 % under | `micqo.coil.model.differential` on ae04266 |
| self-resonance, the same coil | the same | 27.9 GHz against about 23 GHz | the same |
| SPICE library | Python network at 4.17 GHz | L and R within 1 % | `tests/test_coil_model.py` |

The model is therefore still optimistic. Its Q at 4.17 GHz is about 10 % high, and the capacitance across the coil is about 2/3 of what the simulated self-resonance implies. The sizer holds this only through its amplitude accuracy and the largest sheet resistance at the slow corner (doc/sizing.md). We have not found the rest of the capacitance. Candidates are the crossing and feed region, which the cross-section leaves out, and the silicon as a lossy dielectric rather than a ground. The inductance of the Greenhouse sum and of the filament sum shares one assumption: the current is spread evenly over each strip's section, with no crowding at the bends.

`pytest -s tests/test_neumann.py -k "against_model and l_diff"` on commit ae04266 printed the model, the sum over the drawn GDS and, ungated, the current-sheet and modified Wheeler expressions of Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances" (octagonal coefficients):

| case | w / s / d (um) | L_diff model (pH) | L_diff GDS (pH) | model | current sheet | Wheeler | k model / GDS |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tank_w8 | 8 / 2.1 / 165.7 | 1429.3 | 1424.1 | +0.37 % | +9.3 % | +8.2 % | 0.6115 / 0.6120 |
| couple_w6 | 6 / 2.1 / 117.0 | 977.3 | 973.0 | +0.44 % | +10.9 % | +10.3 % | 0.5911 / 0.5915 |
| tank_w12 | 12 / 2.1 / 173.2 | 1422.0 | 1417.0 | +0.36 % | +8.4 % | +8.6 % | 0.5865 / 0.5861 |
| couple_w8 | 8 / 2.1 / 123.8 | 1008.0 | 1003.0 | +0.50 % | +10.0 % | +10.1 % | 0.5782 / 0.5787 |
| small | 6 / 2.1 / 60.0 | 446.9 | 442.5 | +1.01 % | +12.3 % | +13.0 % | 0.4966 / 0.4968 |
| narrow | 6 / 2.1 / 70.0 | 533.0 | 528.6 | +0.83 % | +12.1 % | +12.8 % | 0.5210 / 0.5212 |
| medium | 10 / 2.1 / 150.0 | 1229.6 | 1224.3 | +0.43 % | +9.0 % | +9.2 % | 0.5843 / 0.5845 |
| large | 14 / 2.1 / 240.0 | 2050.8 | 2046.2 | +0.23 % | +7.4 % | +7.0 % | 0.6095 / 0.6084 |
| wide_gap | 8 / 3.0 / 200.0 | 1775.4 | 1770.2 | +0.30 % | +8.9 % | +7.0 % | 0.6075 / 0.6081 |

The Mohan columns are their difference from the GDS sum. On that commit the first two cases were named tank and couple; those names now stand for the sized coils, and the run did not include them. The largest half inductance difference is +1.38 % (small, L_B).

## Checks of the drawn coil

### Independent partial-inductance sum

`micqo/coil/neumann.py` reads the winding back from the GDS through the trace below, splits every bar into 4 x 2 sub-bars of equal current across its width and thickness, mitred at the bends, and integrates the Neumann double integral numerically between every pair in three dimensions (TopMetal1 bars sit 5.3 um below TopMetal2). The inner integral along a straight filament is taken in closed form and the outer one by Gauss-Legendre panels graded towards the points where two filaments come close. A sub-bar's self term is the integral of two lines at the geometric mean distance of its section. Doubling the sub-bars in both directions moves the tank coil's L by 0.06 %. Nothing of the generator or of the model's closed forms is used. The via columns are left out.

### Winding trace

`micqo/coil/trace.py` reads TopMetal2, TopMetal1 and TopVia2 under the inductor marker, with the kit's LA, LB and LC texts. TopMetal1 and TopMetal2 touch only through TopVia2, so a cut in the cross-under, which the kit's deck bridges in two dimensions, opens the half. The centre lines come from pairing antiparallel edges at the measured strip width, mitred at the bends, and the halves are the two walks from LA and LB to the point where the tap lead meets the inner turn. The traced halves of the design coils match the model's centre line within 0.004 um of length. The trace also measures w, s, d and nr_r from the layout, as the kit's deck defines them.

### Layout check

`micqo check qvco` runs on the built cells in `make test` and prints one line per coil. A coil fails when:

| part | limit | reason |
| --- | --- | --- |
| mirror symmetry of TopMetal1 and TopMetal2 together | XOR at most 1.0 um2 | one 5 nm grid step along 50 um of edge, counted on both sides of the coil and of its mirror image |
| halves LA to LC and LC to LB | differ by at most 0.1 um | about 15 bends per half, each moved by up to 7 nm by the grid |
| guard ring | one piece of ptap with exactly one break of at most 20 um, in Activ and Metal1 alike | a second break or a bridged one changes the ring |
| clearance winding to ring | at least 25 um | the generator draws 30 um |
| loops | no conducting loop through any conductor and via winds round the coil's centre | a closed loop is a shorted turn (design review, SR-1) |

Loops are found by cutting every conductor along a thin slit from the coil's centre outwards; a loop round the centre is then a cycle that crosses the slit a non-zero number of times. Loops through a neighbouring coil's ring, a Metal2 strap over the ring's gap, or metal joining LA to LB are found this way (`tests/test_layout_check.py`). A loop that encloses part of the winding but not its centre is not found.

## Coupling between coils

`micqo coupling` draws two coils with the generator, side by side in the same orientation, ports at the bottom, and sums the Neumann integral between them. Each coil's loop is closed by a bar across its ports, standing for the tank there; an open path keeps a far field of its own that no real loop has. Far apart the result approaches two magnetic dipoles (within 2.3 % at 2 mm, `tests/test_neumann.py`). The gap is cell edge to cell edge, guard rings included. The sign is that of two coils driven in the same sense from LA to LB. `micqo coupling` on commit ae04266 printed:

| pair | gap (um) | centre spacing (um) | M_diff (pH) | k_diff |
| --- | --- | --- | --- | --- |
| tank to tank | 0 | 265.9 | -24.52 | -0.0169 |
| tank to tank | 20 | 285.9 | -18.53 | -0.0128 |
| tank to tank | 50 | 315.9 | -12.86 | -0.0089 |
| tank to tank | 100 | 365.9 | -7.73 | -0.0053 |
| tank to tank | 200 | 465.9 | -3.49 | -0.0024 |
| tank to coupling coil | 0 | 237.5 | -17.06 | -0.0142 |
| tank to coupling coil | 20 | 257.5 | -12.58 | -0.0105 |
| tank to coupling coil | 50 | 287.5 | -8.49 | -0.0071 |
| tank to coupling coil | 100 | 337.5 | -4.92 | -0.0041 |
| tank to coupling coil | 200 | 437.5 | -2.12 | -0.0018 |

At Q = 14, k = 0.017 moves each tank's amplitude by about kQ = 24 %, one up and one down (design review, SR-4), so the tanks cannot sit edge to edge. During the search the sizer takes 1.5 times the two-dipole estimate, because the filament sum is too slow for every trial, and `tests/test_size.py` holds that allowance over `micqo.coil.neumann.coil_coupling` at the design's spacing (doc/sizing.md).

## Bench rows

signoff runs `benches/coil.sp` on the extracted coils at every corner. It drives LA against LB with LC at AC ground and prints the differential inductance and Q at the frequency served, the inductance's deviation from the design target and the first zero of the reactance. `micqo model` writes each coil's target from `designs/qvco.json` into the coil library as `.param NAME_target_nh`, so the inductance rows stand for every design. These rows are our own and not locked.

| row | figure | limit | reason |
| --- | --- | --- | --- |
| tank_coil_inductance_low, _high | coil.tank_l_dev_pct | -2 to +2 % | the design's target within 2 %, the margin that the tuning span keeps |
| tank_coil_q | coil.tank_q | at least 10 | the Q that the first cut was sized for at 125 C |
| tank_coil_srf | coil.tank_srf_ghz | at least 12.5 GHz | three times 4.17 GHz |
| couple_coil_inductance_low, _high | coil.couple_l_dev_pct | -2 to +2 % | the design's target within 2 % |
| couple_coil_q | coil.couple_q | at least 8 | the Q that the first cut was sized for at 125 C |
| couple_coil_srf | coil.couple_srf_ghz | at least 16.7 GHz | twice 8.34 GHz |

`make signoff` on the design of commit 3d26b41 gave these figures on the extracted sized coils:

| row | fast (-40 C) | typ (27 C) | slow (125 C) |
| --- | --- | --- | --- |
| tank_coil L against target (%) | +0.155 | -0.001 | -0.234 |
| tank_coil Q | 16.63 | 13.76 | 10.98 |
| tank_coil self-resonance (GHz) | 14.78 | 14.78 | 14.78 |
| couple_coil L against target (%) | +0.256 | -0.001 | -0.381 |
| couple_coil Q | 15.76 | 13.77 | 11.61 |
| couple_coil self-resonance (GHz) | 22.45 | 22.46 | 22.46 |

The tank coil's self-resonance stands 18 % above its row, and the model reads self-resonance optimistic (Accuracy, above), so this row is the first of the coil rows to watch when the model is corrected.

`signoff run signoff/qvco.toml` on commit ae04266 gave these figures on the extracted first-cut coils (w 8 / d 165.7 and w 6 / d 117.0), before the sizer:

| row | fast (-40 C) | typ (27 C) | slow (125 C) |
| --- | --- | --- | --- |
| tank_coil L (nH) | 1.4586 | 1.4577 | 1.4563 |
| tank_coil Q | 16.54 | 13.83 | 11.15 |
| tank_coil self-resonance (GHz) | 30.14 | 30.14 | 30.14 |
| couple_coil L (nH) | 1.0018 | 1.0007 | 0.9991 |
| couple_coil Q | 17.55 | 15.47 | 13.18 |
| couple_coil self-resonance (GHz) | 44.58 | 44.58 | 44.58 |

The typical column is from `signoff sim signoff/qvco.toml coil --corner typ` on the same commit. Under the planted faults the coupling coil reads -20.4 nH at 8.34 GHz, which fails its rows (see Faults in doc/design_review.rst).
