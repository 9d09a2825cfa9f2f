# micqo

micqo sizes, draws and signs off a superharmonic-coupled LC quadrature VCO on IHP SG13G2 at a 1.2 V supply, choosing the smallest tank coil and coupling transformer that still meet the specification. A quadrature down-conversion mixer is the second block.

This release sizes the whole QVCO from its specification by equations and an area search over tables characterised from the kit, checks the sized design against its schematic benches and sizes again with what they measured. It holds the two coil cells of the chosen design, drawn by our own klayout.db code, extracted by the kit's LVS deck as its three-terminal inductor, modelled from their geometry and checked against a partial-inductance sum over the drawn layout, and the transistor-level schematics of `vco_core` and `qvco`, written by Hdl21 generators. `vco_core` and `qvco` are laid out from the kit's PCells with our own wiring, and signoff holds the extracted QVCO to every row of the specification at every corner. Everything not built yet, and every row not met, stands in `signoff/pending`, which CI prints.

## Set-up

```
make demo    # size the default specification, draw and extract the coils and the QVCO, and run the sign-off
make test    # draw the layouts, check the coils in them, write the netlists and run the tests
```

The machine must provide these tools:

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction check and benches against the specification table |
| ngspice | benches and model tests |
| KLayout and its Python module | layout generation and the kit's LVS extraction |
| Magic | wiring capacitance, called by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` | rules, LVS deck and device models |
| Python 3.11 | the `micqo` package with NumPy, SciPy, Optuna, Matplotlib and the KLayout module, installed into `.venv` by the Makefile; Hdl21 and ihp-hdl21 in `.venv-hdl` |

The last line of `signoff run signoff/qvco.toml` decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row.

## Commands

| command | output |
| --- | --- |
| `micqo characterise` | kit tables of npn13G2, the varactors, the tail mirror and the passives at the three corners in `models/kit_tables.json` |
| `micqo size specs/qvco_c_band.toml --objective area` | the sized QVCO, coils included, in `designs/qvco.json` |
| `micqo table` | the sized point and its predicted figures at every corner, as tables |
| `micqo model` | the coil model `models/coils.spice` |
| `micqo netlist qvco --corners typ,fast,slow` | schematic netlists in `netlists/`, the QVCO benches' include `models/qvco_bench.spice` (reference current, K lines between the placed coils), a deck header for each corner in `build/netlist/`, and in `build/netlist/merged/` the study view with each varactor bank as one instance, exact only without mismatch and never signed off |
| `micqo bench qvco --short` | the QVCO decks of `benches/` on the corner decks, a table of figures by corner and VCTRL, and plots in `build/bench/`; it judges nothing |
| `micqo winner qvco` | the sized design's figures at typ against its schematic benches, and the lock range fitted from detuned runs on the study view |
| `micqo study step` | the iq deck at each corner and VCTRL end at candidate steps and at half of each, and the largest step within the tolerances |
| `micqo study settle --samples 23,19` | long iq and vce runs from every start, and of the named mismatch samples, with the cycles each figure takes to settle |
| `micqo map mode --variant NAME:couple_d=200` | start maps of design variants from starts a few degrees off in phase, on the study view, into `build/map/mode.json` |
| `micqo map lock --variant NAME: --vctrl 0.6,0.9` | the lock range of design variants fitted from detuned iq runs at each VCTRL, on the study view, into `build/map/lock.json` |
| `micqo map spread --variant NAME: --devices hbt` | the iq deck's error over mismatch samples from seed 101 on, drawn from the named device classes (mos, res, cap, hbt; all by default), into `build/map/spread.json` |
| `micqo layout qvco` | layouts in `build/gds/`: both coil cells, `vco_core`, `qvco` and its coil-free copy `qvco_nocoil` |
| `micqo extract qvco` | extracted netlists in `build/extracted/`: each coil cell with its winding traced and a broken half carried as `open_a` or `open_b`, and `qvco` joined by net name from Magic's netlist of `qvco_nocoil` (through `signoff extract signoff/qvco_parts.toml`, a configuration that is never signed off) and the kit deck's coils |
| `micqo check qvco` | one line per coil of the coil cells and of `qvco`: symmetry, equal halves, guard ring, no loop round a coil |
| `micqo floorplan` | the blocks of the drawn `qvco` with their size and place, as a table |
| `micqo allowances` | the sizer's allowances against the extracted `qvco` and its layout: wiring per tank node and on the tail, I/Q asymmetry, tank coupling, area |
| `micqo render GDS CELL OUT.png` | a picture of a cell, drawn by KLayout |
| `micqo coupling` | mutual inductance between two placed coils against their gap |
| `micqo signoff qvco` | brings the extraction up to date, then runs `signoff run signoff/qvco.toml` |

`micqo size` keeps its Optuna study in `build/size/qvco_area.db` (SQLite), started afresh on every run so that the fixed seed gives the same design file. `--storage URL` takes an Optuna RDB URL instead, for example `postgresql://user@host/micqo`, so that one worker per machine shares a study; the study is then loaded, not started afresh, and the result depends on the workers' order. No shared study is set up here. `--trials` and `--polish` set the TPE and pattern-search trial counts.

## Hdl21 generators

`hdl/qvco.py` builds `vco_core` and `qvco` from the device sizes that `micqo.schematic` draws from the design file, and writes each cell's subcircuit alone; the coils are the coil cells' own files. It runs in `.venv-hdl` (`hdl/requirements.txt`: hdl21 7.0.0 and ihp-hdl21 7.0.0), because ihp-hdl21 pins older versions of its dependencies. Every device comes from ihp-hdl21's primitives (`npn13G2`, `cap_cmim`, `rppd`, `rhigh`) except `sg13_lv_nmos`: ihp-hdl21's MOS parameters carry no `rfmode`, which the varactors need, so the same kit subcircuit is made through ihp-hdl21's own `xtor_module` with our parameter class, and the generator writes `rfmode` 1 on the varactors and 0 in the mirror. ihp-hdl21 also writes `m='1'` on every kit device; none of our own subcircuits carries an m.

`designs/`, `models/` and `netlists/` are generated and committed. `make views` rebuilds them into `build/rebuilt/`, and signoff compares them with the committed copies. GDS, extraction output and logs stay in `build/`.

## Documents

- `doc/sizing.md`: the kit tables, the sizing equations, the search, its allowances, the sizing passes against the schematic benches and the chosen point with its predicted figures.
- `doc/benches.md`: the QVCO schematic, its benches, the project's own rows and their reasons, and the figures by corner.
- `doc/coils.md`: the coil cells, the lumped model and its accuracy, the layout checks and the coupling between coils.
- `doc/layout.md`: the floorplan of `qvco` and `vco_core`, the extraction, and the extracted figures against the schematic's.
- `doc/design_review.rst`: the review of the plan and the cases that cover each finding.
- `doc/benchmarks.md`: run times of the build and the sign-off.
