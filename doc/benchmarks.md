# Benchmarks

Run times of the flow as it stands, measured on commit e8639f2 in a fresh clone with both cores pinned (`taskset -c 0,1`) on an 8-core machine, with the virtual environment already installed.

| step | command | time (s) |
| --- | --- | --- |
| layout and extraction of both coils | `make layout extract` | 7.7 |
| tests | `make test` (60 tests) | 9.3 |
| whole sign-off | `signoff run signoff/qvco.toml` | 19.8 |

The sign-off time includes the planted opened-secondary fault, which rebuilds the layout in a copy of the project and runs LVS on it. The whole of `.ci/run` on a clean clone, with the virtual environment installed from PyPI and all cores free, took 47 s on commit 877da6e.

The QVCO benches, the Monte Carlo and the trnoise comparison are not built yet, so the budgets of the micqo architecture (60 minutes for CI on 2 cores, at most 200 ns per transient) are not measured yet.
