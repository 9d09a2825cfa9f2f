# Benchmarks

Run times of the flow as it stands. The whole of `.ci/run` ran on a clean clone of commit 0cb4944 under `taskset -c 0,1` on an 8-core machine, with an empty HOME and both virtual environments installed from PyPI, as `env HOME= CI=true taskset -c 0,1 bash .ci/run`. The QVCO is now laid out, and every QVCO row runs on our extracted netlist (doc/layout.md).

| step | 18e30f0 (s) | b2f0447 (s) | 539d90b (s) | now, 0cb4944 (s) |
| --- | --- | --- | --- | --- |
| install and build (`make venv`, `make views layout extract`) | 230 | 313 | 320 | 319 |
| of which the layout and the extraction of qvco | | | not timed apart | not timed apart |
| pytest | 170 for 621 tests | 186 for 737 tests | 281 for 883 tests | 233 for 888 tests and six listed misses |
| signoff drc, lvs and pex of the four cells | | | 72 | 77 |
| signoff spec check | 1538 (schematic) | 1491 (schematic) | 2815 (extracted) | 1680 (extracted) |
| signoff faults check | 94 (five faults) | 96 (five faults) | not run | 236 (seven faults, one build failed) |
| whole CI | 2041 | 2094 | stopped after the spec check | 2480 (41:20 wall clock) |

The run on 539d90b was stopped after its spec check, because with the faults still to come it would have run past the 60 minutes. Magic writes every MOS finger as a device of its own, so the extracted netlist held 72 loose mirror fingers where the schematic has nine devices, and one transient took about 40 % longer (16.4 against 10.1 s for the amplitude deck at typ on one core). The join now puts those fingers back into the schematic's devices (doc/layout.md), and the spec check fell to 1680 s.

The extraction's share of the CI is the layout and extraction in the build (`micqo extract`, with the kit deck's LVS on qvco, `signoff extract` of the coil-free copy and the join, took 24 s in this working tree), signoff's drc, lvs and pex of qvco and vco_core (77 s with the coil cells), and the extracted netlist's extra cost per transient, which the join's regrouping keeps small: the spec check took 1680 s against 1491 s on pass 7's schematic, with the same 150 transients. The budget closes: 41 minutes of the 60.

That run on 0cb4944 ended SIGNOFF FAIL, because one fault's build failed: the kit's PCell library writes each PCell's preprocessed source into the shared temporary folder and deletes it, and two fault builds that load the library at once deleted each other's files (two of six bare loads side by side failed in a probe). Commit 3a948b3 gives each load a folder of its own (`tests/test_layout_qvco.py` loads it four times side by side). The figures above are those of 0cb4944; the fix adds one test of a few seconds and changes no transient.

| figure | b2f0447 | now |
| --- | --- | --- |
| QVCO transients in one signoff run | 150: tune 3 runs of 2, amplitude 6, vce 6, iq 129 (7 for the quadrature row, 80 Monte Carlo samples at VCTRL 0.6 and 0.9 V, 42 for the lock mode row's seven starts), sweep 3 | the same 150, on the extracted netlist |
| transients under the planted faults | 12: the amplitude row's 6 and the tuning row's 3 runs of 2 | 19: the amplitude row's 6, the tuning row's 3 runs of 2 and the quadrature row's 7, after a build of the layout, and for five of them the extraction, for each of seven faults |

The one-core figures below are those of the transient-cost work (commit bea5f5a):

| figure | before | after |
| --- | --- | --- |
| amplitude deck at typ, VCTRL 0 V, alone on one core | 24.0 s (100 cycles, 2 ps, Sparse) | 7.1 s (93 cycles, 5 ps, KLU) |
| iq deck at typ, VCTRL 0 V, alone on one core | about 24 s (100 cycles) | 15.8 s (207 cycles) |
| amplitude deck on the merged study view, alone on one core | | 2.0 s |
| cost per simulated cycle | 0.24 s | 0.072 s |

The one-core times were taken with four runs at once on cores 0 to 3 (`taskset -c N`), the old deck from a worktree of a8c32d3. The same old deck took 38 s on 5eb1ec1 in a busier machine. The iq deck is twice as long as before because the settling study asks for it (doc/benches.md), so the signoff run holds more simulated cycles than before and still takes a third less time.

## Figures at typ before and after

`micqo bench qvco --short --corners typ` on the same design, the old decks from a worktree of a8c32d3 against the new ones of bea5f5a:

| figure | a8c32d3 | bea5f5a | change |
| --- | --- | --- | --- |
| f at VCTRL 0 / 1.2 V (GHz) | 4.0179 / 4.2811 | 4.0142 / 4.2774 | -0.092 % / -0.086 % |
| range (MHz) | 263.16 | 263.13 | -0.01 % |
| core current (mA) | 3.1674 | 3.1667 | -0.02 % |
| smaller amplitude, VCTRL 0 / 1.2 V (V) | 0.5673 / 0.62373 | 0.56636 / 0.62257 | -0.17 % / -0.19 % |
| Vce peak, VCTRL 0 / 1.2 V (V) | 1.2095 / 1.1979 | 1.2098 / 1.1982 | +0.03 % |
| quadrature error at VCTRL 0, 0.3, 0.6, 0.8, 0.9, 1.0, 1.2 V (degrees) | 0.846, 0.854, 0.898, 0.974, 0.951, 0.916, 0.933 | 0.865, 0.874, 0.915, 1.013, 0.994, 0.946, 0.949 | +0.016 to +0.043 |

Every figure moved less than the tolerances of the time-step study (0.1 % in frequency, 1 % in amplitude, 0.1 degree of error). The frequency shift is the 5 ps step's; the larger error at 0.8 and 0.9 V is partly the longer iq deck, which the 100 cycles had left short of settled. signoff's own figures of the run on 18e30f0 agreed with the right-hand column to the printed digits.

## Earlier runs

### Sizer, before the QVCO benches

The whole of `.ci/run` ran on a clean clone of commit 7e5d882 under `taskset -c 0,1` on an 8-core machine, with an empty HOME and the virtual environment installed from PyPI.

| step | command | time (s) |
| --- | --- | --- |
| install and build, all of it | `make venv`, then `make views layout extract` | 283 |
| kit characterisation | `micqo characterise` (inside `make views`) | not timed apart |
| sizing, 500 trials (250 TPE, 250 pattern search) | `micqo size specs/qvco_c_band.toml --objective area` (inside `make views`) | 211 |
| tests, with the layout of both coils and their layout check | `make test` (410 tests and one listed miss) | 78 |
| whole sign-off, three planted faults included | `signoff run signoff/qvco.toml` | about 38, what is left of the whole after the build and the tests |
| whole CI | `.ci/run` | 401 |

On commit ce6987e the search had 250 TPE trials and up to 350 of pattern search (549 used), and the whole CI took 437 s. Commit 53e19f3 cut the pattern search to 250, and the sizing then ran in 233 s on its own under `taskset -c 0,1`, with 500 trials. With the headroom constraint held inside the mirror table (commit 3d26b41) it ran in 246 s, also with 500 trials. Earlier runs of the longer search took 224 to 256 s on their own and 298 s when it used all 600 trials. It uses one core. Most of a trial's time goes into the operating points of the cores at each corner and control voltage (about 0.15 s a trial once the coil models are cached) and into the SQLite study. The characterisation took 41 s on its own, not pinned, in the working tree before commit 4bbeeba.

The sizing tests start a short search from the committed design, twice, and size an infeasible copy of the specification, about 30 s together.

On commit 160844a, before the sizer, the whole of `.ci/run` took 127 s under the same conditions, of which 38 s were the install and the build.


### QVCO schematic benches

The whole of `.ci/run` ran on a clean clone of commit 5eb1ec1 under `taskset -c 0,1` on an 8-core machine, with an empty HOME. Other runs of ours used cores 2 to 7 meanwhile.

| step | time (s) |
| --- | --- |
| install and build (`make venv`, `make views layout extract`, the sizing included) | 655 |
| tests (`make test`: layout check, netlists, 544 tests and one listed miss) | 390 |
| signoff spec check, schematic rows at every corner | 2338 |
| signoff faults check (five faults, reusing the spec check's clean run) | 287 |
| whole CI, `ci: signoff exit 0 after 3680 s`, SIGNOFF OPEN | 3680 (1:01:19 wall clock by /usr/bin/time) |

The whole CI was over the 60 minutes that the requirements allow. The locked pending list then took no new project key, so the overrun stood here and in the review (DR-7).

| figure | count or time |
| --- | --- |
| transients in one signoff run, schematic rows | 98: tune 3 runs of 2 transients, amplitude 6, vce 6, iq 77 (7 for the quadrature row, 40 Monte Carlo samples, 30 for the lock mode row), sweep 3 of 660 cycles |
| transients under the planted design faults | 12: the amplitude row's 6 and the tuning row's 3 runs of 2 |
| one 100-cycle transient (24 ns, 2 ps largest step) of the qvco schematic, alone on one core | 38 s (amplitude deck, typ, VCTRL 0 V, `taskset -c 7`) |
| the same 100 cycles inside a pool of eight runs on eight cores | 45 to 65 s |
| one 660-cycle sweep in such a pool | 390 to 490 s |
| signoff's spec check on eight cores, not pinned | 819 s |

The iq runs dominate: the Monte Carlo row's 40 samples and the lock mode row's 30 runs are 70 of the 98 transients.
