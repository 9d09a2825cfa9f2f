# Coils

The QVCO has two coil cells of one form. Each is a symmetric, centre-tapped, two-turn octagonal coil drawn by `micqo/layout/coil.py`. The turns are TopMetal2, the single crossing at the top takes one path down to TopMetal1 through TopVia2 arrays, and the two feeds LA and LB leave the outer turn at the bottom on TopMetal1. The centre tap LC sits at the middle of the inner turn's bottom and leaves through the gap in the outer turn on TopMetal2. The kit's LVS deck extracts the cell as its `inductor3` device, with the terminals in the order LA, LC, LB and substrate.

The parameters are those of the kit's device. w is the turn width, s the spacing and d the inner opening of the innermost turn, flat to flat, which is how the kit's LVS deck measures it. Only two turns are drawn, because with two turns the tap passes between the feeds without a second cross-under.

| cell | LA | LB | LC | substrate | serves |
| --- | --- | --- | --- | --- | --- |
| tank_coil | LA | LB | VDD | GND | the I or Q tank at 4.17 GHz |
| couple_coil | LA | LB | TAIL | GND | the superharmonic coupling at 8.34 GHz |

Every coil is enclosed by a ptap guard ring (Activ, pSD, Cont and Metal1, 2 um wide) 25 um outside the inductor marker, labelled GND. The ring has one 10 um break at the top, through every layer, so it carries no loop current. A closed ring is a shorted turn. For our tank coil it would have 1.27 nH and 63 Ohm with 314 pH of mutual inductance to the winding, and it would pull the coil's Q at 4.17 GHz from 11.8 to 9.3 and its inductance down by 1.2 % (`tests/test_guard_ring.py`).

## First-cut geometry

`micqo coils specs/qvco_c_band.toml` picks each coil from the model until the sizer exists. For every width in the specification's list it finds the smallest opening on a 0.1 um grid that reaches the target inductance at the frequency served, keeps the widths whose Q at 125 C still meets the minimum, and takes the smallest cell. The tank target comes from a differential tank capacitance budget of 1.0 pF besides the coil's own, which gives 1.457 nH at 4.17 GHz. The coupling coil is held at 1.0 nH differential until the coupling equation sizes it for the lock range (design review, DR-5).

| cell | w (um) | s (um) | d (um) | outer (um) | L at f (nH) | Q at 27 C | Q at 125 C | self-resonance (GHz) | cell area (um2) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tank_coil | 12.0 | 2.1 | 173.2 | 225.4 | 1.457 | 11.8 | 10.5 | 42.9 | 83,984 |
| couple_coil | 8.0 | 2.1 | 123.8 | 160.0 | 1.000 | 11.1 | 9.2 | 63.4 | 50,355 |

L and Q are the model's differential figures with LC at AC ground. The cell areas are signoff's figures (CELL.area_um2).

## Model

`micqo/coil/model.py` holds the model and `micqo model` writes it as `models/coils.spice`, one ngspice subcircuit `inductor3 la lc lb sub` with the parameters w, s, d, nr_r and csub.

- Inductance is a Greenhouse sum over the centre line of each half (LA to LC, and LC to LB). Each straight piece has Grover's self inductance of a rectangular bar (TopMetal2 3.0 um, TopMetal1 2.0 um thick). Parallel pieces couple through the exact filament integral at the geometric mean distance of their widths, inclined ones through the coplanar filament integral, and perpendicular ones not at all. The LC lead carries no differential current and is left out.
- Series resistance per half is the traced squares times the sheet resistance (TopMetal2 11 mOhm, TopMetal1 18 mOhm) plus 1.1 Ohm per TopVia2, from the SG13G2 Process Specification, sections 2.13 and 2.14. The temperature coefficients are 3800 and 3700 ppm/K (section 2.13), with 27 C as reference. No coefficient is given for the vias, so their share is held constant.
- The skin effect follows R_ac = R_dc t / (delta (1 - exp(-t / delta))) per layer. SPICE has no frequency-dependent resistor in an AC analysis, so each half carries a ladder, R_x parallel with L_x, fitted to R_ac at 4.17 and 8.34 GHz. The ladder's own inductance at 4.17 GHz is taken off the half.
- The oxide capacitance is the metal area over 11.23 um (TopMetal2) and 6.43 um (TopMetal1) of oxide with a relative permittivity of 4.1, the stack of section 2.16 with the 400 nm trench. The substrate behind it is a Yue-Wong branch (50 Ohm cm from section 2.13, 100 um effective depth). Each half's branch is split between its two ends, so LC carries half of each half's.
- The inter-winding capacitance is the TopMetal1 to TopMetal2 overlap at the crossing (13 aF/um2, section 2.17) and the side walls across the spacing, a quarter of it placed from LA to LB.

The library holds one entry for each geometry in `designs/qvco.json` and picks it when w, s and d lie within 1 % and nr_r matches. A coil that matches no entry evaluates to 0/0, and ngspice stops with "unknown parameter (-nan)". The corners move the coil model through temperature only, because the kit's res, cap and hbt corners do not reach our own library.

The schematic netlists leave csub at 1. Our extraction sets csub=0 and writes the same oxide capacitance, substrate resistance and silicon capacitance as explicit elements at LA, LC and LB, because signoff requires the extracted netlist to hold at least half of the wiring capacitance that Magic finds on the coil metal.

## Checks of the model

- The SPICE library against the Python network at 4.17 GHz, L and R within 1 % (`tests/test_coil_model.py`).
- A square ring against the textbook loop formula and two parallel bars against Grover's mutual inductance, each within 1 % (`tests/test_coil_model.py`).
- The current-sheet and modified Wheeler expressions of Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances" (octagonal coefficients), printed beside the model and not gated. They read 6.4 % (current sheet) and 6.7 % (Wheeler) above the Greenhouse sum for tank_coil, and 7.8 % and 7.9 % for couple_coil, in line with the 5 to 9 % that the design review found (DR-6).
- The independent partial-inductance sum over the drawn GDS comes with the coil checks and is on the pending list (`micqo:coil_model`).

## Bench rows

signoff runs `benches/coil.sp` on the extracted coils at every corner. It drives LA against LB with LC at AC ground and prints the differential inductance and Q at the frequency served and the first zero of the reactance. These rows are our own and not locked.

| row | figure | limit | reason |
| --- | --- | --- | --- |
| tank_coil_inductance_low, _high | coil.tank_l_nh | 1.4276 to 1.4858 nH | target within 2 %, the margin that the tuning span keeps |
| tank_coil_q | coil.tank_q | at least 10 | the Q that the first cut was sized for at 125 C |
| tank_coil_srf | coil.tank_srf_ghz | at least 12.5 GHz | three times 4.17 GHz |
| couple_coil_inductance_low, _high | coil.couple_l_nh | 0.98 to 1.02 nH | target within 2 % |
| couple_coil_q | coil.couple_q | at least 8 | the Q that the first cut was sized for at 125 C |
| couple_coil_srf | coil.couple_srf_ghz | at least 16.7 GHz | twice 8.34 GHz |

`signoff run signoff/qvco.toml` on commit e8639f2 gave these figures on the extracted coils:

| row | fast (-40 C) | typ (27 C) | slow (125 C) |
| --- | --- | --- | --- |
| tank_coil L (nH) | 1.438 | 1.457 | 1.478 |
| tank_coil Q | 13.49 | 11.80 | 10.52 |
| couple_coil L (nH) | 0.990 | 1.000 | 1.017 |
| couple_coil Q | 13.71 | 11.11 | 9.17 |

The inductance moves with temperature because the skin ladder's resistors carry the aluminium coefficient, so L_x shunts a different share of the current.
