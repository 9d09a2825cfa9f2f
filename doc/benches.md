# QVCO schematic and benches

## The schematic

`micqo netlist qvco` draws every device of the sized design (`micqo/schematic.py`) and the Hdl21 generators (`hdl/qvco.py`) write `netlists/vco_core.spice` and `netlists/qvco.spice` from those sizes alone. Both are generated and committed, and signoff's rebuilt check compares them with a fresh build.

### Ports of qvco

| port | direction | function |
| --- | --- | --- |
| VDD | supply | 1.2 V, tank centre taps, base reference |
| GND | ground | substrate, tail and bias return |
| IREF | input | reference current, sunk into the mirror's reference unit |
| VCTRL | input | tuning voltage, 0 to 1.2 V, on the varactors' sources and drains |
| IP, IN | output | I tank nodes |
| QP, QN | output | Q tank nodes |

### Ports of vco_core

| port | function |
| --- | --- |
| P, N | tank nodes: collectors, varactor gates, the fixed MIM pair |
| VCTRL | varactor sources and drains |
| VREF | base reference, through R_B to each base |
| COUPLE | coupling coil end, through R_E bypassed by C_E from the common emitters |
| GND | HBT substrate, C2, varactor bulk |

### Devices

| part | kit device | drawn as |
| --- | --- | --- |
| core HBT | npn13G2 | `hbt_instances` instances of `hbt_nx / hbt_instances` stripes each (four instances of one stripe in this design, so that the kit's area draw per instance averages over four; doc/sizing.md, pass 7), bn at GND |
| C1, C2 | cap_cmim | one square cell each, C1 from each collector to the opposite base, C2 from each base to GND |
| R_B | rppd, 2 um wide | from VREF to each base |
| R_E, C_E | rppd, 4 um wide; cap_cmim | from the common emitters to the coupling coil's end |
| varactor | sg13_lv_nmos, rfmode 1 | `varactor_instances` instances of the unit on each tank node, gate on the node, source and drain at VCTRL, bulk at GND |
| fixed MIM | cap_cmim | two cells of half the design's differential value across each tank, anti-parallel, so that each node carries one top and one bottom plate |
| tail mirror | sg13_lv_nmos | one reference unit at IREF, `mirror_ratio` output units at the coupling coil's centre tap, the gate filter (rhigh and cmim) where the design has one |
| base reference | rhigh, 6 um wide; sg13_lv_nmos | from VDD to VREF, and `bias_fingers` fingers of a mirror unit sinking a scaled copy of IREF |
| decoupling | cap_cmim | 2 pF on VREF and 4 pF on VDD, two cells each |
| coils | our tank_coil and couple_coil cells | XTANK_I, XTANK_Q and XCOUPLE at the qvco level, never inside vco_core |

Resistor lengths and MIM sides come from the kit tables' sheet, head and width figures at typ; a test simulates the drawn R_E and holds it to the design within 2 %.

## Benches

Every QVCO deck includes `benches/qvco_drive.inc`: the DUT as XDUT, the supply, the bench's own reference current into IREF from a separate 1.2 V source, VCTRL, 30 fF on each tank node, and two start-up kicks of 4 fC (a 200 uA, 20 ps pulse across each tank, the Q kick a chosen share of a period after the I kick). Through it the deck includes `models/qvco_bench.spice`, written by `micqo netlist`: the reference current, the stripes of one core HBT instance, and the K lines between the three placed coils. Each deck saves only the vectors it reads and writes them with `wrdata`, and `micqo.bench.figures` measures them after each run (signoff's `post`). Transient lengths are cycle counts of the nominal 4.17 GHz, set from the settling study below: 207 cycles for iq, 93 for tune and amplitude, 113 for vce from the supply step, each read over its last 40 whole periods, and 710 for the sweep. The largest step is 5 ps, and ngspice solves with KLU.

| bench | runs | figures |
| --- | --- | --- |
| tune | VCTRL 0 and 1.2 V in one deck, from the operating point | f_low_ghz, f_high_ghz, range_mhz, icore_ma (supply current averaged over the settled periods, plus the bench's IREF; the larger of the two ends) |
| amplitude | one VCTRL, from the operating point | vdiff_pk, the smaller of the I and Q mean per-cycle differential peaks |
| vce | one VCTRL, from a 100 ps supply step with the operating point at 0 V | peak_v over the whole run, and the stress figures of the own rows |
| iq | one VCTRL and one start phase, from the operating point | error_deg, sense (+1: Q lags I), f_ghz |
| sweep | VCTRL held at 0 V for 110 cycles, then ramped to 1.2 V over 600 | error_deg, the largest over every 8 cycles of the ramp |

A tank whose mean peak over the settled periods is under 50 mV has not started; one whose per-cycle peaks spread by more than 5 % of their mean has not settled (it decays or squegs, DR-1). Either prints amplitude 0 and quadrature error 90 degrees, and frequency 0 at that end of the tune bench. A lock whose per-cycle phase swings by more than 5 degrees over the settled periods counts as lost, error 90. A waveform file that is missing or garbled fails the run.

### Own rows

| row | figure | limit | reason |
| --- | --- | --- | --- |
| lock_over_range | sweep.error_deg | 10 deg, every corner | A probe saw the cores run 86 MHz apart at the fast corner with VCTRL 0.95 and 1.0 V while both ends locked (the unstable tail split of SR-2), so the ends alone do not show the lock. One slow ramp covers the whole range in one run. |
| lock_mode | iq.error_deg | 10 deg, every corner, VCTRL 0 and 1.2 V, seven starts | The two stable modes are Q leading and Q lagging; a lock near 0 or 180 degrees (DR-2, QR-1) must not be reachable. The Q kick falls 45, 135, 225 or 315 degrees after the I kick, 5 degrees after or before it, or with it (0, an in-phase start with the Q kick 10 % smaller so that the symmetry is not exact). From both kicks together the only offset is the schematic's own asymmetry, so an unstable in-phase state that is slow to leave would pass that start alone (QR-5); the starts at 5 and -5 degrees show it. |
| varactor_gate_voltage | vce.vgs_varactor_v | 1.6 V | signoff does not check voltages across devices. The kit's sg13_lv_nmos model card states VGS_MAX, VGD_MAX and VGB_MAX of 1.6 V; the gate swings about VDD on the tank node. |
| reverse_emitter_base | vce.veb_reverse_v | 1.6 V | The off transistor's base swings under its emitter; the kit's npn13G2 model card states vbe_max 1.6 V. |
| collector_current | vce.ic_stripe_ma | 3 mA per stripe | The kit model's stated range (the micqo architecture, Benches); the core HBTs run far below their fT peak, so this row guards the emitter fault and start-up. |

The stress rows read the vce run from the supply step, start-up included.

## Transient cost

The rfmode 1 varactors dominate each transient: their non-quasi-static card holds about 1,800 of the deck's 2,071 equations. We cut the cost with the solver, the step and the length of each deck, and left the circuit alone.

### Solver and save list

signoff's `[spice] options` select KLU, and `micqo bench` writes the same options into its decks, so both solve alike. Each deck saves only the vectors it reads. A deck whose save list lacks a vector fails its run with ngspice's message naming it.

On the amplitude deck at typ, VCTRL 0 V, the printed figures with and without KLU and the save list are the same to the last digit (`tests/test_bench_schematic.py`). At the other corners and VCTRL ends, in a run of the amplitude deck with and without `.option klu` in the working tree that became commit bea5f5a, KLU moved the amplitude by at most 0.011 % (typ, 1.2 V) and the quadrature error by at most 0.004 degrees. Those differences lie far inside the time-step tolerances below.

With KLU the operating point at the slow corner meets a singular matrix at one varactor's or one base's node, and ngspice's dynamic gmin stepping then finds the same point. Our runner accepts that recovery when the log reports every stepping as completed, and signoff does not count it as an error either.

### Time step

`micqo study step` runs the iq deck at typ, fast and slow and both VCTRL ends at each candidate step and at half of it, and keeps the largest step whose figures agree with those at half of it within 0.1 % in frequency, 1 % in amplitude and 0.1 degree of quadrature error, with every smaller candidate passing too. The run in the working tree that became commit bea5f5a (iq deck of 207 cycles):

| corner | VCTRL (V) | 4 ps: f, amplitude, error | 5 ps | 6 ps |
| --- | --- | --- | --- | --- |
| typ | 0 | -0.054 %, -0.09 %, +0.010 | -0.083 %, -0.15 %, +0.017 | -0.117 %, -0.22 %, +0.026 |
| typ | 1.2 | -0.057 %, -0.10 %, +0.014 | -0.077 %, -0.16 %, +0.017 | -0.064 %, -0.13 %, +0.015 |
| fast | 0 | -0.053 %, -0.13 %, +0.015 | -0.081 %, -0.22 %, +0.023 | -0.113 %, -0.33 %, +0.034 |
| fast | 1.2 | -0.054 %, -0.18 %, +0.016 | -0.074 %, -0.21 %, +0.025 | -0.068 %, -0.18 %, +0.020 |
| slow | 0 | -0.053 %, -0.07 %, +0.006 | -0.082 %, -0.10 %, +0.010 | -0.118 %, -0.16 %, +0.014 |
| slow | 1.2 | -0.058 %, -0.07 %, +0.009 | -0.089 %, -0.11 %, +0.015 | -0.093 %, -0.11 %, +0.016 |

The frequency binds. 6 ps misses at typ, fast and slow with VCTRL 0 V, so the decks take 5 ps, whose worst case is -0.089 % at slow, VCTRL 1.2 V. The frequency error falls with the square of the step, so at 5 ps the figures sit about 0.11 % under the converged frequency. The time-step test runs the iq deck at typ, VCTRL 0 V, at 5 and 2.5 ps and holds the same tolerances.

On the design of pass 6 (doc/sizing.md) `micqo study step --steps 4,5` finds that no step of 4 ps or more holds the frequency tolerance: against half of it, 5 ps reads -0.100 to -0.122 % and 4 ps -0.064 to -0.104 %, the worst at fast, VCTRL 1.2 V, while the amplitude stays within 0.37 % and the error within 0.065 degree. The decks keep 5 ps. At 3 ps every transient would cost about 1.7 times as much, which the CI budget does not hold. The frequency then reads up to 0.12 % (5.5 MHz) low, against margins of 3.4 % on the span rows and 12 % on the tuning range. On the design of pass 7 the same run reads -0.100 to -0.128 % at 5 ps and -0.064 to -0.107 % at 4 ps, again worst at fast, VCTRL 1.2 V, with the amplitude within 0.33 % and the error within 0.04 degree (in the working tree of commit 6416f2f): up to 0.13 % (5.7 MHz) low, against margins of 2.7 % on the span rows and 8.9 % on the tuning range. The time-step test's frequency case stays in as a listed miss, and the span rows in `signoff/pending` name it (the locked pending list has no row of the project's own for it).

### Deck lengths

`micqo study settle --samples 23,19` runs 250-cycle transients at typ, fast and slow and both VCTRL ends: the iq deck from the bench's own start (90 degrees), from the in-phase start and from the four starts of the lock-mode row, the vce deck from its supply step, and the iq deck with the Monte Carlo samples 23 and 19 at typ, VCTRL 0.6 and 0.9 V (the two largest errors of the locked 40 samples at both points). Our runner draws a sample as signoff does, from the kit's mismatch sections with `.option seed`, and sample 23 gave signoff's errors to the printed digits at both points (3.59736 and 10.3848 degrees at 100 cycles, in the working tree that became commit bea5f5a). For each run it reads the figures over a window of whole cycles ending at every cycle, and takes a figure as settled once every later window stays within a tenth of its tolerance (0.01 % in frequency, 0.1 % in amplitude, 0.01 degree of error) of the last window. A window of 40 cycles settles earliest: 10 and 20 cycles average too little of a slow ringing of the phase at the fast corner (largest settling 246 and 242 cycles), and 60 and 80 cycles reach 162 and 178.

Settling in cycles of 4.17 GHz, 40-cycle window, run in the working tree that became commit bea5f5a:

| case | frequency | amplitude | error |
| --- | --- | --- | --- |
| iq from 90 degrees, worst of six corner and VCTRL cases | 61 (fast, 1.2 V) | 74 (fast, 1.2 V) | 138 (fast, 1.2 V) |
| iq from the lock-mode row's starts, worst | 102 (slow, 0 V, 225) | 134 (fast, 1.2 V, 135) | 165 (fast, 1.2 V, 45) |
| iq, Monte Carlo sample 23 at 0.6 and 0.9 V | 59, 69 | 63, 89 | 90, 121 |
| iq, Monte Carlo sample 19 at 0.6 and 0.9 V | 58, 66 | 62, 86 | 88, 102 |
| vce from the supply step, worst | 77 (fast, 1.2 V) | 90 (fast, 1.2 V) | 153 (fast, 1.2 V) |

The slow part is the phase at the fast corner with VCTRL 1.2 V, which rings at about 20 cycles a period and decays over about 100 cycles; both the quadrature and the in-phase states settle within the run. Each deck takes the longest settling of the figures it prints, over the cases it runs, plus 25 %:

| deck | figures it prints | longest settling (cycles) | length (cycles) |
| --- | --- | --- | --- |
| iq | error, sense, frequency | 165 | 207 |
| tune | frequency, core current (settles with the amplitude) | 74 | 93 |
| amplitude | amplitude | 74 | 93 |
| vce | peak over the whole run, from the supply step | 90 (amplitude) | 113 |
| sweep, before the ramp | error | 88 (fast, VCTRL 0 V, 90 degrees) | 110 |

The sweep then ramps over 600 cycles as before. The ramp's rate is not part of the study. The iq deck is twice as long as before, because the 100 cycles that it ran did not settle the phase to 0.01 degree in 21 of its 40 cases.

#### The design of pass 6

`micqo study settle --starts 90,45,135,225,315` and `--starts 0,5,-5` on the design of pass 6 (doc/sizing.md) settle every figure of every case within 103 cycles except the quadrature error at fast, VCTRL 1.2 V, which the rule reads as settled only at 206 to 247 cycles. There the phase does not ring down as before: it wanders by about 0.04 degrees peak to peak for the whole 250 cycles, so a window of 40 cycles leaves the band of 0.01 degree now and then at any length. Over the 40 cycles ending at 167, 207 and 250 cycles the error reads 1.299, 1.307 and 1.289 degrees from the bench's 90-degree start, and 1.300, 1.324 and 1.300 degrees from the in-phase start, so the iq deck's 207 cycles read it within 0.024 degree of the longest run, a quarter of the tolerance. We keep 207 cycles and do not lengthen the deck for a wander that a longer run does not settle either. The in-phase state is left 6.4 ns at the most after the kicks (27 cycles) and the phase is within 10 degrees of quadrature by 11 ns (46 cycles) at every corner (`micqo map mode`, doc/sizing.md), so the lock-mode row's near-in-phase starts need no longer deck.

#### The design of pass 7

The same study on the design of pass 7 (`micqo study settle --starts 90,0,5,-5 --samples 36,3 --sample-vctrl 0.6,0.9`, in the working tree of commit 6416f2f, samples 36 and 3 being the largest errors of signoff's 40) settles every figure of every case within 96 cycles, the Monte Carlo samples within 65, except the quadrature error at fast, VCTRL 1.2 V, read as settled at 95 to 220 cycles by the same wander. Over the 40 cycles ending at 167, 207 and 250 cycles the error there reads 0.954, 0.944 and 0.961 degrees from the bench's 90-degree start, and within 0.010 degree of its 250-cycle figure from the 0, 5 and -5-degree starts, so the iq deck's 207 cycles stand.

### Study view

`micqo netlist --corners` also writes `build/netlist/merged/`, a vco_core with each varactor bank as one sg13_lv_nmos instance with m = 11, and a corner deck for each corner that includes it. It is exact only without mismatch, because the kit draws a device's w and l mismatch once, unscaled by m, so the runner refuses a mismatch sample on it and signoff never reads it. At typ, VCTRL 0 V, its amplitude deck prints the drawn netlist's figures to the last digit (`tests/test_bench_schematic.py`). `micqo winner` fits the lock range on it, and the start maps and the trnoise study will run on it too.

## Figures

### After extraction

signoff now runs every QVCO deck on our extracted qvco (doc/layout.md), with the same K lines as on the schematic. The vce deck reads the core HBTs' collector currents by device, and the extraction names those devices as the schematic does (`XCORE_I.XQP0`), so the same probes reach them. signoff's run on pass 8's design, in the working tree of commit 5f10c06:

| corner | f at VCTRL 0 / 1.2 V (GHz) | range (MHz) | core current (mA) | smaller amplitude, VCTRL 0 / 1.2 V (V) | Vce peak (V) | varactor VGS (V) | Ic per stripe (mA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ | 4.0297 / 4.2552 | 225.6 | 2.346 | 0.531 / 0.586 | 1.199 | 1.494 | 0.567 |
| fast | 4.1736 / 4.4357 | 262.1 | 2.386 | 0.611 / 0.678 | 1.213 | 1.547 | 0.649 |
| slow | 3.9018 / 4.0925 | 190.7 | 2.363 | 0.436 / 0.479 | 1.174 | 1.438 | 0.472 |

The tuning range misses at slow (limit 200 MHz), and the span holds 4.17 GHz at typ. The quadrature error at typ reads 0.50 to 0.63 degree over the seven VCTRL points, and the largest error on the slow ramp 0.58 to 0.64 degree at the three corners. The Monte Carlo row misses by one sample at 0.9 V (3.03 degrees, sample 19, the next 2.60; 2.00 at 0.6 V). The lock-mode row misses at slow. There the extracted pair stays in phase from the in-phase start and from starts 5 degrees either side of it at both VCTRL ends, and a start 10 degrees off in phase also stays in phase. The in-phase state holds in the middle of the tuning range too. Every other start of the row, that is each start in steps of 45 degrees, locks in quadrature within 0.77 degree at every corner.

These quadrature and lock-mode figures hold without the inductance of the coupling coil's leads, which the extraction leaves out. The lock mode depends on it (doc/layout.md, Extraction).

### Pass 7's schematic

`micqo bench qvco --short` on the design of pass 7 (doc/sizing.md), schematic with the K lines, on the decks of commit 6416f2f (5 ps, KLU, the lengths above), and signoff's run of the same decks in its working tree, which printed the same figures to the digits it reports.

| corner | f at VCTRL 0 / 1.2 V (GHz) | range (MHz) | core current (mA) | smaller amplitude, VCTRL 0 / 1.2 V (V) | Vce peak (V) | varactor VGS (V) | Ic per stripe (mA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ | 4.0245 / 4.2848 | 260.3 | 2.487 | 0.515 / 0.585 | 1.200 | 1.501 | 0.746 |
| fast | 4.1723 / 4.4820 | 309.6 | 2.546 | 0.589 / 0.676 | 1.222 | 1.559 | 0.854 |
| slow | 3.8936 / 4.1114 | 217.9 | 2.491 | 0.422 / 0.476 | 1.174 | 1.442 | 0.621 |

The core current row binds at typ only. The varactor gate, at 1.559 V at fast, VCTRL 1.2 V, is the nearest own row to its limit of 1.6 V, as the sizer's varactor gate constraint set it. The reverse emitter-base voltage stays under 4 nV at every corner: in this core the off HBT's base never falls under its emitter. The current per stripe is that of one one-stripe instance of the four that make each core HBT.

| corner | quadrature error at VCTRL 0, 0.3, 0.6, 0.8, 0.9, 1.0, 1.2 V (degrees) |
| --- | --- |
| typ | 0.77, 0.79, 0.95, 0.72, 0.60, 0.71, 0.91 |
| fast | 0.84 (0 V), 0.94 (1.2 V) |
| slow | 0.66 (0 V), 0.75 (1.2 V) |

Every lock has Q lagging I (sense +1) from the bench's start at 90 degrees.

### Monte Carlo

signoff's 40 samples at typ (seeds 1 to 40) on the same design: 2.19 degrees at the worst at VCTRL 0.6 V (sample 3) and 2.63 at 0.9 V (sample 36), none over the limit of 3, with the signed error at +0.97 and +0.51 degrees on average and a spread of 0.48 and 0.87 degrees. Pass 6's design read 4.03 and 6.60 degrees (4 and 11 over); doc/sizing.md (pass 7) gives the analysis by device class.

### Own rows

The same design under the project's own rows, from signoff's run:

| row | typ | fast | slow |
| --- | --- | --- | --- |
| lock_over_range, largest error on the ramp (degrees) | 0.96 | 1.08 | 0.80 |
| lock_mode, seven starts at VCTRL 0 and 1.2 V, errors (degrees) | 0.68 to 0.91 | 0.74 to 0.97 | 0.59 to 0.75 |

The lock mode row is met: from every start, the in-phase one and those 5 degrees either side of it included, the pair locks in quadrature at every corner and both VCTRL ends. Pass 5's design held the in-phase state from every in-phase start and from three of the 45-degree-step starts; doc/sizing.md (pass 6) records the start maps that found why and the constraint that the sizer now holds.

### Faults

The design faults are patches of the design file (`tests/faults/`), after which the netlists, the layout and the extraction are built again. The tables below it are of pass 7's schematic; on pass 8's extracted netlist the varactor fault reads 117.0 MHz at slow, but the row misses without the fault too, so signoff counts no catch and the entry stands in `signoff/pending`, and the emitter fault reads 0.406 V against 0.436 V at slow. The opened secondary fails the quadrature row of the extracted qvco, and the emitter fault planted in the layout generator alone fails lvs of qvco.

| fault | row | result |
| --- | --- | --- |
| `varactor_shrunk`: every MOS varactor at half its width | tuning_range/schematic | caught: 135.5 MHz at slow (limit 200) |
| `emitter_halved`: each core HBT at half its stripes (Nx 4 to 2, two one-stripe instances) | tank_amplitude/schematic | missed: 0.395 V at slow, VCTRL 0 V, against 0.422 V without the fault (limit 0.3) |

The emitter fault is a listed miss, as the plan's review expected (DR-8): the tail mirror sets the core current whatever the emitter size, the npn13G2 model ignores le, and the smaller HBTs still run far below high injection: the fault run reads only the amplitude row, and twice the 0.854 mA per stripe at fast is about 1.7 mA, under the collector current row's 3 mA (an estimate, not a run). We do not weaken the design to catch it.
