# Sizing

`micqo size specs/qvco_c_band.toml --objective area` chooses every sized part of the QVCO from the specification's rows and corners (`signoff/qvco.limits.toml`), the kit tables in `models/kit_tables.json` and the coil model, and writes `designs/qvco.json`. It minimises the drawn area under the equations below, evaluated at every corner and at both VCTRL ends, and keeps the worst of each. The point it writes predicts 0.30 V of smaller tank amplitude at the slow corner on 3.16 mA, but only with a 3.9 nH tank coil, and it predicts the Monte Carlo quadrature row and the slow-corner phase noise as unmet.

## Kit tables

`micqo characterise` runs ngspice decks (`micqo/characterise`) with the kit's corner libraries at the three corners and writes `models/kit_tables.json`, which says it is generated. signoff's rebuilt check compares it with a fresh run.

| table | contents | checked against |
| --- | --- | --- |
| npn13G2 | Vbe, gm (Re y21 at 1 GHz), beta, Cbe, Cbc, Ccs and fT at 12 currents per stripe, Nx 1 to 10, Vce 1 V; the current at the fT peak | Vbe slope against Vt ln 10, gm against Ic/(n Vt), fT against gm/(2 pi (Cbe + Cbc)), Cbc and Ccs from the junction parameters |
| npn_resistance | re and rbx + rbi per Nx, from the model card and the corner's scale | the model card's expressions |
| npn_knee | Vce where the collector current at a held Vbe falls by a tenth, Nx 4 | the Vbe sweep it starts from |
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
| headroom | V_T = V_B - Vbe(I/2) + Vt <ln cosh(x cos t)> - I (R_E + R_coil) | mirror vdsat plus 0.05 V |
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

The search uses Optuna's TPE sampler, seed 7, with 250 trials, then a pattern search of 350 trials that starts from the best trial and enqueues each probe as a trial of the same study. The first trial is the transient probe's 1.89 nH point. The study is an SQLite file in `build/size/` by default, deleted at the start so that the seed fixes the result. `--storage URL` takes an RDB URL, for example `postgresql://user@host/micqo`, so that workers on several machines share one study, and it then loads the study instead of starting afresh. This is not run here. Trials rank by the required constraints' violation, then by the estimated rows', then by area.

The objective is the coil row (tank I, coupling coil, tank Q, with the gap between cells) plus a core estimate, 30,000 um2 and the MIMs, varactors and mirror over a fill of 0.7. `tests/test_size.py` holds the coil cell area to the drawn cells' bounding box within 2 %.

## Allowances

| allowance | value | held later against |
| --- | --- | --- |
| wiring per tank node | 15 fF | the extraction's wiring capacitance |
| I/Q tank asymmetry | 1 fF | the extracted I and Q tank capacitance |
| tank-to-tank coupling | 1.5 times the dipole estimate | the filament sum of the placed coils |
| core area | 30,000 um2 plus devices over 0.7 | the layout's bounding box |
| lock range | f0/(2Q) (0.257 + 0.368 Vt/(I R_E)), fitted to the probe at R_E 13.5 and 50 Ohm | the lock range measured by detuning one tank |
| noise factor | 3 | the pn bench |
| Monte Carlo | 4.31, 1.68 and 1.06 degrees at 82 MHz from the probe | the 40-sample Monte Carlo |
| amplitude accuracy | 15 % | the amplitude bench |
| start-up overshoot | 10 % | the vce bench |

## Against the probe

The equations on the transient probe's 1.89 nH point (Nx 4, C1 108 fF, C2 74 fF, R_B 2 kOhm, R_E 50 Ohm, C_E 2 pF, 7 varactor instances of 3 units) give at VCTRL 0:

| corner | probe (V) | equations (V) |
| --- | --- | --- |
| typ | 0.525 | 0.576 |
| fast | 0.663 | 0.696 |
| slow | 0.383 | 0.355 |

They lie within the stated 15 % (`tests/test_size.py`). The probe used the coil model before the coil-checks rework and its own varactor unit, so the comparison is approximate.
