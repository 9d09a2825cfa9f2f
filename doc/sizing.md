# Sizing

`micqo size specs/qvco_c_band.toml --objective area` chooses every sized part of the QVCO from the specification's rows and corners (`signoff/qvco.limits.toml`), the kit tables in `models/kit_tables.json` and the coil model, and writes `designs/qvco.json`. It minimises the drawn area under the equations below, evaluated at every corner and at both VCTRL ends, and keeps the worst of each. Five passes against the schematic benches set its measured inputs and three of its constraints (the end of this document). The point it writes predicts 0.31 V of smaller tank amplitude at the slow corner on 3.14 mA with a 2.43 nH tank coil, and it predicts both quadrature rows as unmet, which the benches do not bear out.

## The chosen point

`micqo size specs/qvco_c_band.toml --objective area` took 500 trials (250 TPE and 250 of pattern search) and 718 s in this working tree, with three other sizing runs sharing the machine, so that time is not a benchmark (doc/benchmarks.md). It is the fifth pass against the schematic benches (see the end of this document). `micqo table` prints the tables below from the design file it wrote.

- The start-up gain at the slow corner binds (3.017 against 3). With the largest metal resistance at 125 C it takes a 2.43 nH tank coil (w 9 um, d 250 um) and 6 stripes per core HBT, and the smaller tank's amplitude there is 0.309 V after the 15 % accuracy is taken off.
- The split binds R_E at the fast corner, VCTRL 1.2 V (180.5 Ohm, 40 % over the threshold at the simulated amplitude), and the in-phase block binds the coupling coil and the mirror there (1.25).
- The tail spends the core current row less its 1 % margin (3.14 mA at typ, 3.17 mA in the tune bench).
- Both quadrature rows are predicted unmet (3.87 and 5.14 degrees), but the equations read them far too high: the iq bench measures 0.9 to 1.2 degrees at typ and the winner's lock range is 138 MHz against the predicted 125 MHz, with 4.8 MHz of mismatch at VCTRL 0.6 V against 16.2 MHz predicted. The phase noise is estimated at -108.2 dBc/Hz at the slow corner.
- The drawn area comes to 0.603 mm2, over the 0.5 mm2 stretch row, 91 % of it the three coil cells.

| parameter | value | set by |
| --- | --- | --- |
| tank_coil w | 9.0 | search, least area |
| tank_coil s | 2.1 | the coil form |
| tank_coil d | 250.0 | search, least area |
| tank_coil nr_r | 2 | the coil form |
| couple_coil w | 12.0 | search, least area |
| couple_coil s | 2.1 | the coil form |
| couple_coil d | 276.5 | search, least area |
| couple_coil nr_r | 2 | the coil form |
| hbt | npn13G2 | the plan |
| hbt_nx | 6 | search |
| hbt_instances | 1 | the specification |
| c1_ff | 372.5 | search (divider ratio and sum) |
| c2_ff | 11.5 | search (divider ratio and sum) |
| vref_v | 1.17 | search |
| r_top_ohm | 468.0 | solved: the base reference at typ |
| r_b_ohm | 600 | solved: the largest R_B inside the squegging limit |
| r_e_ohm | 180.5 | solved: the least R_E that holds the split |
| c_e_pf | 1.32 | solved: the largest C_E that leaves the split to R_E |
| varactor | sg13_lv_nmos | DR-9: the emitter-base junction cannot tune |
| varactor_unit | w5_l0.25_ng2 | the only unit with Q of 10 at 4.17 GHz |
| varactor_w_um | 5.0 | the unit's drawn width |
| varactor_l_um | 0.25 | the unit's drawn length |
| varactor_ng | 2 | the unit's gate fingers |
| varactor_instances | 11 | solved: as many instances as allowed |
| varactor_m | 1 | solved: the fewest units that tune |
| c_fixed_ff | 465.4 | solved: centres the typical span on 4.17 GHz |
| tail_ma | 3.0 | solved: the core current limit less its margin |
| iref_ua | 375.0 | tail over the mirror ratio |
| mirror_ratio | 8 | the specification |
| bias_fingers | 1 | the specification |
| mirror_scale | w2l1 | search |
| mirror_filter | r250k_c20p | search |
| coil_gap_um | 148.0 | search |

| constraint | corner | VCTRL (V) | predicted | limit | unit | margin |
| --- | --- | --- | --- | --- | --- | --- |
| startup_gain | typ | 0 | 5.235 | at least 3 |  | +74.5% |
| startup_gain | fast | 0 | 7.412 | at least 3 |  | +147.1% |
| startup_gain | slow | 0 | 3.017 | at least 3 |  | +0.6% |
| tank_amplitude | typ | 0 | 0.4052 | at least 0.3 | V | +35.1% |
| tank_amplitude | fast | 0 | 0.4385 | at least 0.3 | V | +46.2% |
| tank_amplitude | slow | 0 | 0.3094 | at least 0.3 | V | +3.1% |
| vce_peak | typ | 1.2 | 0.956 | at most 1.45 | V | +34.1% |
| vce_peak | fast | 1.2 | 1.005 | at most 1.45 | V | +30.7% |
| vce_peak | slow | 1.2 | 0.86 | at most 1.45 | V | +40.7% |
| saturation | typ | 1.2 | 0.2604 | at least 0.1439 | V | +80.9% |
| saturation | fast | 1.2 | 0.2562 | at least 0.1264 | V | +102.8% |
| saturation | slow | 1.2 | 0.3243 | at least 0.1685 | V | +92.5% |
| headroom | typ | 0 | 0.07733 | at least 0.05 | V | +54.7% |
| headroom | fast | 0 | 0.08871 | at least 0.0602 | V | +47.4% |
| headroom | slow | 0 | 0.05664 | at least 0.05 | V | +13.3% |
| peak_current | typ | 1.2 | 0.0002192 | at most 0.001265 | A | +82.7% |
| peak_current | fast | 1.2 | 0.0002196 | at most 0.001292 | A | +83.0% |
| peak_current | slow | 1.2 | 0.0002219 | at most 0.001117 | A | +80.1% |
| split | typ | 1.2 | 0.2374 | at least 0.1836 | V | +29.3% |
| split | fast | 1.2 | 0.212 | at least 0.2119 | V | +0.1% |
| split | slow | 1.2 | 0.2697 | at least 0.1221 | V | +120.9% |
| squegging | typ |  | 0.2433 | at most 0.3744 | ns | +35.0% |
| squegging | fast |  | 0.1948 | at most 0.3749 | ns | +48.0% |
| squegging | slow |  | 0.301 | at most 0.308 | ns | +2.3% |
| tuning_range | typ |  | 260.6 | at least 220 | MHz | +18.5% |
| tuning_range | fast |  | 309.2 | at least 220 | MHz | +40.5% |
| tuning_range | slow |  | 221.1 | at least 220 | MHz | +0.5% |
| span_low | typ |  | 4.003 | at most 4.17 | GHz | +4.0% |
| span_high | typ |  | 4.344 | at least 4.17 | GHz | +4.2% |
| core_current | typ |  | 3.137 | at most 3.168 | mA | +1.0% |
| coupling_mode | typ | 0 | 0.8168 | at least 0.5 |  | +63.4% |
| coupling_mode | fast | 0 | 0.8144 | at least 0.5 |  | +62.9% |
| coupling_mode | slow | 0 | 0.8179 | at least 0.5 |  | +63.6% |
| in_phase_block | typ | 1.2 | 1.445 | at least 1.25 |  | +15.6% |
| in_phase_block | fast | 1.2 | 1.25 | at least 1.25 |  | +0.0% |
| in_phase_block | slow | 1.2 | 1.663 | at least 1.25 |  | +33.1% |
| emitter_bypass | typ | 0 | 14.92 | at most 45.12 | Ohm | +66.9% |
| emitter_bypass | fast | 0 | 16 | at most 40.22 | Ohm | +60.2% |
| emitter_bypass | slow | 0 | 14.04 | at most 50.66 | Ohm | +72.3% |
| split_bandwidth | typ | 1.2 | 553.5 | at least 361 | Ohm | +53.3% |
| split_bandwidth | fast | 1.2 | 606.4 | at least 321.8 | Ohm | +88.5% |
| split_bandwidth | slow | 1.2 | 419.1 | at least 405.2 | Ohm | +3.4% |
| quadrature_error | typ | 1.2 | 3.871 | at most 2 | deg | -93.6% |
| phase_noise | typ | 0.9 | -111.6 | at most -106 | dBc/Hz | +5.3% |
| phase_noise | fast | 0.9 | -111.7 | at most -106 | dBc/Hz | +5.4% |
| phase_noise | slow | 0.6 | -108.2 | at most -106 | dBc/Hz | +2.1% |
| quadrature_error_mc | typ | 0.6 | 5.143 | at most 3 | deg | -71.4% |
| tank_coil_q | typ |  | 16.75 | at least 10 |  | +67.5% |
| tank_coil_q | fast |  | 20.08 | at least 10 |  | +100.8% |
| tank_coil_q | slow |  | 13.47 | at least 10 |  | +34.7% |
| couple_coil_q | typ |  | 26.34 | at least 8 |  | +229.3% |
| couple_coil_q | fast |  | 30.64 | at least 8 |  | +283.0% |
| couple_coil_q | slow |  | 21.86 | at least 8 |  | +173.2% |
| tank_coil_srf | typ |  | 19.12 | at least 12.5 | GHz | +52.9% |
| couple_coil_srf | typ |  | 16.91 | at least 16.7 | GHz | +1.3% |

| area | um2 |
| --- | --- |
| coil_row_um2 | 548640 |
| core_um2 | 54799 |
| total_um2 | 603440 |

The margin is the distance to the limit over the limit, positive when met. The Vce, saturation and headroom limits include the margins named in the equations table, the amplitude and Vce figures include the accuracy and the overshoot.

## Kit tables

`micqo characterise` runs ngspice decks (`micqo/characterise`) with the kit's corner libraries at the three corners and writes `models/kit_tables.json`, which says it is generated. signoff's rebuilt check compares it with a fresh run.

| table | contents | checked against |
| --- | --- | --- |
| npn13G2 | Vbe, gm (Re y21 at 1 GHz), beta, Cbe, Cbc, Ccs and fT at 12 currents per stripe, Nx 1 to 10, Vce 1 V; the current at the fT peak | Vbe slope against Vt ln 10, gm against Ic/(n Vt), fT against gm/(2 pi (Cbe + Cbc)), Cbc and Ccs from the junction parameters |
| npn_resistance | re and rbx + rbi per Nx, from the model card and the corner's scale | the model card's expressions |
| npn_knee | Vce where the collector current at a held Vbe falls by a tenth, Nx 4 | its Vbe against the npn13G2 table; the knee itself has no hand value, only a range and its order in current |
| eb_varactor | emitter-base C(V) and Q at 4.17 GHz, base and collector tied, and cje, pe, me, cbeo from the model | DR-9: 22.5 and 20.6 fF at Nx 10, ratio 1.095 |
| mos_varactor | gate C and G at 4.17 GHz of sg13_lv_nmos (rfmode 1), S/D at VCTRL, bulk grounded, over V_G 0.6 to 1.8 V and VCTRL 0 to 1.2 V, three units | strong inversion against Cox W L within 25 % |
| mirror | 1:8 sg13_lv_nmos mirror, six unit sizes, four gate filters, output current, vdsat, output noise at 100 kHz and 1 MHz, and the outputs' drain conductance and capacitance at 8.34 GHz, against tail current and tail voltage | thermal noise from the op point's gm, and a sum of each device's own noise; the drain capacitance against the devices' overlap, junction and intrinsic parts (`tests/test_coupling_paths.py`) |
| passives | cmim per area and perimeter, rppd, rhigh and rsil sheet and head resistance | the process specification's 1.5 fF/um2, 260, 1360 and 7.0 Ohm/sq |

The tests in `tests/test_characterise_*.py` run the decks at one point and hold each table to the hand value named above.

The MOS varactor runs with the kit's `rfmode=1`, which carries the gate and bulk resistances. Only the 0.25 um unit keeps Q of 10 at 4.17 GHz over the swing (least Q 16.6, against 4.4 and 1.8 for the 0.5 and 1 um units), so the search uses only it, and the netlists must use `rfmode=1` too.

## Corners and the coil metal

The locked corners carry no metal parameter. The coil model takes the process specification's largest TopMetal1 and TopMetal2 sheet resistance (21 and 14.5 mOhm/sq, section 2.13) at the slow corner, where Q limits the start-up gain and the amplitude, and the target values at typ and fast. The benches run the coil model at its target sheet at every corner, so the sizer's slow corner is the harder of the two. Resistors and MIMs scale with the tables' corner values; the mirror, the HBT and the varactor come from the tables directly.

## Equations

Each core carries half of the tail current I_T, which the mirror table gives at the tail node's voltage. Per tank node:

- Capacitance: the varactors' fundamental capacitance over the swing (C_eff = (1/pi) integral of C(1.2 V + A/2 cos t) sin^2 t), C1 (1 - n), Cbc (1 + n), Ccs, 30 fF of load and the wiring allowance. The fixed MIM sits across the tank.
- Loss: the varactors' conductance (cos^2 weighted), n^2 / R_B and (w Cbe n)^2 (rbx + rbi); the coil's own from the coil model.
- Divider: n = C1 / (C1 + C2 + Cbe + Cbc (1 + n)/n).

| equation | form | limit |
| --- | --- | --- |
| start-up | gm n R_diff/2 at the rest point, gm = Re(y21) of the table | at least 3 |
| amplitude | A = R_diff I F(x)/2, x = n A/(2 Vt + I (re + rb/beta)), F the fundamental of tanh(x cos t); smaller tank A (1 - k Q), less the 15 % accuracy | the row, 0.3 V |
| Vce | VDD + A_high/2 - (V_B - Vbe(I/2) + Vt ln I0(x)), A_high = A (1 + k Q) 1.15 x 1.10 overshoot | the row less 0.05 V |
| saturation | Vbe(I) - (V_B + n A/2 - VDD + A/2) of the conducting HBT at its collector trough | the kit's knee plus 0.05 V |
| headroom | V_T = V_B - Vbe(I/2) + Vt <ln cosh(x cos t)> - I (R_E + R_coil) | mirror vdsat plus 0.05 V, and no lower than the mirror table (0.2 V) |
| split | I R_E | 1.4 Vt (s x F(x)/2 - 1), s = dlnA/dlnI, x at the amplitude times the measured 1.17 |
| squegging | R_B (C1 + C2 + Cbe) | half of 2Q/w0 |
| high injection | core current per stripe of the conducting HBT | half the fT-peak current |
| tuning | f(VCTRL 1.2) - f(VCTRL 0) | the row plus 10 % |
| span | typ span with the coil L 2 % off either way | contains 4.17 GHz |
| core current | tail in oscillation plus IREF and the bias sink, times the measured 1.022 | the row less 1 % |
| coupling coil | w L - 2/(w C_E) at 2 f0; \|Z(C_E)\| at 2 f0; \|Z(C_E)\| at f0/(2Q) | at least 0.5 w L; at most R_E/4; at least 2 R_E |
| in-phase block | \|Z_in\| / \|Z_anti\| at the coupling coil's ends at 2 f0, the mirror's drain admittance at 8.34 GHz and 20 fF of wiring on the centre tap | at least 1.25 |
| quadrature | e = asin(df/f_L)/2, df from 1 fF of I/Q asymmetry, 2.0 f0 k of the tanks' coupling and 6.3 MHz of the schematic's own, f_L = 1.95 f0/(2Q) (0.257 + 0.368 Vt/(I R_E)) | the row, 2 degrees at typ |
| Monte Carlo | e + (82 MHz / f_L) sqrt(4.31^2/N + 1.68^2 4/Nx + 1.06^2) degrees, N varactor instances, at typ and VCTRL 0.6 V only | the row, 3 degrees |
| phase noise | Leeson with F = 3 plus (K i_n)^2/(2 df^2), K = -(f/2C) dC_var/dA A/I, i_n the mirror's 1 MHz noise at its operating point | the row less 1 dB |
| coil rows | tank Q at 4.17 GHz, coupling Q at 8.34 GHz, self-resonances | the own rows of `signoff/qvco.toml` |

The split threshold reproduces the plan's review (about 36, 80 and 120 mV at slow, typ and fast for the probe's amplitudes) within 15 %. The varactor equation takes cje, pe, me and cbeo from the kit and rejects the emitter-base junction (ratio 1.095 at every corner against the 1.101 that 200 MHz needs), so the MOS varactor is chosen (DR-9).

The Monte Carlo estimate is scaled from a probe at typ, VCTRL 0.6 V, and has no tuning-slope term, so the sizer holds it at 0.6 V only. The locked row also holds at 0.9 V, where the estimate reads 5.1 degrees against the 10.4 that the iq bench measures, and signoff judges it there. Holding the estimate at 0.9 V as well sent the search on another path that found no design in 500 trials.

The phase noise and both quadrature rows are estimates until the pn and iq benches measure them. The sizer writes a design that misses them, and then the row stays in `signoff/pending` with its predicted figure. A design that misses any other constraint is not written.

## Solved parts

Several parts follow from the others and are solved inside each trial, not searched:

- the fixed MIM, which centres the typical span on 4.17 GHz (geometric mean of its ends);
- the varactor, the fewest 0.25 um units per node that tune, split into as many instances (at most 12) as there are units, because the kit draws the L and W mismatch once per instance;
- R_B, the largest inside the squegging limit, 3 % under it;
- R_E in rppd, the least that holds the split at every corner and end;
- C_E, the largest that leaves the split to R_E at the envelope bandwidth;
- the tail current, which spends the core current row less its margin.

The base reference is VDD less the drop of one more mirror unit's current on an rhigh resistor, so it moves only with that drop across the corners. A reference taken from IREF through a resistor into the mirror's reference device fell with the resistor's bcs corner at fast, while Vbe rose, and left the tail in triode.

## Search

The search uses Optuna's TPE sampler, seed 7, with 250 trials, then a pattern search of up to 250 trials that starts from the best trial and enqueues each probe as a trial of the same study. The first trial is the transient probe's 1.89 nH point. The study is an SQLite file in `build/size/` by default, deleted at the start so that the seed fixes the result. `--storage URL` takes an RDB URL, for example `postgresql://user@host/micqo`, so that workers on several machines share one study, and it then loads the study instead of starting afresh. This is not run here. Trials rank by the required constraints' violation, then by the estimated rows', then by area.

A trial's cost is mostly its operating points, the coil models and the study's commits. The evaluator keeps the operating points and coil rows it has solved, reads the kit tables without `np.interp`'s per-call overhead but to the same bits, solves a coil's response only at the grid points that a tank reads, and opens the fresh SQLite file without waiting for the disk on each commit. The 500 trials are the same to the bit, and the design file is unchanged. The search took 4 min 30 s and now takes 1 min 35 s under `taskset -c 6,7` with the same 500 trials (the limits of commit 59fa3f1's parent, before the Monte Carlo row gained 0.9 V), and 1 min 45 s on the current limits under `taskset -c 2,3`.

The objective is the coil row (tank I, coupling coil, tank Q, with the gap between cells) plus a core estimate, 30,000 um2 and the MIMs, varactors and mirror over a fill of 0.7. `tests/test_size.py` holds the coil cell area to the drawn cells' bounding box within 2 %.

## Allowances

| allowance | value | held later against |
| --- | --- | --- |
| wiring per tank node | 15 fF | the extraction's wiring capacitance |
| I/Q tank asymmetry | 1 fF | the extracted I and Q tank capacitance |
| tank-to-tank coupling | 1.5 times the dipole estimate | the filament sum of the two tank coils at the design's spacing, which `tests/test_size.py` holds under it (0.0029 against 0.0036), and later the drawn qvco layout |
| core area | 30,000 um2 plus devices over 0.7 | the layout's bounding box |
| lock range | f0/(2Q) (0.257 + 0.368 Vt/(I R_E)), fitted to the probe's 164 and 82 MHz at R_E 13.5 and 50 Ohm, with the probe's loaded Q taken as 10 | the lock range measured by detuning one tank |
| noise factor | 3 | the pn bench |
| Monte Carlo | 4.31, 1.68 and 1.06 degrees at 82 MHz from the probe | the 40-sample Monte Carlo |
| amplitude accuracy | 15 % | the amplitude bench |
| start-up overshoot | 10 % | the vce bench |

## Against the probe

The equations on the transient probe's 1.89 nH point (Nx 4, C1 108 fF, C2 74 fF, R_B 2 kOhm, R_E 50 Ohm, C_E 2 pF, 7 varactor instances of 3 units) give at VCTRL 0:

| corner | probe (V) | equations (V) |
| --- | --- | --- |
| typ | 0.525 | 0.581 |
| fast | 0.663 | 0.698 |
| slow | 0.383 | 0.367 |

They lie within the stated 15 % (`tests/test_size.py`). The probe used the coil model before the coil-checks rework and its own varactor unit, so the comparison is approximate.

## Against the schematic benches

`micqo winner qvco` runs the sized design's schematic (`micqo netlist qvco`) at typ: the tune deck, the amplitude deck at both VCTRL ends, and the iq deck at VCTRL 0.6 V with tank I or tank Q detuned by 10 and 20 fF per node. The locked pair runs at the mean of its free-running tanks, so twice the fall of the locked frequency is the detuned tank's own shift; sin(2e) against that mismatch is a line of slope 1/f_L, and its value with no detuning is the mismatch that the circuit itself sets up. `micqo bench qvco --short` runs the binding rows' points at every corner. The figures below are from those two commands on the design of each pass, in this working tree; the last pass's are in `build/bench/winner.json` and the table of doc/benches.md.

### Pass 1

The sizer as it stood after the headroom fix (commit 3d26b41), with the bias sink read at its own drain and the tanks' coupling in the quadrature estimate, and no measured values. The winner had a 2.79 nH tank coil (w 8, d 273.5 um) and 0.607 mm2.

| figure at typ | equations | schematic |
| --- | --- | --- |
| f0, VCTRL 0 and 1.2 V | | 0.8 and 0.7 % low |
| smaller amplitude, VCTRL 0 and 1.2 V | | 19 and 16.5 % over |
| core current | 3.164 mA | 3.232 mA (over the 3.2 mA row) |
| lock range, VCTRL 0.6 V | 80.8 MHz | 157.4 MHz |
| I-to-Q mismatch with no detuning | | 6.79 MHz; 1.15 degrees without the K lines |

f0 lay within 1 %, so no capacitance was taken back (`c_offset_ff` 0). The other four became the `[measured]` values of the specification: the lock-range ratio 1.95, the core-current ratio 1.022, the coupled-mismatch factor 2.0 (the fitted mismatch over f0 k on the filament sum's k) and 6.3 MHz of mismatch that the schematic sets up without the coils' coupling. The last comes from the tank coil's own asymmetry (the cross-under sits in half B), and its sign follows the tanks' orientation.

### Pass 2

With those values the search chose a 3.07 nH tank coil (w 7, d 289.5 um), Nx 4, R_E 112.5 Ohm, a w4l2 mirror, 0.614 mm2. At typ f0 was 0.7 % low, the amplitude 19.6 and 17.2 % over the equations, the core current 3.164 against 3.159 mA, and the lock range 328.9 MHz. The short bench met every point at typ and slow (quadrature error 0.79 to 0.98 degrees), but at the fast corner the cores locked at 0 or 180 degrees from VCTRL 0.9 V up (at 300 cycles; at 100 they had not settled). Probes on that design:

| probe | result |
| --- | --- |
| fast, VCTRL 1.2 V, without the K lines | 0 degrees: the tanks' coupling is not the cause |
| typ, 0.6 pF more on the tail node | 0 and 180 degrees at both VCTRL ends |
| the same design with a w2l1 mirror (split margin 0.6) | 91 degrees at fast, VCTRL 0.9, 1.0 and 1.2 V |
| AC of the coupling coil and the mirror, in-phase over anti-phase impedance at 2 f0 | 1.13 at fast VCTRL 0 (locked at 90), 1.04 at typ VCTRL 1.2 V (90), 0.87 and 0.80 at fast VCTRL 1.0 and 1.2 V (0 or 180) |

The tail blocks in-phase second harmonics only while its node's capacitance leaves them a path of higher impedance than the anti-phase one through the windings. The w4l2 mirror put 310 fF on the tail node. The sizer now holds `in_phase_block`, the in-phase over the anti-phase impedance at the coupling coil's ends at 2 f0, at least 1.25 at every corner and VCTRL end, with the mirror's drain admittance at 8.34 GHz from the kit tables and 20 fF of tail wiring (`tests/test_coupling_paths.py` holds the coil's end impedances to ngspice within 1 %, the design's ratio within 3 % and the drain capacitance to its devices' parts).

### Pass 3

The search then took a 2.31 nH tank coil (w 10, d 244 um) and the x1 mirror, 0.591 mm2, in-phase block 1.78 at fast. Every short-bench point was met except fast VCTRL 1.2 V, where the I and Q amplitudes traded about an 8 ns period between 0.63 and 0.71 V for all 100 cycles: the shared tail's split (SR-2), which the equations held at fast with 0.1 % to spare at their own amplitude, 19 % under the simulated one. The cores settled at 91.3 degrees only after 250 cycles, and with R_E 28 % higher they settled within the bench's 100.

### Pass 4

The split threshold grows with the drive, so it is now taken at the simulated amplitude (`amplitude_ratio` 1.17 from pass 2). With the stripe counts held even for two instances of each HBT, seeds 7 and 11 found no design (start-up gain at slow 3 to 5.5 % short at best), and seed 17's Nx 2 design ran far outside the range that the measured values came from (0.80 V against 0.44 V, 3.5 mA against 3.17 mA, 180 degrees at typ VCTRL 1.2 V), so each HBT is now one instance of the searched stripe count. Seed 7 chose Nx 5, a 2.66 nH tank coil and R_E 150.5 Ohm, 0.587 mm2; at fast VCTRL 1.2 V the amplitudes still traded, with a per-cycle spread over 5 %. The same netlist with R_E 10, 20 and 30 % higher spread by 2.9, 1.5 and 0.9 %.

### Pass 5

Split margins of 0.5, 0.6 and 0.8 left the search without a design (the start-up gain at slow, 3.4 % short at best), and 0.35 gave a 0.454 mm2 design with a 144 um coupling coil that locked at 180 degrees at fast VCTRL 1.0 V although its in-phase block was 1.27: the block is fitted on coupling coils near 275 um and does not carry to one half that size. A split margin of 0.4 gives the chosen design below.
