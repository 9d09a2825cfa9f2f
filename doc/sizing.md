# Sizing

`micqo size specs/qvco_c_band.toml --objective area` chooses every sized part of the QVCO from the specification's rows and corners (`signoff/qvco.limits.toml`), the kit tables in `models/kit_tables.json` and the coil model, and writes `designs/qvco.json`. It minimises the drawn area under the equations below, evaluated at every corner and at both VCTRL ends, and keeps the worst of each. The point it writes predicts 0.30 V of smaller tank amplitude at the slow corner on 3.16 mA, but only with a 3.6 nH tank coil, and it predicts the Monte Carlo quadrature row as unmet and the slow-corner phase noise short of its margin.

## The chosen point

`micqo size specs/qvco_c_band.toml --objective area` on commit 3d26b41 took 500 trials (250 TPE and 250 of pattern search, which used its whole budget) and 246 s under `taskset -c 0,1`. `micqo table` prints the tables below from the design file it wrote.

- The start-up gain at the slow corner binds (3.02 against 3). With the largest metal resistance at 125 C and the R_B that squegging allows, it takes a 3.6 nH tank coil (w 6 um, d 317.5 um), and the smaller tank's amplitude there is then 0.308 V after the 15 % accuracy is taken off.
- The split binds R_E at the fast corner (no margin beyond its own 25 %), and R_E then sets the lock range (98 MHz at typ, VCTRL 0.6 V).
- The tail spends the core current row less its 1 % margin (3.16 mA at typ).
- The Monte Carlo quadrature row is predicted 8.5 % over its limit (3.25 degrees). The phase noise at the slow corner is estimated at -105.3 dBc/Hz (VCTRL 0.6 V), inside the row's -105 but short of the sizer's 1 dB margin. Both stay in `signoff/pending` with these figures.
- The drawn area comes to 0.52 mm2, over the 0.5 mm2 stretch row, 90 % of it the three coil cells.

| parameter | value | set by |
| --- | --- | --- |
| tank_coil w | 6.0 | search, least area |
| tank_coil s | 2.1 | the coil form |
| tank_coil d | 317.5 | search, least area |
| tank_coil nr_r | 2 | the coil form |
| couple_coil w | 4.0 | search, least area |
| couple_coil s | 2.1 | the coil form |
| couple_coil d | 218.5 | search, least area |
| couple_coil nr_r | 2 | the coil form |
| hbt | npn13G2 | the plan |
| hbt_nx | 8 | search |
| c1_ff | 366.2 | search (divider ratio and sum) |
| c2_ff | 31.8 | search (divider ratio and sum) |
| vref_v | 1.085 | search |
| r_top_ohm | 301.0 | solved: the base reference at typ |
| r_b_ohm | 420 | solved: the largest R_B inside the squegging limit |
| r_e_ohm | 123.0 | solved: the least R_E that holds the split |
| c_e_pf | 1.39 | solved: the largest C_E that leaves the split to R_E |
| varactor | sg13_lv_nmos | DR-9: the emitter-base junction cannot tune |
| varactor_unit | w5_l0.25_ng2 | the only unit with Q of 10 at 4.17 GHz |
| varactor_instances | 8 | solved: as many instances as allowed |
| varactor_m | 1 | solved: the fewest units that tune |
| c_fixed_ff | 277.8 | solved: centres the typical span on 4.17 GHz |
| tail_ma | 2.77 | solved: the core current limit less its margin |
| iref_ua | 346.25 | tail over the mirror ratio |
| mirror_ratio | 8 | the specification |
| mirror_scale | w2l1 | search |
| mirror_filter | r1m_c20p | search |
| coil_gap_um | 10.0 | search |

| constraint | corner | VCTRL (V) | predicted | limit | unit | margin |
| --- | --- | --- | --- | --- | --- | --- |
| startup_gain | typ | 0 | 4.977 | at least 3 |  | +65.9% |
| startup_gain | fast | 0 | 6.846 | at least 3 |  | +128.2% |
| startup_gain | slow | 0 | 3.019 | at least 3 |  | +0.6% |
| tank_amplitude | typ | 0 | 0.3813 | at least 0.3 | V | +27.1% |
| tank_amplitude | fast | 0 | 0.3989 | at least 0.3 | V | +33.0% |
| tank_amplitude | slow | 0 | 0.3081 | at least 0.3 | V | +2.7% |
| vce_peak | typ | 1.2 | 1.036 | at most 1.45 | V | +28.5% |
| vce_peak | fast | 1.2 | 1.076 | at most 1.45 | V | +25.8% |
| vce_peak | slow | 1.2 | 0.9382 | at most 1.45 | V | +35.3% |
| saturation | typ | 1.2 | 0.3804 | at least 0.1439 | V | +164.3% |
| saturation | fast | 1.2 | 0.397 | at least 0.1264 | V | +214.2% |
| saturation | slow | 1.2 | 0.4018 | at least 0.1685 | V | +138.5% |
| headroom | typ | 0 | 0.08159 | at least 0.05 | V | +63.2% |
| headroom | fast | 0 | 0.08602 | at least 0.06302 | V | +36.5% |
| headroom | slow | 0 | 0.08281 | at least 0.05 | V | +65.6% |
| peak_current | typ | 1.2 | 0.0001518 | at most 0.001262 | A | +88.0% |
| peak_current | fast | 1.2 | 0.0001509 | at most 0.001289 | A | +88.3% |
| peak_current | slow | 1.2 | 0.0001568 | at most 0.001112 | A | +85.9% |
| split | typ | 1.2 | 0.1494 | at least 0.1178 | V | +26.8% |
| split | fast | 1.2 | 0.1323 | at least 0.1323 | V | +0.1% |
| split | slow | 1.2 | 0.1732 | at least 0.08035 | V | +115.6% |
| squegging | typ |  | 0.1784 | at most 0.265 | ns | +32.7% |
| squegging | fast |  | 0.1428 | at most 0.2588 | ns | +44.8% |
| squegging | slow |  | 0.2208 | at most 0.2259 | ns | +2.3% |
| tuning_range | typ |  | 269.6 | at least 220 | MHz | +22.6% |
| tuning_range | fast |  | 317 | at least 220 | MHz | +44.1% |
| tuning_range | slow |  | 230.5 | at least 220 | MHz | +4.8% |
| span_low | typ |  | 4 | at most 4.17 | GHz | +4.1% |
| span_high | typ |  | 4.347 | at least 4.17 | GHz | +4.2% |
| core_current | typ |  | 3.157 | at most 3.168 | mA | +0.3% |
| coupling_mode | typ | 0 | 0.777 | at least 0.5 |  | +55.4% |
| coupling_mode | fast | 0 | 0.7704 | at least 0.5 |  | +54.1% |
| coupling_mode | slow | 0 | 0.7809 | at least 0.5 |  | +56.2% |
| emitter_bypass | typ | 0 | 14.18 | at most 30.75 | Ohm | +53.9% |
| emitter_bypass | fast | 0 | 15.26 | at most 27.41 | Ohm | +44.3% |
| emitter_bypass | slow | 0 | 13.32 | at most 34.52 | Ohm | +61.4% |
| split_bandwidth | typ | 1.2 | 362.3 | at least 246 | Ohm | +47.3% |
| split_bandwidth | fast | 1.2 | 384.8 | at least 219.3 | Ohm | +75.5% |
| split_bandwidth | slow | 1.2 | 286.6 | at least 276.1 | Ohm | +3.8% |
| quadrature_error | typ | 1.2 | 1.6 | at most 2 | deg | +20.0% |
| phase_noise | typ | 0.9 | -108.5 | at most -106 | dBc/Hz | +2.3% |
| phase_noise | fast | 0.9 | -109.1 | at most -106 | dBc/Hz | +2.9% |
| phase_noise | slow | 0.6 | -105.3 | at most -106 | dBc/Hz | -0.6% |
| quadrature_error_mc | typ | 0.6 | 3.254 | at most 3 | deg | -8.5% |
| tank_coil_q | typ |  | 13.76 | at least 10 |  | +37.6% |
| tank_coil_q | fast |  | 16.63 | at least 10 |  | +66.3% |
| tank_coil_q | slow |  | 10.98 | at least 10 |  | +9.8% |
| couple_coil_q | typ |  | 13.77 | at least 8 |  | +72.1% |
| couple_coil_q | fast |  | 15.76 | at least 8 |  | +97.0% |
| couple_coil_q | slow |  | 11.61 | at least 8 |  | +45.1% |
| tank_coil_srf | typ |  | 14.78 | at least 12.5 | GHz | +18.3% |
| couple_coil_srf | typ |  | 22.46 | at least 16.7 | GHz | +34.5% |

| area | um2 |
| --- | --- |
| coil_row_um2 | 467920 |
| core_um2 | 54543 |
| total_um2 | 522460 |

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
| mirror | 1:8 sg13_lv_nmos mirror, six unit sizes, four gate filters, output current, vdsat and output noise at 100 kHz and 1 MHz against tail current and tail voltage | thermal noise from the op point's gm, and a sum of each device's own noise |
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
| split | I R_E | 1.25 Vt (s x F(x)/2 - 1), s = dlnA/dlnI |
| squegging | R_B (C1 + C2 + Cbe) | half of 2Q/w0 |
| high injection | core current per stripe of the conducting HBT | half the fT-peak current |
| tuning | f(VCTRL 1.2) - f(VCTRL 0) | the row plus 10 % |
| span | typ span with the coil L 2 % off either way | contains 4.17 GHz |
| core current | tail in oscillation plus IREF and the bias sink | the row less 1 % |
| coupling coil | w L - 2/(w C_E) at 2 f0; \|Z(C_E)\| at 2 f0; \|Z(C_E)\| at f0/(2Q) | at least 0.5 w L; at most R_E/4; at least 2 R_E |
| quadrature | e = asin(df/f_L)/2, df from 1 fF of I/Q asymmetry, f_L = f0/(2Q) (0.257 + 0.368 Vt/(I R_E)) | the row, 2 degrees at typ |
| Monte Carlo | e + (82 MHz / f_L) sqrt(4.31^2/N + 1.68^2 4/Nx + 1.06^2) degrees, N varactor instances | the row, 3 degrees |
| phase noise | Leeson with F = 3 plus (K i_n)^2/(2 df^2), K = -(f/2C) dC_var/dA A/I, i_n the mirror's 1 MHz noise at its operating point | the row less 1 dB |
| coil rows | tank Q at 4.17 GHz, coupling Q at 8.34 GHz, self-resonances | the own rows of `signoff/qvco.toml` |

The split threshold reproduces the plan's review (about 36, 80 and 120 mV at slow, typ and fast for the probe's amplitudes) within 15 %. The varactor equation takes cje, pe, me and cbeo from the kit and rejects the emitter-base junction (ratio 1.095 at every corner against the 1.101 that 200 MHz needs), so the MOS varactor is chosen (DR-9).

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
