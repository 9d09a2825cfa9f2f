# micqo

micqo sizes, draws and signs off a superharmonic-coupled LC quadrature VCO on IHP SG13G2 at a 1.2 V supply, choosing the smallest tank coil and coupling transformer that still meet the specification. A quadrature down-conversion mixer is the second block.

This release sizes the whole QVCO from its specification by equations and an area search over tables characterised from the kit, and holds the two coil cells of the chosen design. Both coils are drawn by our own klayout.db code, extracted by the kit's LVS deck as its three-terminal inductor, modelled from their geometry, checked against a partial-inductance sum over the drawn layout and taken through sign-off. Everything not built yet, and every row the equations predict as unmet, stands in `signoff/pending`, which CI prints.

## Set-up

```
make demo    # size the default specification, draw and extract both coils and run the sign-off
make test    # draw both coils, check their layout and run the tests
```

The machine must provide these tools:

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction check and benches against the specification table |
| ngspice | benches and model tests |
| KLayout and its Python module | layout generation and the kit's LVS extraction |
| Magic | wiring capacitance, called by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` | rules, LVS deck and device models |
| Python 3.11 | the `micqo` package with NumPy, SciPy, Optuna and the KLayout module, installed into `.venv` by the Makefile |

The last line of `signoff run signoff/qvco.toml` decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row.

## Commands

| command | output |
| --- | --- |
| `micqo characterise` | kit tables of npn13G2, the varactors, the tail mirror and the passives at the three corners in `models/kit_tables.json` |
| `micqo size specs/qvco_c_band.toml --objective area` | the sized QVCO, coils included, in `designs/qvco.json` |
| `micqo table` | the sized point and its predicted figures at every corner, as tables |
| `micqo model` | the coil model `models/coils.spice` |
| `micqo netlist qvco` | schematic netlists in `netlists/` |
| `micqo layout qvco` | layouts in `build/gds/` |
| `micqo extract qvco` | extracted netlists in `build/extracted/`, with the winding traced and a broken half carried as `open_a` or `open_b` |
| `micqo check qvco` | one line per coil of the built layouts: symmetry, equal halves, guard ring, no loop round a coil |
| `micqo coupling` | mutual inductance between two placed coils against their gap |
| `micqo signoff qvco` | brings the extraction up to date, then runs `signoff run signoff/qvco.toml` |

`micqo size` keeps its Optuna study in `build/size/qvco_area.db` (SQLite), started afresh on every run so that the fixed seed gives the same design file. `--storage URL` takes an Optuna RDB URL instead, for example `postgresql://user@host/micqo`, so that one worker per machine shares a study; the study is then loaded, not started afresh, and the result depends on the workers' order. No shared study is set up here. `--trials` and `--polish` set the TPE and pattern-search trial counts.

`designs/`, `models/` and `netlists/` are generated and committed. `make views` rebuilds them into `build/rebuilt/`, and signoff compares them with the committed copies. GDS, extraction output and logs stay in `build/`.

## Documents

- `doc/sizing.md`: the kit tables, the sizing equations, the search, its allowances and the chosen point with its predicted figures.
- `doc/coils.md`: the coil cells, the lumped model and its accuracy, the layout checks and the coupling between coils.
- `doc/design_review.rst`: the review of the plan and the cases that cover each finding.
- `doc/benchmarks.md`: run times of the build and the sign-off.
