# Benchmarks

Run times of the flow as it stands. The whole of `.ci/run` ran on a clean clone of commit 7e5d882 under `taskset -c 0,1` on an 8-core machine, with an empty HOME and the virtual environment installed from PyPI.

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


## QVCO schematic benches

The whole of `.ci/run` ran on a clean clone of commit 5eb1ec1 under `taskset -c 0,1` on an 8-core machine, with an empty HOME. Other runs of ours used cores 2 to 7 meanwhile.

| step | time (s) |
| --- | --- |
| install and build (`make venv`, `make views layout extract`, the sizing included) | 655 |
| tests (`make test`: layout check, netlists, 544 tests and one listed miss) | 390 |
| signoff spec check, schematic rows at every corner | 2338 |
| signoff faults check (five faults, reusing the spec check's clean run) | 287 |
| whole CI, `ci: signoff exit 0 after 3680 s`, SIGNOFF OPEN | 3680 (1:01:19 wall clock by /usr/bin/time) |

The whole CI is over the 60 minutes that the requirements allow. The locked pending list takes no new project key, so the overrun stands here and in the review (DR-7), not in `signoff/pending`.

| figure | count or time |
| --- | --- |
| transients in one signoff run, schematic rows | 98: tune 3 runs of 2 transients, amplitude 6, vce 6, iq 77 (7 for the quadrature row, 40 Monte Carlo samples, 30 for the lock mode row), sweep 3 of 660 cycles |
| transients under the planted design faults | 12: the amplitude row's 6 and the tuning row's 3 runs of 2 |
| one 100-cycle transient (24 ns, 2 ps largest step) of the qvco schematic, alone on one core | 38 s (amplitude deck, typ, VCTRL 0 V, `taskset -c 7`) |
| the same 100 cycles inside a pool of eight runs on eight cores | 45 to 65 s |
| one 660-cycle sweep in such a pool | 390 to 490 s |
| signoff's spec check on eight cores, not pinned | 819 s |

The iq runs dominate: the Monte Carlo row's 40 samples and the lock mode row's 30 runs are 70 of the 98 transients.
