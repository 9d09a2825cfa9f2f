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

The QVCO benches, the Monte Carlo and the trnoise comparison are not built yet, so the budgets of the micqo architecture (60 minutes for CI on 2 cores, at most 200 ns per transient) are not measured yet.
