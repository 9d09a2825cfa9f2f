# Sizing

`micqo size specs/qvco_c_band.toml --objective area` chooses every sized part of the QVCO from the specification's rows and corners (`signoff/qvco.limits.toml`), the kit tables in `models/kit_tables.json` and the coil model, and writes `designs/qvco.json`. It minimises the drawn area under the equations below, evaluated at every corner and at both VCTRL ends, and keeps the worst of each. Before it writes the design it runs a start map of the winner where the mode margin is least, and a start that keeps the in-phase state stops it. Seven passes against the schematic benches set its measured inputs and five of its constraints, and the eighth took the wiring and the floorplan that pass 7's layout measured (the end of this document). The point it writes has a 2.43 nH tank coil and a 1.65 nH coupling coil, draws each core HBT as five instances of one stripe, and predicts both quadrature rows and the phase noise at the slow corner as unmet. On the schematic it leaves the in-phase state at every corner within a few nanoseconds, but the extracted pair stays in phase at slow from starts near in phase (`signoff/pending`, lock_mode).

## The chosen point

`micqo size specs/qvco_c_band.toml --objective area` took 500 trials (250 TPE and 250 of pattern search) and 204 s in this working tree under `taskset -c 0,1`, with other runs on the other cores. It is the eighth pass (see the end of this document). `micqo table` prints the tables below from the design file it wrote.

- The varactor gate binds the tail current at the fast corner, VCTRL 1.2 V (1.564 V against 1.57 V), at 2.2 mA, and the start-up gain at slow is 2.29 against its margin of 2.2.
- The mode constraint binds the coupling coil at the slow corner, VCTRL 1.2 V (20.2 degrees over the boundary against 20). It takes a 1.65 nH coupling coil (w 6 um, d 170 um).
- The split binds R_E at the fast corner, VCTRL 1.2 V (240 Ohm).
- Each core HBT is five instances of one stripe (Nx 5).
- The drawn area is the coil row's, 0.450 mm2, because the layout puts the cores in the gaps (doc/layout.md). The drawn bounding box is 0.1 % larger.
- Three estimated rows are predicted unmet: the quadrature error (3.06 degrees at 0.9 V, with 1 fF of layout asymmetry), the Monte Carlo worst of 40 (5.35 degrees at 0.9 V against the row less its margin, 2.7) and the phase noise at the slow corner (-105.3 dBc/Hz against the row's -105 less the 1 dB margin). The search ranks these after the required constraints and before the area.

| parameter | value | set by |
| --- | --- | --- |
| tank_coil w | 9.0 | search, least area |
| tank_coil s | 2.1 | the coil form |
| tank_coil d | 250.0 | search, least area |
| tank_coil nr_r | 2 | the coil form |
| couple_coil w | 6.0 | search, least area |
| couple_coil s | 2.1 | the coil form |
| couple_coil d | 170.0 | search, least area |
| couple_coil nr_r | 2 | the coil form |
| hbt | npn13G2 | the plan |
| hbt_nx | 5 | search |
| hbt_instances | 5 | one for each stripe of the specification's instance stripes |
| c1_ff | 366.7 | search (divider ratio and sum) |
| c2_ff | 19.3 | search (divider ratio and sum) |
| vref_v | 1.17 | search |
| r_top_ohm | 607.0 | solved: the base reference at typ |
| r_b_ohm | 600 | solved: the largest R_B inside the squegging limit |
| r_e_ohm | 240.0 | solved: the least R_E that holds the split |
| c_e_pf | 0.99 | solved: the largest C_E that leaves the split to R_E |
| varactor | sg13_lv_nmos | DR-9: the emitter-base junction cannot tune |
| varactor_unit | w5_l0.25_ng2 | the only unit with Q of 10 at 4.17 GHz |
| varactor_w_um | 5.0 | the unit's drawn width |
| varactor_l_um | 0.25 | the unit's drawn length |
| varactor_ng | 2 | the unit's gate fingers |
| varactor_instances | 11 | solved: as many instances as allowed |
| varactor_m | 1 | solved: the fewest units that tune |
| c_fixed_ff | 446.5 | solved: centres the typical span on 4.17 GHz |
| tail_ma | 2.2 | solved: the core current limit less its margin |
| iref_ua | 275.0 | tail over the mirror ratio |
| mirror_ratio | 8 | the specification |
| bias_fingers | 1 | the specification |
| mirror_scale | w2l1 | search |
| mirror_filter | r1m_c20p | search |
| coil_gap_um | 150.0 | search |

| constraint | corner | VCTRL (V) | predicted | limit | unit | margin |
| --- | --- | --- | --- | --- | --- | --- |
| startup_gain | typ | 0 | 3.927 | at least 2.2 |  | +78.5% |
| startup_gain | fast | 0 | 5.529 | at least 2.2 |  | +151.3% |
| startup_gain | slow | 0 | 2.285 | at least 2.2 |  | +3.9% |
| tank_amplitude | typ | 0 | 0.4825 | at least 0.3 | V | +60.8% |
| tank_amplitude | fast | 0 | 0.5381 | at least 0.3 | V | +79.4% |
| tank_amplitude | slow | 0 | 0.4038 | at least 0.3 | V | +34.6% |
| vce_peak | typ | 1.2 | 0.9432 | at most 1.45 | V | +34.9% |
| vce_peak | fast | 1.2 | 0.995 | at most 1.45 | V | +31.4% |
| vce_peak | slow | 1.2 | 0.8549 | at most 1.45 | V | +41.0% |
| varactor_gate | typ | 1.2 | 1.525 | at most 1.57 | V | +2.8% |
| varactor_gate | fast | 1.2 | 1.564 | at most 1.57 | V | +0.4% |
| varactor_gate | slow | 1.2 | 1.472 | at most 1.57 | V | +6.2% |
| saturation | typ | 1.2 | 0.2679 | at least 0.1439 | V | +86.1% |
| saturation | fast | 1.2 | 0.2477 | at least 0.1264 | V | +96.0% |
| saturation | slow | 1.2 | 0.2832 | at least 0.1685 | V | +68.1% |
| headroom | typ | 0 | 0.07022 | at least 0.05 | V | +40.5% |
| headroom | fast | 0 | 0.07637 | at least 0.07031 | V | +8.6% |
| headroom | slow | 0 | 0.05894 | at least 0.05 | V | +17.9% |
| peak_current | typ | 1.2 | 0.0001895 | at most 0.001267 | A | +85.0% |
| peak_current | fast | 1.2 | 0.0001887 | at most 0.001293 | A | +85.4% |
| peak_current | slow | 1.2 | 0.0001946 | at most 0.001119 | A | +82.6% |
| split | typ | 1.2 | 0.2274 | at least 0.1694 | V | +34.2% |
| split | fast | 1.2 | 0.2018 | at least 0.2017 | V | +0.1% |
| split | slow | 1.2 | 0.2621 | at least 0.1336 | V | +96.1% |
| squegging | typ |  | 0.2421 | at most 0.375 | ns | +35.4% |
| squegging | fast |  | 0.1939 | at most 0.3764 | ns | +48.5% |
| squegging | slow |  | 0.2994 | at most 0.3079 | ns | +2.8% |
| tuning_range | typ |  | 260.9 | at least 220 | MHz | +18.6% |
| tuning_range | fast |  | 307.8 | at least 220 | MHz | +39.9% |
| tuning_range | slow |  | 222.3 | at least 220 | MHz | +1.0% |
| span_low | typ |  | 4.003 | at most 4.17 | GHz | +4.0% |
| span_high | typ |  | 4.344 | at least 4.17 | GHz | +4.2% |
| core_current | typ |  | 2.344 | at most 3.168 | mA | +26.0% |
| coupling_mode | typ | 0 | 0.5233 | at least 0.5 |  | +4.7% |
| coupling_mode | fast | 0 | 0.5077 | at least 0.5 |  | +1.5% |
| coupling_mode | slow | 0 | 0.5339 | at least 0.5 |  | +6.8% |
| in_phase_mode | typ | 1.2 | 27.57 | at least 20 | deg | +37.8% |
| in_phase_mode | fast | 1.2 | 28.97 | at least 20 | deg | +44.9% |
| in_phase_mode | slow | 1.2 | 20.2 | at least 20 | deg | +1.0% |
| emitter_bypass | typ | 0 | 19.89 | at most 60 | Ohm | +66.9% |
| emitter_bypass | fast | 0 | 21.37 | at most 53.48 | Ohm | +60.0% |
| emitter_bypass | slow | 0 | 18.69 | at most 67.35 | Ohm | +72.3% |
| split_bandwidth | typ | 1.2 | 739.4 | at least 480 | Ohm | +54.0% |
| split_bandwidth | fast | 1.2 | 812.5 | at least 427.9 | Ohm | +89.9% |
| split_bandwidth | slow | 1.2 | 558.6 | at least 538.8 | Ohm | +3.7% |
| quadrature_error | typ | 0.9 | 3.057 | at most 2 | deg | -52.8% |
| phase_noise | typ | 0.6 | -109.4 | at most -106 | dBc/Hz | +3.2% |
| phase_noise | fast | 0.9 | -110.3 | at most -106 | dBc/Hz | +4.0% |
| phase_noise | slow | 0.6 | -105.3 | at most -106 | dBc/Hz | -0.7% |
| quadrature_error_mc | typ | 0.9 | 5.348 | at most 2.7 | deg | -98.1% |
| tank_coil_q | typ |  | 16.75 | at least 10 |  | +67.5% |
| tank_coil_q | fast |  | 20.08 | at least 10 |  | +100.8% |
| tank_coil_q | slow |  | 13.47 | at least 10 |  | +34.7% |
| couple_coil_q | typ |  | 17.45 | at least 8 |  | +118.1% |
| couple_coil_q | fast |  | 19.89 | at least 8 |  | +148.6% |
| couple_coil_q | slow |  | 14.79 | at least 8 |  | +84.8% |
| tank_coil_srf | typ |  | 19.12 | at least 12.5 | GHz | +52.9% |
| couple_coil_srf | typ |  | 29.56 | at least 16.7 | GHz | +77.0% |

| area | um2 |
| --- | --- |
| coil_row_um2 | 450050 |
| core_um2 | 54143 |
| total_um2 | 450050 |

The margin is the distance to the limit over the limit, positive when met. The Vce, saturation, varactor gate and headroom limits include the margins named in the equations table, the amplitude, Vce and varactor gate figures include the accuracy and the overshoot, and the mode figure is the angle less the boundary.

## Kit tables

`micqo characterise` runs ngspice decks (`micqo/characterise`) with the kit's corner libraries at the three corners and writes `models/kit_tables.json`, which says it is generated. signoff's rebuilt check compares it with a fresh run.

| table | contents | checked against |
| --- | --- | --- |
| npn13G2 | Vbe, gm (Re y21 at 1 GHz), beta, Cbe, Cbc, Ccs and fT at 12 currents per stripe, Nx 1 to 10, Vce 1 V; the current at the fT peak | Vbe slope against Vt ln 10, gm against Ic/(n Vt), fT against gm/(2 pi (Cbe + Cbc)), Cbc and Ccs from the junction parameters |
| npn_resistance | re and rbx + rbi per Nx, from the model card and the corner's scale | the model card's expressions |
| npn_knee | Vce where the collector current at a held Vbe falls by a tenth, Nx 4 | its Vbe against the npn13G2 table; the knee itself has no hand value, only a range and its order in current |
| eb_varactor | emitter-base C(V) and Q at 4.17 GHz, base and collector tied, and cje, pe, me, cbeo from the model | DR-9: 22.5 and 20.6 fF at Nx 10, ratio 1.095 |
| mos_varactor | gate C and G at 4.17 GHz of sg13_lv_nmos (rfmode 1), S/D at VCTRL, bulk grounded, over V_G 0.6 to 1.8 V and VCTRL 0 to 1.2 V, three units | strong inversion against Cox W L within 25 % |
| mirror | 1:8 sg13_lv_nmos mirror, six unit sizes, four gate filters, output current, vdsat, output noise at 100 kHz and 1 MHz, and the outputs' drain conductance and capacitance at 8.34 GHz with each gate filter (a filter's hold capacitors short the gate there: 2.5 against 8.4 mS for w2l1 at typ), against tail current and tail voltage | thermal noise from the op point's gm, and a sum of each device's own noise; the drain capacitance against the devices' overlap, junction and intrinsic parts (`tests/test_coupling_paths.py`) |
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
| start-up | gm n R_diff/2 at the rest point, gm = Re(y21) of the table | at least 2.2 |
| amplitude | A = R_diff I F(x)/2, x = n A/(2 Vt + I (re + rb/beta)), F the fundamental of tanh(x cos t), times the amplitude bench's ratio at the corner (1.49, 1.54 and 1.64 at typ, fast and slow); smaller tank A (1 - k Q), less the 5 % accuracy left once the ratio is measured (15 % without it) | the row, 0.3 V |
| Vce | VDD + A_high/2 - (V_B - Vbe(I/2) + Vt ln I0(x)), A_high = A (1 + k Q) 1.05 x 1.06 overshoot | the row less 0.05 V |
| varactor gate | VDD + A_high/2, the tank node's crest over VCTRL at 0 V and over the grounded bulk | the kit's 1.6 V less 0.03 V |
| saturation | Vbe(I) - (V_B + n A/2 - VDD + A/2) of the conducting HBT at its collector trough | the kit's knee plus 0.05 V |
| headroom | V_T = V_B - Vbe(I/2) + Vt <ln cosh(x cos t)> - I (R_E + R_coil) | mirror vdsat plus 0.05 V, and no lower than the mirror table (0.2 V) |
| split | I R_E | 1.4 Vt (s x F(x)/2 - 1), s = dlnA/dlnI, x at the amplitude times the measured ratio |
| squegging | R_B (C1 + C2 + Cbe) | half of 2Q/w0 |
| high injection | core current per stripe of the conducting HBT | half the fT-peak current |
| tuning | f(VCTRL 1.2) - f(VCTRL 0) | the row plus 10 % |
| span | typ span with the coil L 2 % off either way | contains 4.17 GHz |
| core current | tail in oscillation plus IREF and the bias sink, times the measured 1.056 | the row less 1 % |
| coupling coil | w L - 2/(w C_E) at 2 f0; \|Z(C_E)\| at 2 f0; \|Z(C_E)\| at f0/(2Q) | at least 0.5 w L; at most R_E/4; at least 2 R_E |
| in-phase mode | arg of (Z_in \|\| Z_e - Z_anti \|\| Z_e)/2 less the boundary at the corner (below) | at least 20 degrees |
| quadrature | e = asin(df/f_L)/2 at every VCTRL of the row, df from 1 fF of I/Q asymmetry, 0.96 f0 k of the tanks' coupling and 0.8 MHz of the schematic's own, f_L = f0/(2Q) (180 Ohm/R_E)^0.82 (0.333 + 0.0217 \|Z_anti \|\| Z_e\|) (1 + 0.85 x)/(1 + 0.85 x_0.6), x = pushing I_T / f_L | the row, 2 degrees at typ |
| Monte Carlo | \|e\| + 2.2 sigma_e at every VCTRL of the rows, sigma_e from the kit's mismatch of the varactors, the fixed MIM and the core HBTs over the lock range there (pass 7) | the row less 0.3 degree, at the worst VCTRL |
| phase noise | Leeson with F = 3 plus (K i_n)^2/(2 df^2), K = -(f/2C) dC_var/dA A/I, i_n the mirror's 1 MHz noise at its operating point | the row less 1 dB |
| coil rows | tank Q at 4.17 GHz, coupling Q at 8.34 GHz, self-resonances | the own rows of `signoff/qvco.toml` |

Z_in and Z_anti are the in-phase and anti-phase impedances from one emitter node: R_E with C_E in series with the coupling coil's end impedance for equal or opposite currents into both ends, the coil model's own, with the tail mirror's drain admittance for the design's gate filter (from the kit tables) and 20 fF of wiring on the centre tap. Z_in is taken at twice the in-phase state's frequency, 3.4 % above the quadrature one, and Z_anti at twice the quadrature frequency. Z_e = Vt/(I/2) + re + rb/beta is the pair's own emitter load. `tests/test_mode_equation.py` holds both impedances to an AC run of the same network with kit devices (`micqo/bench/emitter.py`) within 10 %, and on pass 6's design at typ, VCTRL 0 V they agreed within 3 % as complex figures, with a mode angle of -45.4 against -45.9 degrees.

The split threshold reproduces the plan's review (about 36, 80 and 120 mV at slow, typ and fast for the probe's amplitudes) within 15 %. The varactor equation takes cje, pe, me and cbeo from the kit and rejects the emitter-base junction (ratio 1.095 at every corner against the 1.101 that 200 MHz needs), so the MOS varactor is chosen (DR-9).

The Monte Carlo estimate is built from the kit's mismatch figures and held at every VCTRL of the rows (pass 7). On the chosen design it reads 2.92 degrees at 0.6 V and 4.20 at 0.9 V, with the 1 fF of layout asymmetry in the nominal error.

The phase noise and both quadrature rows are estimates until the pn and iq benches measure them. The sizer writes a design that misses them, and then the row stays in `signoff/pending` with its predicted figure. A design that misses any other constraint is not written.

## Solved parts

Several parts follow from the others and are solved inside each trial, not searched:

- the fixed MIM, which centres the typical span on 4.17 GHz (geometric mean of its ends);
- the varactor, the fewest 0.25 um units per node that tune, split into as many instances (at most 12) as there are units, because the kit draws the L and W mismatch once per instance;
- R_B, the largest inside the squegging limit, 3 % under it;
- R_E in rppd, the least that holds the split at every corner and end;
- C_E, the largest that leaves the split to R_E at the envelope bandwidth;
- the tail current, which spends the core current row less its margin, or, where that swing would saturate the conducting HBT or pass the varactor gate limit at some corner, the largest within 50 uA that keeps both.

The base reference is VDD less the drop of one more mirror unit's current on an rhigh resistor, so it moves only with that drop across the corners. A reference taken from IREF through a resistor into the mirror's reference device fell with the resistor's bcs corner at fast, while Vbe rose, and left the tail in triode.

## Search

The search uses Optuna's TPE sampler, seed 7, with 250 trials, then a pattern search of up to 250 trials that starts from the best trial and enqueues each probe as a trial of the same study. The first trial is pass 5's winner with a coupling coil of 170 um, which the start maps put past the mode boundary. The study is an SQLite file in `build/size/` by default, deleted at the start so that the seed fixes the result. `--storage URL` takes an RDB URL, for example `postgresql://user@host/micqo`, so that workers on several machines share one study, and it then loads the study instead of starting afresh. This is not run here. Trials rank by the required constraints' violation, then by the estimated rows', then by area.

A trial's cost is mostly its operating points, the coil models and the study's commits. The evaluator keeps the operating points and coil rows it has solved, reads the kit tables without `np.interp`'s per-call overhead but to the same bits, solves a coil's response only at the grid points that a tank reads, and opens the fresh SQLite file without waiting for the disk on each commit. The 500 trials are the same to the bit, and the design file is unchanged. The search took 4 min 30 s and now takes 1 min 35 s under `taskset -c 6,7` with the same 500 trials (the limits of commit 59fa3f1's parent, before the Monte Carlo row gained 0.9 V), and 1 min 45 s on the current limits under `taskset -c 2,3`.

The objective is the coil row (tank I, coupling coil, tank Q, with the gap between cells). The layout puts each core in a gap and the mirror, bias and decoupling in the gaps and under the coupling coil, so they add no area while the gap is at least 139.2 um (the core cell and 5 um to each coil). A narrower gap adds a core estimate beside the row, 30,000 um2 and the MIMs, varactors and mirror over a fill of 0.7. `tests/test_size.py` holds the coil cell area to the drawn cells' bounding box within 2 %, and `tests/test_allowances.py` the design's area to the drawn qvco's (450,050 against 450,697 um2).

## Allowances

| allowance | value | held later against |
| --- | --- | --- |
| wiring per tank node | 57 fF, from pass 7's extraction (54.8 fF with the 3.2 fF across the tank on both nodes) | `micqo allowances` on the extracted qvco: 57.5 fF on pass 8's layout, a listed miss of 0.9 % |
| tail wiring | 45 fF, from pass 7's extraction (43.3 fF) | `micqo allowances`: 43.5 fF on pass 8's layout |
| I/Q tank asymmetry | 1 fF | the extracted I and Q tank capacitance: under 0.01 fF, the layout being a mirror image |
| tank-to-tank coupling | 1.5 times the dipole estimate | the filament sum of the two tank coils at the design's spacing, which `tests/test_size.py` holds under it (0.0029 against 0.0036), and of the coils as the qvco layout places them: 0.61 of the dipole estimate on pass 8's layout |
| core area | none while the gap holds a core cell (139.2 um), else 30,000 um2 plus devices over 0.7 | the drawn qvco's bounding box: 0.1 % over the design's area on pass 8's layout |
| lock range | f0/(2Q) (180 Ohm/R_E)^0.82 (0.333 + 0.0217 \|Z_anti \|\| Z_e\|), fitted to detuning runs of seventeen coupling networks (pass 6) | `micqo winner`'s detuning fit: 116.8 against 112.6 MHz on pass 6's design, 129.5 against 143.4 MHz (-9.7 %) on the chosen one |
| mode boundary | -78, -84.5 and -66.5 degrees at typ, fast and slow, from the start maps of pass 6 | the winner's start map in `micqo size` |
| in-phase frequency | 3.4 % over the quadrature one | the start maps of pass 5's design |
| noise factor | 3 | the pn bench |
| Monte Carlo | a core HBT's area draw moves 0.69 of its capacitance at the bias point; the worst of 40 is 2.2 sigmas over the nominal error | the 40-sample Monte Carlo: sigma within 30 %, the worst within 15 % on pass 6's design |
| lock range over VCTRL | 0.85 on the AM-to-FM gain, from detuning runs at five VCTRL on pass 6's design | `micqo winner`'s detuning fit at 0.6 V: 129.5 against 143.4 MHz on the chosen design (-9.7 %) |
| amplitude accuracy | 15 %, and 5 % once the amplitude bench has measured each corner | the amplitude bench: 1.1 and 2.2 % on the chosen design at typ |
| start-up overshoot | 6 % | the vce bench: 4.7 % at fast, VCTRL 1.2 V, on the first design of pass 6 |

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

Split margins of 0.5, 0.6 and 0.8 left the search without a design (the start-up gain at slow, 3.4 % short at best), and 0.35 gave a 0.454 mm2 design with a 144 um coupling coil that locked at 180 degrees at fast VCTRL 1.0 V although its in-phase block was 1.27: the block is fitted on coupling coils near 275 um and does not carry to one half that size. A split margin of 0.4 gave pass 5's design.

### Pass 6

Pass 5's design held the in-phase state at every corner (QR-1): from starts 5 and -5 degrees off in phase the cores stayed there for the whole of a 300-cycle run. We mapped that state along every lever the search moves, fitted the mode constraint's boundary to the maps, fitted the lock range to detuning runs along the same levers, and sized again under both and every earlier row.

#### Fixed capacitance

The fixed MIM was drawn as twice its value from each tank node to GND, four times the MIM area of the capacitance it stands for, with a common-mode load at 2f. It is now two cells of half the value across the tank, anti-parallel, so that each node carries one top and one bottom plate. On pass 5's design alone this raised the lock range at typ, VCTRL 0.6 V, from 134.6 to 184.4 MHz (`micqo winner` on each drawing) and the tank swing by about a quarter, and left the in-phase state held. Every map below is on the new drawing.

#### Start maps

`micqo --design tests/cases/mode/pass5.json map mode --corners typ,fast,slow --starts 5,-5 --cycles 300` with the variants below ran each one from both starts at every corner and VCTRL end, on the merged study view. `tests/cases/mode/start_maps.json` is its record. Each cell gives the mode angle in degrees and, where the pair left the in-phase state, the later of the two times at which the phase first lay 20 degrees from 0 and 180 (the oscillation itself grows in about 2 ns):

| change from pass 5's design | typ, 0 V | typ, 1.2 V | fast, 0 V | fast, 1.2 V | slow, 0 V | slow, 1.2 V |
| --- | --- | --- | --- | --- | --- | --- |
| none (coupling coil d 276.5 um, w 12 um, 3.27 nH) | -81, held | -84, held | -84, held | -88, held | -76, held | -80, held |
| coupling coil d 230 um | -70, 23.6 ns | -75, no lock | -75, 14.9 ns | -80, 43.2 ns | -65, held | -69, held |
| coupling coil d 215 um | -66, 9.6 ns | -71, 12.7 ns | -72, 7.7 ns | -76, 10.4 ns | -61, 21.5 ns | -65, 58.7 ns |
| coupling coil d 200 um | -62, 7.0 ns | -67, 7.9 ns | -67, 5.6 ns | -72, 6.3 ns | -56, 10.2 ns | -60, 11.4 ns |
| coupling coil d 180 um | -55, 4.3 ns | -60, 4.3 ns | -61, 3.5 ns | -66, 4.4 ns | -50, 6.7 ns | -54, 5.7 ns |
| coupling coil d 160 um | -47, 4.6 ns | -53, 3.6 ns | -53, 3.3 ns | -59, 2.8 ns | -42, 3.7 ns | -47, 5.4 ns |
| coupling coil d 120 um | -29, 2.2 ns | -34, 2.1 ns | -32, 1.9 ns | -39, 1.8 ns | -27, 2.7 ns | -31, 2.6 ns |
| R_E 120 Ohm | -80, held | -84, held | -84, no lock | -88, held | -76, held | -79, held |
| R_E 60 Ohm | -80, 9.4 ns | -84, 8.8 ns | -84, no lock | -87, no lock | -75, 15.2 ns | -79, 16.8 ns |
| C_E 0.66 pF | -72, held | -77, held | -76, 42.1 ns | -81, held | -67, held | -72, held |
| C_E 2.64 pF | -84, held | -87, held | -87, held | -90, held | -80, held | -83, held |
| mirror x1 | -77, held | -80, held | -81, held | -84, held | -72, held | -75, held |
| coupling coil d 200 um mirror x1 | -58, 5.1 ns | -63, 6.6 ns | -64, 4.2 ns | -69, 5.2 ns | -52, 8.5 ns | -56, 6.6 ns |
| coupling coil d 200 um C_E 0.66 pF | -42, 2.9 ns | -51, 4.1 ns | -46, 2.8 ns | -56, 3.3 ns | -39, 3.5 ns | -45, 4.3 ns |
| coupling coil d 200 um, w 8 um | -64, 7.2 ns | -68, 8.4 ns | -69, 6.0 ns | -74, 6.7 ns | -58, 14.0 ns | -62, 17.5 ns |
| coupling coil d 180 um, w 6 um | -58, 4.8 ns | -63, 5.9 ns | -64, 5.6 ns | -69, 4.8 ns | -52, 7.0 ns | -57, 8.3 ns |

Along the coupling coil the time to leave falls steadily with the angle, and at each corner the rate 1/t is a line in the angle (0.0099, 0.0113 and 0.0098 per ns and degree at typ, fast and slow) that reaches zero at -77.8, -84.3 and -67.3 degrees. Those zeros, rounded towards the stricter side, are the boundaries of the constraint (-78, -84.5 and -66.5 degrees), and `tests/test_mode_maps.py` refits them from the committed maps. The boundary moves with the corner because the angle leaves out the pair's own conversion phase, which we have not modelled.

The other levers do not follow the angle as the coil does:

- A lower R_E removes the mode without moving the angle (60 Ohm left the in-phase state at typ and slow), but under the split floor the cores then unlock at fast (CR-2). R_E is solved from the split, so the search cannot take it there.
- A smaller C_E raises the angle by about 10 degrees but held the in-phase state at typ and slow on pass 5's coil, so the angle overstates it. With the coil at 200 um it helped (2.9 to 4.3 ns against 5.6 to 11.4 ns).
- The x1 mirror raises the angle by 4 degrees and held the in-phase state too. With the coil at 200 um it shortened the escape at slow by about a third.

The margin covers these misfits on the maps: every run that held the in-phase state lies under the boundary plus 20 degrees, and every run above it left within 8 ns (`tests/test_mode_maps.py`). A margin of 15 degrees gave a design that left in 15 to 21 ns at slow, VCTRL 1.2 V, and it has a larger R_E, which the angle does not see, so the sizer now holds 20 degrees and `micqo size` checks its winner by a start map where the margin is least.

#### Lock range

The lock range was f0/(2Q) (0.257 + 0.368 Vt/(I R_E)) times a measured ratio of 1.95, fitted at two values of R_E on one coupling coil. `micqo map lock` fits the lock range of a variant as `micqo winner` does, from the iq deck at typ, VCTRL 0.6 V, with either tank detuned by 10 and 20 fF per node, on the merged view. `tests/cases/mode/lock_fits.json` is the record of seventeen networks on pass 5's design and on the first design of this pass (`tests/cases/mode/pass6.json`, 1.87 mA of tail current, R_E 278.5 Ohm, a 1.85 nH coupling coil). The lock range follows the anti-phase voltage that a core's own second-harmonic current sets up on its emitter node, |Z_anti \|\| Z_e|, and falls with R_E:

f_L = f0/(2Q) (180 Ohm / R_E)^0.82 (0.333 + 0.0217 |Z_anti \|\| Z_e| / 1 Ohm)

It reads every fit within 16 % (`tests/test_mode_maps.py`). The smaller coupling coil that the mode needs costs lock range: 201, 179, 159, 140 and 115 MHz at 230, 200, 180, 160 and 120 um on pass 5's design. Pass 5's own coil read 184 MHz, under the line, because its in-phase state is stable as well, so the fit leaves it out. The tail current matters little (pass 5's coil of 200 um at 2.0 against 3.0 mA read 165 against 179 MHz), and R_E much: the first design of this pass read 134 MHz with R_E at 180.5 Ohm against 99.9 MHz at its own 278.5 Ohm. The measured lock-range ratio is now 1.

#### Swing

Smaller coupling coils and the fixed MIM across the tank raised the swing per milliampere by about a third. The first design of this pass at 3 mA read 0.72 V at typ, VCTRL 0 V, 56 % over the equations, drew 3.35 mA and put 1.676 V on the varactor gates at fast, VCTRL 1.2 V, over their 1.6 V. So the sizer gained the varactor gate constraint, the measured amplitude ratio became one for each corner, the accuracy left once it is measured became 5 %, and the overshoot became the 6 % that the vce bench measures (4.7 %). The tail then falls to about 2.1 mA, and so does the start-up gain at slow, where the coil takes its largest metal resistance: no design kept a gain of 3 there with the varactor gates under their limit, because both follow the tank's resistance times the current. The start-up margin is now 2.2. The start-up row (20 ns) is missed. From power-up, the time constant of the tail mirror's gate filter (1 MOhm and 20 pF) sets start-up in tens of microseconds. From the row's own start with the bias settled, both tanks 1 mV off in the same sense, the pair first grows in phase, and at typ that takes longer than 20 ns. At slow it stays in phase. The row is a stretch row and gates nothing, so the circuit is not changed for it.

#### What was tried

Each row is one sizing, with its winner on the schematic benches at typ:

| change | coupling coil | mode margin at slow, 1.2 V; escape there | lock range, 0.6 V | amplitude, 0 V | core current | area | kept |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pass 5's design, grounded fixed MIM | 3.27 nH, w 12, d 276.5 | held in phase | 134.6 MHz | 0.566 V | 3.167 mA | 0.603 mm2 | no |
| fixed MIM across the tank, mode margin 15 degrees | 1.56 nH, w 9, d 170 | 15.2 degrees; 3 to 4 ns | 159.7 MHz | 0.720 V | 3.347 mA, over the row | 0.508 mm2 | no: 1.676 V on the varactor gates at fast |
| the varactor gate constraint, start-up margin 2.2, amplitude ratio at each corner | 2.08 nH, w 7, d 202 | 15.2 degrees; 15 to 21 ns | not fitted | not benched | not benched | 0.540 mm2 | no: slow to leave |
| mode margin 20 degrees | 1.92 nH, w 12, d 201 | 20.0 degrees; 9 to 11 ns | not fitted | 0.473 V | 1.951 mA | 0.536 mm2 | no: the measured ratios were stale |
| the ratios of that winner | 1.85 nH, w 10, d 193 | 20.0 degrees; 3 to 5 ns | 99.9 MHz | 0.507 V | 2.001 mA | 0.550 mm2 | no: the lock equation read 174.7 MHz |
| the lock range with its R_E term | 1.74 nH, w 4, d 170 | 20.1 degrees; 2 to 4 ns | 116.8 MHz | 0.507 V | 2.295 mA | 0.497 mm2 | yes, until pass 7 |

The escape is counted from the oscillation's growth to half its amplitude. Pass 6's design against its schematic benches at typ (`micqo winner`): f0 0.3 % low at both ends, tuning range 1.0 % low, smaller amplitude 1.4 and 2.6 % over the equations, core current 1.4 % over, and a lock range of 116.8 against 112.6 MHz (+3.8 %), with 5.56 MHz of mismatch at no detuning. `micqo map mode --corners typ,fast,slow --starts 5,-5,0` on it found quadrature from every start at every corner and VCTRL end, the in-phase state left 1 to 4 ns after the oscillation had grown (6.4 ns at the most from the kick, at slow, VCTRL 1.2 V, from the in-phase start).

The lock range of pass 6's design is 13 % under pass 5's, yet the Monte Carlo row moved the other way at VCTRL 0.9 V: signoff's 40 samples read 6.60 degrees at the worst (11 over the limit of 3) against pass 5's 10.34 (17 over), and 4.03 degrees at 0.6 V (4 over) against 3.59 (1 over) (the local signoff run of commit aba0063's working tree). Pass 7 takes the row up.

### Pass 7

Pass 6's design missed the locked Monte Carlo row at both points. The sizer's estimate was a probe from an early design scaled by the lock range, with no term for VCTRL, and it read 6.54 and 6.34 degrees at 0.6 and 0.9 V where signoff measured 4.03 and 6.60. We split the spread by device class, measured the lock range over VCTRL, built the estimate from the kit's mismatch figures, held it at every VCTRL of the range, and sized again.

#### Where the spread comes from

`micqo map spread` runs the iq deck at typ on mismatch samples drawn as signoff draws them, from seed 101 on so that no study tunes to the locked 40, and with `--devices` from one device class of the kit's corner sections alone. On pass 6's design, 20 samples each (`tests/cases/monte_carlo/spreads.json`); the error is signed, the I-to-Q phase less 90 degrees:

| devices | 0.6 V: mean, sigma, worst (degrees) | 0.9 V: mean, sigma, worst (degrees) |
| --- | --- | --- |
| npn13G2 (area, one draw per instance) | +1.37, 1.00, 2.98 | +0.86, 2.43, 5.60 |
| the same, each HBT as 5 instances of one stripe | +1.57, 0.54, 2.39 | +1.30, 1.31, 3.25 |
| cap_cmim | +1.31, 0.29, 1.75 | +0.73, 0.50, 1.47 |
| sg13_lv_nmos (varactors and mirror) | +1.34, 0.23, 1.78 | +0.77, 0.19, 1.15 |
| rppd and rhigh | +1.44, 0.21, 1.80 | +0.84, 0.15, 1.10 |
| every class | +1.01, 1.41, 3.13 | +0.16, 3.19, 6.63 |
| signoff's 40 (seeds 1 to 40) | +1.56, 1.13, 4.03 | +1.35, 2.66, 6.60 |

The class variances add up to the whole within the sampling error (1.09 and 2.49 against 1.13 and 2.66 degrees on signoff's samples). The core HBTs set nearly all of the spread. Their area draw moves their capacitance on the tank, 10 % per instance whatever the stripe count, and the split into one instance per stripe cut their part by 1.86 at both points, against the square root of 5 (2.24) for independent instances. The varactors' threshold does follow the tuning slope, but over 24 instances of 3.49 mV it moves a core by 0.28 MHz at 0.9 V (0.4 GHz/V times 3.49 mV over the square root of 24), a fifth of a degree.

#### Lock range over VCTRL

`micqo map lock --vctrl 0.3,0.6,0.8,0.9,1.0` on pass 6's design (`tests/cases/monte_carlo/lock_vctrl.json`):

| VCTRL (V) | 0.3 | 0.6 | 0.8 | 0.9 | 1.0 |
| --- | --- | --- | --- | --- | --- |
| detuning fit (MHz) | 97.7 | 116.8 | 93.6 | 75.1 | 88.3 |
| the coupled lock range of pass 6 (MHz) | 109.4 | 112.6 | 117.5 | 120.2 | 118.7 |
| pushing of the phase-noise equation (MHz/mA) | +0.7 | +10.9 | -13.6 | -20.4 | -4.3 |
| the lock range with the AM-to-FM factor (MHz) | 96.1 | 112.6 | 84.0 | 77.0 | 97.5 |

Where the tuning is steep the lock range falls by a third, which is why the error grows at 0.9 V: the varactors turn the injection's amplitude part into frequency, with the lock where the tank's frequency rises with its swing and against it where it falls. The lock range now carries that factor against its value at 0.6 V, where the coupled equation was fitted:

f_L = f_L,coupled (1 + 0.85 x) / (1 + 0.85 x_0.6),  x = pushing I_T / f_L,coupled

It reads the five fits within 11 % (`tests/test_monte_carlo.py`), and without the factor it reads 0.9 V 60 % high.

#### The Monte Carlo equation

One core's frequency sigma is the root sum of four parts, each from the kit's mismatch sections (`micqo/equations/mismatch.py`), with s = f / (2 C_node) the fall of f per farad on both tank nodes:

| part | form | pass 6 at 0.6 / 0.9 V (MHz) |
| --- | --- | --- |
| varactor threshold, the slope term | \|df/dVCTRL\| sigma_Vt / sqrt(2 N), sigma_Vt = 3.9 mV um / sqrt(W L), N instances per node | 0.25 / 0.27 |
| varactor gate size | (s/2) sigma_g C_instance sqrt(2 N), sigma_g from 4 nm of width and 2 nm of length | 0.53 / 0.27 |
| fixed MIM | 2 s sigma_mim C_cell sqrt(2), sigma_mim = 1 % um / sqrt(area) of each half | 0.85 / 0.98 |
| core HBTs | (s/2) 0.69 x 10 % x C_hbt / sqrt(k) sqrt(2), C_hbt the HBT's Cbe, Cbc and Ccs seen by the tank through the divider, k instances | 3.81 / 4.38 |

The error's sigma is sqrt(2) times the core's over 2 f_L, in degrees, and the worst of 40 is the nominal error plus 2.2 sigmas. The sizer evaluates it at every VCTRL of the rows at typ and holds the largest, under the row less 0.3 degree. The resistors (0.21 and 0.15 degrees) are left out.

Held against the runs (`tests/test_monte_carlo.py`): each part against its own class's spread within 7 % for the MIM and the MOS parts and within 30 % for the HBT part at 0.9 V; at 0.6 V the HBT part reads 1.37 against 1.00 degrees (+37 %, a listed miss on the safe side; 1.09 on seeds 1 to 20). The HBT factor 0.69 is one figure for the whole range, and the spread's shape over VCTRL is steeper than the model's (HBT part against the 20 samples: -27 % to +16 % from 0.3 to 1.0 V). The whole against signoff's 40: sigma 1.42 and 2.37 against 1.13 and 2.66 degrees, and, with the benches' nominal error, the worst of 40 4.46 and 5.98 against 4.03 and 6.60 degrees. The stated accuracy is 30 % on the sigma and 15 % on the worst of 40.

The row stays an estimate in the search: it ranks right after the required constraints and before the area, but no design of the ranges meets it. With the 1 fF of layout asymmetry in the nominal error, pass 6's design alone reads 3.3 degrees at 0.9 V, over the row less its margin, so a required constraint would leave the sizer without a design.

#### Levers by hand

At 0.9 V the row asks for a worst of 40 under 3 degrees. With the samples' nominal error of about 1.3 degrees, that is a sigma of (3 - 1.3)/2.2 = 0.77 degree against pass 6's 2.66, a factor of 3.4, more than the factor of 2 that the first review counted. Pass 6's slow corner leaves 12 % on the tuning range (224.0 against 200 MHz) and 5 % on the start-up gain (2.31 against 2.2).

| lever | what it gives at 0.9 V | what it costs |
| --- | --- | --- |
| each core HBT as one instance per stripe | the HBT part over sqrt(k): 1.86 measured at k = 5 | k instances to place and route symmetrically; about 4 % more capacitance per stripe, which the sizer's tables for the whole stripe count do not see |
| the lock range back where the tuning is steep | up to 1.5 (75 to 117 MHz): a flatter C-V there, from a varactor bank spread over several bias offsets | bias resistors and coupling capacitors on the tank; not built |
| a larger lock range everywhere | R_E is held at the split floor at fast and the coupling coil at the mode boundary at slow | a looser split or mode margin, which pass 6 showed unsafe |
| more varactor instances or a smaller varactor share | under 0.2 degree: the MOS class is small | tuning range at slow |
| a larger tank capacitance | the HBT part falls as 1 / C_node | R_diff and the start-up gain at slow, which has 5 % |

The HBT split is the one lever inside the sizer's reach, and it alone gives less than the 3.4 that 0.9 V needs. The spec now draws each core HBT as one instance per stripe (`circuit.hbt_instance_stripes = 1`), and the sizer weighs the rest.

#### Sizing again

Each row is one sizing, with its winner's Monte Carlo figures from signoff's 40 samples at typ (local signoff runs in the working trees of commits aba0063 and 6416f2f; the other figures from `micqo winner` at typ, and the tuning from signoff). The estimates are those of the final equation:

| change | HBTs | estimate at 0.9 V (deg) | worst of 40 at 0.6 / 0.9 V (deg) | lock range, 0.6 V | mode margin at slow, 1.2 V | tuning at slow | amplitude, 0 V | core current | area | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pass 6's design | Nx 5, one instance | 8.69 | 4.03 / 6.60 | 116.8 MHz | 20.1 deg | 224.0 MHz | 0.507 V | 2.295 mA | 0.497 mm2 | no |
| the equation with an AM-to-FM factor of 0.74, HBTs as one instance per stripe | Nx 5, five instances | 6.05 | not run | not fitted | 20.1 deg | not run | not run | not run | 0.497 mm2 | no: the factor misread the lock fit at 1.0 V by 13 % |
| the factor refitted to 0.85 | Nx 4, four instances | 4.20 | 2.19 / 2.63 | 129.5 MHz | 20.0 deg | 217.9 MHz | 0.515 V | 2.487 mA | 0.498 mm2 | yes |

The second sizing kept pass 6's coils and currents; the third, with the lock range at 0.9 V read 9 % higher, found a design with R_E at 221 Ohm (the split floor moved with the tail current, 2.32 mA) and a lock range 11 % above pass 6's, and its estimate ranks it ahead of pass 6's design because the estimated rows rank before the area. The row is met on the schematic at both points, 0 of 40 over the limit at each. The spread fell from 1.13 and 2.66 to 0.48 and 0.87 degrees, and the equation read it as 0.55 and 0.80 (+15 and -8 %) and the worst of 40, with the benches' nominal error, as 2.16 and 2.36 against 2.19 and 2.63 degrees (`tests/test_monte_carlo.py` holds both designs). The estimate the sizer holds stays over the row (4.20 degrees at 0.9 V) because it carries the 1 fF of layout asymmetry: that allowance alone is 1.4 of the 2.4 degrees of nominal error at 0.9 V. Whether the layout keeps the row is for the extraction to show.

The chosen design against its schematic benches at typ (`micqo winner`): f0 0.4 and 0.5 % low at the VCTRL ends, tuning range 2.1 % low, the smaller amplitude 1.1 and 2.2 % over the equations, core current 1.0 % over, and a lock range of 129.5 against 143.4 MHz (-9.7 %), with 4.43 MHz of mismatch at no detuning. The lock-mode row holds from all seven starts at every corner and VCTRL end (0.97 degrees at the worst), and the winner's start map at slow, VCTRL 1.2 V, left the in-phase state in 4.5 and 4.0 ns. The slow corner keeps 9 % on the tuning range (217.9 against 200 MHz) and 2 % on the start-up gain (2.24 against 2.2), and the phase noise estimate at slow, -104.9 dBc/Hz, now reads over the row; the pn bench is not built yet.

### Pass 8

The layout of pass 7 (doc/layout.md) measured what the sizer had taken as allowances (`micqo allowances` on the extracted qvco, in the working tree before commit fbdd7dc):

| allowance | stated | measured on pass 7's layout | holds |
| --- | --- | --- | --- |
| wiring per tank node | 15 fF | 54.8 fF (IP and QP), 53.1 fF (IN and QN) | no |
| tail wiring | 20 fF | 43.3 fF | no |
| I/Q tank asymmetry | 1 fF | under 0.01 fF | yes |
| tank coupling over the dipole estimate | 1.5 | 0.64 | yes |
| area | 497,790 um2 | bounding box 444,210 um2 (-10.8 %) | no |

Most of the tank wiring is 38 fF to ground. It explains the move of the extracted span at typ, VCTRL 1.2 V, from the schematic's 4.285 to 4.187 GHz: with the coil's 2.477 nH the tank holds 557 fF across it at 4.285 GHz, and 27.6 fF more across it gives 4.184 GHz. The area model counted the cores beside the coil row, while the layout puts them in the gaps.

Pass 8 was sized with 57 fF per tank node (the 3.2 fF across the tank counted on both nodes), 45 fF on the tail and the area of the coil row while the gap holds a core cell. It kept the gap at 150 um and chose a wider tank coil (w 9 um, 2.43 nH), a coupling coil of d 170 um (1.65 nH), five HBT instances per side, R_E of 240 Ohm, a 2.2 mA tail and 446.5 fF of fixed capacitance. Its layout measured 57.5 fF per tank node, 0.9 % over the allowance because of the fifth HBT, 43.5 fF on the tail, and a bounding box 0.1 % over the design's area.

#### Tuning range after extraction

The tuning range at slow is the row that the extraction misses. The sizer holds it with 10 % margin on the equations, which read the schematic within a few per cent, but the extracted netlist loses about 15 % at slow:

| design | equations at slow | schematic at slow | extracted at slow | extracted at typ |
| --- | --- | --- | --- | --- |
| pass 7 | 225.6 MHz | 217.9 MHz | 185.3 MHz | 218.7 MHz |
| pass 8 | 222.3 MHz | 225.9 MHz | 190.7 MHz | 225.6 MHz |

On pass 8 at slow the extraction moves the VCTRL 1.2 V end from 4.184 to 4.092 GHz, which the wiring alone predicts (4.091 GHz), and the VCTRL 0 V end from 3.958 to 3.902 GHz, about 17 fF per node less than the wiring predicts. So the extracted MOS varactors hold less capacitance at full inversion. We did not separate the causes; the kit's `pre_layout=0`, which Magic writes on every MOS, shortens the gate overlap and drops a fringe term of the RF card that the schematic's default `pre_layout=1` estimates, which would act that way. Joining the fingers that Magic splits back into the schematic's two-finger devices moved nothing (190.65 against 190.69 MHz).

A third sizing, in a scratch copy of this working tree, took the ratio of the extracted to the predicted range at slow (0.858) as a measured input on the tuning constraint. No design of the ranges met the specification in 500 trials: the start-up gain was missed by 486 of the 490 evaluated trials (by 3.1 % at the least), because the larger varactor that tunes 200 MHz after extraction loads the tank below the start-up margin at slow. The change was not kept. The row stays in `signoff/pending` with its best figure, 190.7 MHz on pass 8, and a layout with less wiring on the tank nodes (the 8 um buses and leads) is the next lever.

