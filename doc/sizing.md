# Sizing

`micqo size specs/qvco_c_band.toml --objective area` chooses every sized part of the QVCO from the specification's rows and corners (`signoff/qvco.limits.toml`), the kit tables in `models/kit_tables.json` and the coil model, and writes `designs/qvco.json`. It minimises the drawn area under the equations below, evaluated at every corner and at both VCTRL ends, and keeps the worst of each. Before it writes the design it runs a start map of the winner where the mode margin is least, and a start that keeps the in-phase state stops it. Six passes against the schematic benches set its measured inputs and four of its constraints (the end of this document). The point it writes has a 2.31 nH tank coil and a 1.74 nH coupling coil, leaves the in-phase state at every corner within a few nanoseconds, and predicts both quadrature rows and the phase noise at the slow corner as unmet.

## The chosen point

`micqo size specs/qvco_c_band.toml --objective area` took 500 trials (250 TPE and 250 of pattern search) and 155 s in this working tree, with other runs sharing the machine. It is the sixth pass against the schematic benches (see the end of this document). `micqo table` prints the tables below from the design file it wrote.

- The varactor gate binds the tail current at the fast corner, VCTRL 1.2 V (1.564 V against 1.57 V). The tank swing per milliampere rose by about a third once the fixed MIM sat across the tank and the coupling coil shrank, so the tail spends 2.13 mA, under the core current row, and the start-up gain at slow is 2.31 against its margin of 2.2.
- The mode constraint binds the coupling coil at the slow corner, VCTRL 1.2 V (20.1 degrees over the boundary against 20). It takes a 1.74 nH coupling coil (w 4 um, d 170 um), and the winner's start map there left the in-phase state in 5.9 and 4.8 ns from 5 and -5 degrees.
- The split binds R_E at the fast corner, VCTRL 1.2 V (255 Ohm).
- The drawn area comes to 0.497 mm2, inside the 0.5 mm2 stretch row.
- Both quadrature rows are predicted unmet (5.03 and 6.54 degrees), and the phase noise at the slow corner is estimated at -105.7 dBc/Hz against the row's -105 less the 1 dB margin. The iq bench measures 0.77 to 1.34 degrees at typ, and the quadrature estimate still reads the mismatch far too high.

| parameter | value | set by |
| --- | --- | --- |
| tank_coil w | 10.0 | search, least area |
| tank_coil s | 2.1 | the coil form |
| tank_coil d | 243.5 | search, least area |
| tank_coil nr_r | 2 | the coil form |
| couple_coil w | 4.0 | search, least area |
| couple_coil s | 2.1 | the coil form |
| couple_coil d | 170.0 | search, least area |
| couple_coil nr_r | 2 | the coil form |
| hbt | npn13G2 | the plan |
| hbt_nx | 5 | search |
| hbt_instances | 1 | the specification |
| c1_ff | 372.5 | search (divider ratio and sum) |
| c2_ff | 11.5 | search (divider ratio and sum) |
| vref_v | 1.17 | search |
| r_top_ohm | 624.0 | solved: the base reference at typ |
| r_b_ohm | 650 | solved: the largest R_B inside the squegging limit |
| r_e_ohm | 255.0 | solved: the least R_E that holds the split |
| c_e_pf | 1.0 | solved: the largest C_E that leaves the split to R_E |
| varactor | sg13_lv_nmos | DR-9: the emitter-base junction cannot tune |
| varactor_unit | w5_l0.25_ng2 | the only unit with Q of 10 at 4.17 GHz |
| varactor_w_um | 5.0 | the unit's drawn width |
| varactor_l_um | 0.25 | the unit's drawn length |
| varactor_ng | 2 | the unit's gate fingers |
| varactor_instances | 12 | solved: as many instances as allowed |
| varactor_m | 1 | solved: the fewest units that tune |
| c_fixed_ff | 495.4 | solved: centres the typical span on 4.17 GHz |
| tail_ma | 2.13 | solved: the core current limit less its margin |
| iref_ua | 266.25 | tail over the mirror ratio |
| mirror_ratio | 8 | the specification |
| bias_fingers | 1 | the specification |
| mirror_scale | w2l1 | search |
| mirror_filter | r1m_c20p | search |
| coil_gap_um | 150.0 | search |

| constraint | corner | VCTRL (V) | predicted | limit | unit | margin |
| --- | --- | --- | --- | --- | --- | --- |
| startup_gain | typ | 0 | 4.006 | at least 2.2 |  | +82.1% |
| startup_gain | fast | 0 | 5.656 | at least 2.2 |  | +157.1% |
| startup_gain | slow | 0 | 2.312 | at least 2.2 |  | +5.1% |
| tank_amplitude | typ | 0 | 0.4751 | at least 0.3 | V | +58.4% |
| tank_amplitude | fast | 0 | 0.5315 | at least 0.3 | V | +77.2% |
| tank_amplitude | slow | 0 | 0.3957 | at least 0.3 | V | +31.9% |
| vce_peak | typ | 1.2 | 0.9358 | at most 1.45 | V | +35.5% |
| vce_peak | fast | 1.2 | 0.9873 | at most 1.45 | V | +31.9% |
| vce_peak | slow | 1.2 | 0.8479 | at most 1.45 | V | +41.5% |
| varactor_gate | typ | 1.2 | 1.524 | at most 1.57 | V | +2.9% |
| varactor_gate | fast | 1.2 | 1.564 | at most 1.57 | V | +0.4% |
| varactor_gate | slow | 1.2 | 1.469 | at most 1.57 | V | +6.4% |
| saturation | typ | 1.2 | 0.2639 | at least 0.1439 | V | +83.4% |
| saturation | fast | 1.2 | 0.2409 | at least 0.1264 | V | +90.7% |
| saturation | slow | 1.2 | 0.2824 | at least 0.1685 | V | +67.6% |
| headroom | typ | 0 | 0.06704 | at least 0.05 | V | +34.1% |
| headroom | fast | 0 | 0.07374 | at least 0.07124 | V | +3.5% |
| headroom | slow | 0 | 0.05502 | at least 0.05 | V | +10.0% |
| peak_current | typ | 1.2 | 0.0001828 | at most 0.001267 | A | +85.6% |
| peak_current | fast | 1.2 | 0.0001822 | at most 0.001293 | A | +85.9% |
| peak_current | slow | 1.2 | 0.0001877 | at most 0.001119 | A | +83.2% |
| split | typ | 1.2 | 0.2331 | at least 0.1731 | V | +34.7% |
| split | fast | 1.2 | 0.2071 | at least 0.2068 | V | +0.1% |
| split | slow | 1.2 | 0.2686 | at least 0.1356 | V | +98.2% |
| squegging | typ |  | 0.2609 | at most 0.4042 | ns | +35.5% |
| squegging | fast |  | 0.209 | at most 0.4058 | ns | +48.5% |
| squegging | slow |  | 0.3227 | at most 0.3309 | ns | +2.5% |
| tuning_range | typ |  | 271 | at least 220 | MHz | +23.2% |
| tuning_range | fast |  | 321.3 | at least 220 | MHz | +46.0% |
| tuning_range | slow |  | 229.8 | at least 220 | MHz | +4.5% |
| span_low | typ |  | 3.998 | at most 4.17 | GHz | +4.1% |
| span_high | typ |  | 4.35 | at least 4.17 | GHz | +4.3% |
| core_current | typ |  | 2.263 | at most 3.168 | mA | +28.6% |
| coupling_mode | typ | 0 | 0.5518 | at least 0.5 |  | +10.4% |
| coupling_mode | fast | 0 | 0.5393 | at least 0.5 |  | +7.9% |
| coupling_mode | slow | 0 | 0.5599 | at least 0.5 |  | +12.0% |
| in_phase_mode | typ | 1.2 | 26.79 | at least 20 | deg | +34.0% |
| in_phase_mode | fast | 1.2 | 27.67 | at least 20 | deg | +38.4% |
| in_phase_mode | slow | 1.2 | 20.09 | at least 20 | deg | +0.4% |
| emitter_bypass | typ | 0 | 19.71 | at most 63.75 | Ohm | +69.1% |
| emitter_bypass | fast | 0 | 21.15 | at most 56.82 | Ohm | +62.8% |
| emitter_bypass | slow | 0 | 18.54 | at most 71.56 | Ohm | +74.1% |
| split_bandwidth | typ | 1.2 | 791.1 | at least 510 | Ohm | +55.1% |
| split_bandwidth | fast | 1.2 | 869.3 | at least 454.6 | Ohm | +91.2% |
| split_bandwidth | slow | 1.2 | 595.5 | at least 572.5 | Ohm | +4.0% |
| quadrature_error | typ | 0 | 5.033 | at most 2 | deg | -151.6% |
| phase_noise | typ | 0.6 | -109.8 | at most -106 | dBc/Hz | +3.6% |
| phase_noise | fast | 0.9 | -110.6 | at most -106 | dBc/Hz | +4.3% |
| phase_noise | slow | 0.6 | -105.7 | at most -106 | dBc/Hz | -0.3% |
| quadrature_error_mc | typ | 0.6 | 6.537 | at most 3 | deg | -117.9% |
| tank_coil_q | typ |  | 18.07 | at least 10 |  | +80.7% |
| tank_coil_q | fast |  | 21.75 | at least 10 |  | +117.5% |
| tank_coil_q | slow |  | 14.49 | at least 10 |  | +44.9% |
| couple_coil_q | typ |  | 13.14 | at least 8 |  | +64.2% |
| couple_coil_q | fast |  | 14.98 | at least 8 |  | +87.2% |
| couple_coil_q | slow |  | 11.13 | at least 8 |  | +39.2% |
| tank_coil_srf | typ |  | 19.6 | at least 12.5 | GHz | +56.8% |
| couple_coil_srf | typ |  | 29.72 | at least 16.7 | GHz | +78.0% |

| area | um2 |
| --- | --- |
| coil_row_um2 | 442300 |
| core_um2 | 54277 |
| total_um2 | 496570 |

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
| quadrature | e = asin(df/f_L)/2, df from 1 fF of I/Q asymmetry, 2.0 f0 k of the tanks' coupling and 6.3 MHz of the schematic's own, f_L = f0/(2Q) (180 Ohm/R_E)^0.82 (0.333 + 0.0217 \|Z_anti \|\| Z_e\|) | the row, 2 degrees at typ |
| Monte Carlo | e + (82 MHz / f_L) sqrt(4.31^2/N + 1.68^2 4/Nx + 1.06^2) degrees, N varactor instances, at typ and VCTRL 0.6 V only | the row, 3 degrees |
| phase noise | Leeson with F = 3 plus (K i_n)^2/(2 df^2), K = -(f/2C) dC_var/dA A/I, i_n the mirror's 1 MHz noise at its operating point | the row less 1 dB |
| coil rows | tank Q at 4.17 GHz, coupling Q at 8.34 GHz, self-resonances | the own rows of `signoff/qvco.toml` |

Z_in and Z_anti are the in-phase and anti-phase impedances from one emitter node: R_E with C_E in series with the coupling coil's end impedance for equal or opposite currents into both ends, the coil model's own, with the tail mirror's drain admittance for the design's gate filter (from the kit tables) and 20 fF of wiring on the centre tap. Z_in is taken at twice the in-phase state's frequency, 3.4 % above the quadrature one, and Z_anti at twice the quadrature frequency. Z_e = Vt/(I/2) + re + rb/beta is the pair's own emitter load. `tests/test_mode_equation.py` holds both impedances to an AC run of the same network with kit devices (`micqo/bench/emitter.py`) within 10 %, and on the chosen design at typ, VCTRL 0 V they agree within 3 % as complex figures, with a mode angle of -45.4 against -45.9 degrees.

The split threshold reproduces the plan's review (about 36, 80 and 120 mV at slow, typ and fast for the probe's amplitudes) within 15 %. The varactor equation takes cje, pe, me and cbeo from the kit and rejects the emitter-base junction (ratio 1.095 at every corner against the 1.101 that 200 MHz needs), so the MOS varactor is chosen (DR-9).

The Monte Carlo estimate is scaled from a probe at typ, VCTRL 0.6 V, and has no tuning-slope term, so the sizer holds it at 0.6 V only. The locked row also holds at 0.9 V, and signoff judges it there. On the chosen design the estimate reads 6.54 degrees at 0.6 V and 6.34 at 0.9 V against the 4.03 and 6.60 degrees that signoff's 40 samples measure (the local signoff run of the pass-6 design, in the working tree of its commit); most of the estimate is the nominal quadrature estimate of 4.9 degrees, which the iq bench reads as 0.8 to 1.3. On pass 5's design, holding the estimate at 0.9 V as well sent the search on another path that found no design in 500 trials.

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

The objective is the coil row (tank I, coupling coil, tank Q, with the gap between cells) plus a core estimate, 30,000 um2 and the MIMs, varactors and mirror over a fill of 0.7. `tests/test_size.py` holds the coil cell area to the drawn cells' bounding box within 2 %.

## Allowances

| allowance | value | held later against |
| --- | --- | --- |
| wiring per tank node | 15 fF | the extraction's wiring capacitance |
| I/Q tank asymmetry | 1 fF | the extracted I and Q tank capacitance |
| tank-to-tank coupling | 1.5 times the dipole estimate | the filament sum of the two tank coils at the design's spacing, which `tests/test_size.py` holds under it (0.0029 against 0.0036), and later the drawn qvco layout |
| core area | 30,000 um2 plus devices over 0.7 | the layout's bounding box |
| lock range | f0/(2Q) (180 Ohm/R_E)^0.82 (0.333 + 0.0217 \|Z_anti \|\| Z_e\|), fitted to detuning runs of seventeen coupling networks (pass 6) | `micqo winner`'s detuning fit: 116.8 against 112.6 MHz on the chosen design |
| mode boundary | -78, -84.5 and -66.5 degrees at typ, fast and slow, from the start maps of pass 6 | the winner's start map in `micqo size` |
| in-phase frequency | 3.4 % over the quadrature one | the start maps of pass 5's design |
| noise factor | 3 | the pn bench |
| Monte Carlo | 4.31, 1.68 and 1.06 degrees at 82 MHz from the probe | the 40-sample Monte Carlo |
| amplitude accuracy | 15 %, and 5 % once the amplitude bench has measured each corner | the amplitude bench: 1.4 and 2.6 % on the chosen design at typ |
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

Split margins of 0.5, 0.6 and 0.8 left the search without a design (the start-up gain at slow, 3.4 % short at best), and 0.35 gave a 0.454 mm2 design with a 144 um coupling coil that locked at 180 degrees at fast VCTRL 1.0 V although its in-phase block was 1.27: the block is fitted on coupling coils near 275 um and does not carry to one half that size. A split margin of 0.4 gives the chosen design below.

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

Smaller coupling coils and the fixed MIM across the tank raised the swing per milliampere by about a third. The first design of this pass at 3 mA read 0.72 V at typ, VCTRL 0 V, 56 % over the equations, drew 3.35 mA and put 1.676 V on the varactor gates at fast, VCTRL 1.2 V, over their 1.6 V. So the sizer gained the varactor gate constraint, the measured amplitude ratio became one for each corner, the accuracy left once it is measured became 5 %, and the overshoot became the 6 % that the vce bench measures (4.7 %). The tail then falls to about 2.1 mA, and so does the start-up gain at slow, where the coil takes its largest metal resistance: no design kept a gain of 3 there with the varactor gates under their limit, because both follow the tank's resistance times the current. The start-up margin is now 2.2. The start-up row (20 ns) is not benched yet; the map runs grow the oscillation in about 2 ns at every corner.

#### What was tried

Each row is one sizing, with its winner on the schematic benches at typ:

| change | coupling coil | mode margin at slow, 1.2 V; escape there | lock range, 0.6 V | amplitude, 0 V | core current | area | kept |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pass 5's design, grounded fixed MIM | 3.27 nH, w 12, d 276.5 | held in phase | 134.6 MHz | 0.566 V | 3.167 mA | 0.603 mm2 | no |
| fixed MIM across the tank, mode margin 15 degrees | 1.56 nH, w 9, d 170 | 15.2 degrees; 3 to 4 ns | 159.7 MHz | 0.720 V | 3.347 mA, over the row | 0.508 mm2 | no: 1.676 V on the varactor gates at fast |
| the varactor gate constraint, start-up margin 2.2, amplitude ratio at each corner | 2.08 nH, w 7, d 202 | 15.2 degrees; 15 to 21 ns | not fitted | not benched | not benched | 0.540 mm2 | no: slow to leave |
| mode margin 20 degrees | 1.92 nH, w 12, d 201 | 20.0 degrees; 9 to 11 ns | not fitted | 0.473 V | 1.951 mA | 0.536 mm2 | no: the measured ratios were stale |
| the ratios of that winner | 1.85 nH, w 10, d 193 | 20.0 degrees; 3 to 5 ns | 99.9 MHz | 0.507 V | 2.001 mA | 0.550 mm2 | no: the lock equation read 174.7 MHz |
| the lock range with its R_E term | 1.74 nH, w 4, d 170 | 20.1 degrees; 2 to 4 ns | 116.8 MHz | 0.507 V | 2.295 mA | 0.497 mm2 | yes |

The escape is counted from the oscillation's growth to half its amplitude. The chosen design against its schematic benches at typ (`micqo winner`): f0 0.3 % low at both ends, tuning range 1.0 % low, smaller amplitude 1.4 and 2.6 % over the equations, core current 1.4 % over, and a lock range of 116.8 against 112.6 MHz (+3.8 %), with 5.56 MHz of mismatch at no detuning. `micqo map mode --corners typ,fast,slow --starts 5,-5,0` on it found quadrature from every start at every corner and VCTRL end, the in-phase state left 1 to 4 ns after the oscillation had grown (6.4 ns at the most from the kick, at slow, VCTRL 1.2 V, from the in-phase start).

The lock range of the chosen design is 13 % under pass 5's, yet the Monte Carlo row moved the other way at VCTRL 0.9 V: signoff's 40 samples read 6.60 degrees at the worst (11 over the limit of 3) against pass 5's 10.34 (17 over), and 4.03 degrees at 0.6 V (4 over) against 3.59 (1 over). The row stays unmet at both points; its equation over VCTRL and its levers are the next pass (QR-4).
