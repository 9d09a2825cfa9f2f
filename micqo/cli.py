import argparse
import os
import sys
from pathlib import Path

from micqo.coil.geometry import GeometryError
from micqo.coil.neumann import NeumannError
from micqo.design import DesignError, load
from micqo.characterise.spice import SimulationError
from micqo.equations.devices import TableError
from micqo.size import SizingError
from micqo.extract import ExtractionError
from micqo.netlist import NetlistError
from micqo.schematic import SchematicError
from micqo.coupling import CouplingError
from micqo.bench.run import BenchError
from micqo.bench.study import StudyError
from micqo.bench.winner import WinnerError
from micqo.bench.mode import ModeError
from micqo.bench.spread import SpreadError
from micqo.kit import KitError, kit_root
from micqo.layout.check import LayoutError
from micqo.layout.draw import DrawError
from micqo.layout.kit_cells import KitCellError
from micqo.layout.qvco import QvcoError

DESIGN = Path("designs/qvco.json")
SPEC = Path("specs/qvco_c_band.toml")
BUILD = Path("build")
CONFIG = Path("signoff/qvco.toml")
PARTS = Path("signoff/qvco_parts.toml")  # the coil-free copy for Magic, never signed off


def _size(args):
    import time

    from micqo.search import size

    start = time.monotonic()
    path, record = size(Path(args.spec), Path(args.out or args.design), args.storage, args.trials,
                        polish_trials=args.polish)
    qvco = record["qvco"]
    for name, entry in record["cells"].items():
        print(f"{name}: w={entry['w']} s={entry['s']} d={entry['d']} nr_r={entry['nr_r']} "
              f"L={entry['target_nh']:.3f} nH Q={entry['q']:.1f} area={entry['area_um2']:.0f} um2")
    print(f"qvco: area {qvco['area']['total_um2']:.0f} um2, "
          + ("every constraint met" if qvco["met"] else f"unmet: {', '.join(qvco['unmet'])}"))
    print(f"wrote {path} in {time.monotonic() - start:.0f} s")


def _table(args):
    from micqo.report import tables

    _, data = load(Path(args.design))
    print(tables(data), end="")


def _characterise(args):
    from micqo.characterise import characterise

    path = characterise(Path(args.out), BUILD / "characterise" / "tables")
    print(f"wrote {path}")


def _model(args):
    from micqo.coil.spice import write_library

    coils, data = load(Path(args.design))
    targets = {name: float(data["cells"][name]["target_nh"]) for name in coils}
    path = write_library(Path(args.out), [coil.geometry for coil in coils.values()], targets)
    print(f"wrote {path}")


def _netlist(args):
    from micqo.characterise.spice import corners as locked_corners
    from micqo.kit import ngspice_models
    from micqo.netlist import (bench_include, qvco_texts, schematic_texts, write_bench_include, write_corner_decks,
                               write_texts)

    coils, data = load(Path(args.design))
    # everything is made before anything is written, so that bad input leaves no netlist behind
    texts = schematic_texts(coils, data, args.design)
    include = bench_include(coils, data, Path(args.design).name)
    study = {"vco_core": qvco_texts(data, merge=True)["vco_core"]} if args.corners else None
    for path in write_texts(texts, Path(args.out)):
        print(f"wrote {path}")
    print(f"wrote {write_bench_include(include, Path(args.bench))}")
    if args.corners:
        known = locked_corners()
        unknown = [name for name in args.corners if name not in known]
        if unknown:
            raise DesignError(f"no locked corner {', '.join(unknown)}; the specification has {', '.join(known)}")
        chosen = [known[name] for name in args.corners]
        for path in write_corner_decks(chosen, BUILD / "netlist", ngspice_models(), Path(args.out),
                                       Path("models/coils.spice")):
            print(f"wrote {path}")
        merged = BUILD / "netlist" / "merged"
        written = write_texts(study, merged)
        for path in written + write_corner_decks(chosen, merged, ngspice_models(), Path(args.out),
                                                 Path("models/coils.spice"), {"vco_core": written[0]}):
            print(f"wrote {path}")


def _bench(args):
    from micqo.bench.plots import tuning_curve, waveforms
    from micqo.bench.run import plan, run_all, table

    out = BUILD / "bench"
    results = run_all(plan(args.corners, short=args.short), out, args.jobs)
    print(table(results))
    for path in (waveforms(results, out), tuning_curve(results, out)):
        if path:
            print(f"wrote {path}")


def _winner(args):
    import json

    from micqo.bench.run import run_all
    from micqo.bench.winner import comparison, frequency_off, runs

    _, data = load(Path(args.design))
    out = BUILD / "bench"
    results = run_all(runs(), out, args.jobs)
    lock_equation = data["qvco"]["figures"]["typ"]["lock_range_mhz"]["0.6"] * 1e6
    rows, fit = comparison(data, results, lock_equation)
    print("| figure at typ | sized | schematic | difference (%) |")
    print("| --- | --- | --- | --- |")
    for name, predicted, simulated, difference in rows:
        print(f"| {name} | {predicted:.5g} | {simulated:.5g} | {difference:+.1f} |")
    print(f"lock fit: f_L {fit.lock_range / 1e6:.1f} MHz, mismatch at no detuning {fit.offset / 1e6:+.2f} MHz, "
          f"tank shift {fit.tank_shift / 1e6:.3f} MHz per fF, largest misfit {fit.residual:.2f} degrees over "
          f"{fit.points} points")
    off = frequency_off(rows)
    print(f"f0 off by {off * 100:.2f} % at most: " + ("within 1 %, no second pass for the fixed capacitance"
                                                     if off <= 0.01 else "over 1 %, size again with it"))
    record = {"rows": rows, "lock_range_hz": fit.lock_range, "mismatch_hz": fit.offset,
              "tank_shift_hz_per_ff": fit.tank_shift, "frequency_off": off}
    (out / "winner.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {out / 'winner.json'}")


def _study(args):
    import json

    from micqo.bench import study
    from micqo.bench.run import run_all

    out = BUILD / "study"
    record = {}
    if args.study == "step":
        steps = [value * 1e-12 for value in args.steps]
        results = run_all(study.step_runs(steps, args.corners), out, args.jobs)
        figures = {(result.run.corner, result.run.value("vctrl"), result.run.value("max_step")):
                   study.from_wave(study.wave_of(result.folder)) for result in results}
        pairs = {((corner, vctrl), step): (figures[(corner, vctrl, step)], figures[(corner, vctrl, step / 2)])
                 for corner, vctrl, step in figures if (corner, vctrl, step / 2) in figures and step in steps}
        print("| corner | VCTRL (V) | step (ps) | f against half the step (%) | amplitude (%) | error (deg) | s |")
        print("| --- | --- | --- | --- | --- | --- | --- |")
        seconds = {(r.run.corner, r.run.value("vctrl"), r.run.value("max_step")): r.seconds for r in results}
        for ((corner, vctrl), step), (coarse, fine) in sorted(pairs.items()):
            print(f"| {corner} | {vctrl:g} | {step * 1e12:g} | {(coarse.frequency / fine.frequency - 1) * 100:+.4f} | "
                  f"{(coarse.amplitude / fine.amplitude - 1) * 100:+.3f} | {coarse.error - fine.error:+.4f} | "
                  f"{seconds[(corner, vctrl, step)]:.1f} |")
            record[f"{corner} {vctrl:g} {step * 1e12:g}"] = [coarse.__dict__, fine.__dict__]
        chosen = study.chosen_step(pairs)
        print(f"largest step within tolerance against half of it: {chosen * 1e12:g} ps")
        record["chosen_ps"] = chosen * 1e12
    else:
        runs = study.settling_runs(args.corners, args.starts, args.cycles, args.samples, args.sample_vctrl)
        results = run_all(runs, out, args.jobs)
        print("| bench | corner | VCTRL (V) | start (deg) | sample | window | frequency | amplitude | error | all | s |")
        print("| --- " * 11 + "|")
        longest = {}
        for result in results:
            wave = study.wave_of(result.folder)
            time, vi, vq = wave["time"], wave["vi"], wave["vq"]
            for window in study.WINDOWS:
                cycles = [study.settling_cycles(time, vi, vq, window, (name,)) for name in study.FIGURES]
                every = study.settling_cycles(time, vi, vq, window)
                longest.setdefault(window, []).append(every)
                start = result.run.value("start_deg", 90 if result.run.bench == "iq" else "supply step")
                print(f"| {result.run.bench} | {result.run.corner} | {result.run.value('vctrl'):g} | {start} | "
                      f"{result.run.seed or ''} | {window} | " + " | ".join(f"{value:.0f}" for value in cycles)
                      + f" | {every:.0f} | {result.seconds:.0f} |")
                record[f"{result.run.label} {result.run.bench} {window}"] = cycles + [every]
        for window, values in sorted(longest.items()):
            print(f"window {window}: longest settling {max(values):.0f} cycles, deck length with "
                  f"{study.MARGIN * 100:.0f} % margin {study.deck_cycles(values)} cycles")
    (out / f"{args.study}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {out / f'{args.study}.json'}")


def _map(args):
    import json

    from micqo.bench import mode, spread
    from micqo.bench.run import run_all
    from micqo.bench.winner import lock_fit, lock_points

    _, data = load(Path(args.design))
    if args.map == "spread":  # bad counts and classes fail before any variant is written
        spread.spread_runs(args.vctrl or spread.SPREAD_VCTRL, args.samples, args.devices, args.first_seed)
    out = BUILD / "map"
    saved = out / f"{args.map}.json"
    record = json.loads(saved.read_text()) if saved.is_file() else {}  # maps of earlier calls are kept
    if args.map == "mode":
        print("| variant | corner | VCTRL (V) | start (deg) | mode | final (deg) | grown (ns) | left in phase (ns) | "
              "settled (ns) | angle (deg) | s |")
        print("| --- " * 11 + "|")
    elif args.map == "lock":
        print("| variant | VCTRL (V) | f_L (MHz) | mismatch (MHz) | misfit (deg) | angle at typ, 0 V (deg) |")
        print("| --- " * 6 + "|")
    else:
        print("| variant | VCTRL (V) | devices | samples | mean (deg) | sigma (deg) | worst (deg) | over 3 deg |")
        print("| --- " * 8 + "|")
    for text in args.variant:
        name, _, changes = text.partition(":")
        chosen = mode.variant(data, mode.parse_changes(changes))
        corners = args.corners if args.map == "mode" else ["typ"]
        root = mode.write_variant(chosen, out / name, corners)
        if args.map == "mode":
            runs = mode.map_runs(corners, args.vctrl or mode.VCTRL_ENDS, args.starts, args.cycles)
        elif args.map == "spread":
            runs = spread.spread_runs(args.vctrl or spread.SPREAD_VCTRL, args.samples, args.devices, args.first_seed)
        else:
            runs = [run for vctrl in args.vctrl or [mode.LOCK_VCTRL] for run in mode.lock_runs(args.detunes, vctrl)]
        results = run_all(runs, root / "build" / "study", args.jobs, root=root, progress=None)
        if args.map == "spread":
            for vctrl in args.vctrl or spread.SPREAD_VCTRL:
                found = spread.spread_of([result.figures for result in results if result.run.value("vctrl") == vctrl])
                devices = ",".join(args.devices) or "all"
                print(f"| {name} | {vctrl:g} | {devices} | {found.samples} | {found.mean_deg:+.3f} | "
                      f"{found.sigma_deg:.3f} | {found.worst_deg:.3f} | {found.over} |", flush=True)
                record[f"{name} vctrl_{vctrl:g} {devices}"] = {
                    "design": Path(args.design).name, "changes": changes, "vctrl": vctrl, "devices": devices,
                    "first_seed": args.first_seed, **found.__dict__}
            continue
        if args.map == "lock":
            angle = mode.predicted(chosen, "typ", 0.0)["angle_deg"]
            for vctrl in args.vctrl or [mode.LOCK_VCTRL]:
                fit = lock_fit(lock_points([result for result in results if result.run.value("vctrl") == vctrl]))
                print(f"| {name} | {vctrl:g} | {fit.lock_range / 1e6:.1f} | {fit.offset / 1e6:+.2f} | "
                      f"{fit.residual:.2f} | {angle:.1f} |", flush=True)
                key = name if vctrl == mode.LOCK_VCTRL else f"{name} vctrl_{vctrl:g}"
                record[key] = {"design": Path(args.design).name, "changes": changes, "vctrl": vctrl,
                               "lock_range_hz": fit.lock_range, "mismatch_hz": fit.offset,
                               "tank_shift_hz_ff": fit.tank_shift, "residual_deg": fit.residual,
                               "couple_nh": chosen["cells"]["couple_coil"]["target_nh"]}
            continue
        angles = {}
        for result in results:
            corner, vctrl = result.run.corner, result.run.value("vctrl")
            if (corner, vctrl) not in angles:
                angles[(corner, vctrl)] = mode.predicted(chosen, corner, vctrl)
            found = mode.outcome_of(result.folder)
            print(f"| {name} | {corner} | {vctrl:g} | {result.run.value('start_deg'):g} | {found.mode} | "
                  f"{found.final_deg:.2f} | {found.grown_ns:.1f} | {found.leave_ns:.1f} | {found.settle_ns:.1f} | "
                  f"{angles[(corner, vctrl)]['angle_deg']:.1f} | {result.seconds:.0f} |", flush=True)
            record[f"{name} {result.run.label}"] = {"design": Path(args.design).name, "changes": changes,
                                                    **found.__dict__, **angles[(corner, vctrl)]}
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{args.map}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {out / f'{args.map}.json'}")


def _layout(args):
    from micqo.layout.coil import write_coil
    from micqo.layout.qvco import write_qvco
    from micqo.schematic import drawn, load_kit

    kit_root()
    coils, data = load(Path(args.design))
    for coil in coils.values():
        path = BUILD / "gds" / f"{coil.name}.gds"
        write_coil(path, coil.name, coil.geometry, coil.ports)
        print(f"wrote {path}")
    for path in write_qvco(data, drawn(data, load_kit()), coils, BUILD / "gds").values():
        print(f"wrote {path}")


def _extract(args):
    from micqo.extract import extract_coil, extract_qvco

    kit_root()
    coils, _ = load(Path(args.design))
    for coil in coils.values():
        out = BUILD / "extracted" / f"{coil.name}.spice"
        run_dir = BUILD / "extract" / coil.name
        path, device, notes = extract_coil(coil.name, coil.port_order(), BUILD / "gds" / f"{coil.name}.gds", out,
                                           run_dir)
        print(f"wrote {path}: inductor3 w={device.w:.3f} s={device.s:.3f} d={device.d:.3f} nr_r={device.nr_r}")
        for note in notes:
            print(f"  note: {note}")
    path, notes = extract_qvco(BUILD, Path("netlists"), PARTS)
    print(f"wrote {path}")
    for note in notes:
        print(f"  note: {note}")


def _check(args):
    from micqo.layout.check import check_layout

    kit_root()
    coils, _ = load(Path(args.design))
    passed = True
    for coil in coils.values():
        for result in check_layout(BUILD / "gds" / f"{coil.name}.gds", coil.name):
            print(result.line())
            passed = passed and result.passed

    # The placed coils see the whole row: rings, GND tree and routing of the other cells.
    top = BUILD / "gds" / f"{args.block}.gds"
    if not top.is_file():
        raise LayoutError(f"no layout at {top}: the coils are also checked as placed in {args.block}")
    for result in check_layout(top, args.block):
        print(f"{args.block}/{result.line()}")
        passed = passed and result.passed
    return 0 if passed else 1


def _floorplan(args):
    from micqo.layout.qvco import floorplan
    from micqo.schematic import drawn, load_kit

    _, data = load(Path(args.design))
    print("| block | cells | width (um) | height (um) | centre x (um) | centre y (um) |")
    print("| --- | --- | --- | --- | --- | --- |")
    for name, count, width, height, x, y in floorplan(BUILD / "gds" / "qvco.gds", drawn(data, load_kit())):
        print(f"| {name} | {count} | {width:.1f} | {height:.1f} | {x:.1f} | {y:.1f} |")


def _render(args):
    from micqo.layout.render import render

    path, colours = render(Path(args.gds), args.cell, Path(args.out))
    print(f"wrote {path} in {'plain colours' if colours == 'plain' else 'the kit layer colours'}")


def _coupling(args):
    from micqo.coil.neumann import coil_coupling
    from micqo.layout.coil import CoilShapes

    coils, _ = load(Path(args.design))
    tank = coils["tank_coil"].geometry
    couple = coils["couple_coil"].geometry
    print("| pair | gap (um) | centre spacing (um) | M_diff (pH) | k_diff |")
    print("| --- | --- | --- | --- | --- |")
    for label, first, second in (("tank to tank", tank, tank), ("tank to coupling coil", tank, couple)):
        for gap in args.gaps:
            spacing = CoilShapes(first).bbox()[2] + CoilShapes(second).bbox()[2] + gap
            result = coil_coupling(first, second, spacing)
            print(f"| {label} | {gap:g} | {spacing:.1f} | {result['m_diff'] * 1e12:.2f} | {result['k_diff']:.4f} |")


def _allowances(args):
    from micqo.allowances import AllowanceError, measure, table

    try:
        rows = measure(Path(args.design), Path(args.spec), Path(args.netlist), Path(args.gds))
    except AllowanceError as error:
        print(f"micqo: {error}", file=sys.stderr)
        return 2
    print(table(rows), end="")
    return 0 if all(row.holds for row in rows) else 1


def _signoff(args):
    _layout(args)
    _extract(args)
    sys.stdout.flush()
    os.execvp("signoff", ["signoff", "run", str(CONFIG)] + args.rest)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="micqo")
    parser.add_argument("--design", default=str(DESIGN))
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size the QVCO from its specification by the equations and the area search")
    size.add_argument("spec", nargs="?", default=str(SPEC))
    size.add_argument("--objective", default="area", choices=["area"])
    size.add_argument("--out", help="design file to write (default: --design)")
    size.add_argument("--storage", help="Optuna RDB storage URL shared by several workers (default: SQLite in build/)")
    size.add_argument("--trials", type=int, help="TPE trials (default: the specification's)")
    size.add_argument("--polish", type=int, help="pattern-search trials after TPE (default: the specification's)")
    size.set_defaults(run=_size)

    table = commands.add_parser("table", help="print the sized point and its predicted figures as tables")
    table.set_defaults(run=_table)

    characterise = commands.add_parser("characterise", help="characterise the kit's devices into tables")
    characterise.add_argument("--out", default="models/kit_tables.json")
    characterise.set_defaults(run=_characterise)

    model = commands.add_parser("model", help="write the coil model library")
    model.add_argument("--out", default="models/coils.spice")
    model.set_defaults(run=_model)

    netlist = commands.add_parser("netlist", help="write the schematic netlists")
    netlist.add_argument("block", nargs="?", default="qvco", choices=["qvco"])
    netlist.add_argument("--out", default="netlists")
    netlist.add_argument("--bench", default="models/qvco_bench.spice",
                         help="the QVCO benches' include: K lines between the placed coils, reference current")
    netlist.add_argument("--corners", type=lambda text: [name for name in text.split(",") if name],
                         help="also write a deck header for each of these locked corners into build/netlist")
    netlist.set_defaults(run=_netlist)

    bench = commands.add_parser("bench", help="run the QVCO benches on the corner decks and print their figures")
    bench.add_argument("block", nargs="?", default="qvco", choices=["qvco"])
    bench.add_argument("--short", action="store_true", help="the VCTRL ends and the quadrature row's points only")
    bench.add_argument("--corners", type=lambda text: [name for name in text.split(",") if name],
                       default=["typ", "fast", "slow"])
    bench.add_argument("--jobs", type=int, help="largest number of ngspice runs at once (default: the cores)")
    bench.set_defaults(run=_bench)

    winner = commands.add_parser("winner", help="the sized design against its schematic benches at typ, lock range fit")
    winner.add_argument("block", nargs="?", default="qvco", choices=["qvco"])
    winner.add_argument("--jobs", type=int, help="largest number of ngspice runs at once (default: the cores)")
    winner.set_defaults(run=_winner)

    study = commands.add_parser("study", help="time-step and settling studies of the QVCO decks")
    study.add_argument("study", choices=["step", "settle"])
    study.add_argument("--corners", type=lambda text: [name for name in text.split(",") if name],
                       default=["typ", "fast", "slow"])
    study.add_argument("--steps", type=lambda text: [float(value) for value in text.split(",")],
                       default=[4.0, 5.0, 6.0], help="candidate largest steps, ps")
    study.add_argument("--starts", type=lambda text: [float(value) for value in text.split(",")],
                       default=[90.0, 0.0, 45.0, 135.0, 225.0, 315.0], help="start phases of the Q kick, degrees")
    study.add_argument("--cycles", type=int, default=250, help="length of the settling runs")
    study.add_argument("--samples", type=lambda text: [int(value) for value in text.split(",")], default=[],
                       help="mismatch samples (signoff's seeds) to run at typ as well")
    study.add_argument("--sample-vctrl", type=lambda text: [float(value) for value in text.split(",")],
                       default=[0.6, 0.9])
    study.add_argument("--jobs", type=int, help="largest number of ngspice runs at once (default: the cores)")
    study.set_defaults(run=_study)

    maps = commands.add_parser("map", help="start maps and lock-range fits of design variants on the merged view, "
                                           "and mismatch spreads on the drawn one")
    maps.add_argument("map", choices=["mode", "lock", "spread"])
    maps.add_argument("--variant", action="append", default=[],
                      help="NAME:LEVER=VALUE ... (levers: couple_d, couple_w, r_e_ohm, c_e_pf, mirror_scale, "
                           "mirror_filter, c_fixed_ff, tail_ma, hbt_nx, hbt_instances); NAME: alone is the design itself")
    maps.add_argument("--corners", type=lambda text: [name for name in text.split(",") if name],
                      default=["typ", "fast"])
    maps.add_argument("--vctrl", type=lambda text: [float(value) for value in text.split(",")],
                      help="control voltages (default: both ends for mode, 0.6 V for lock, 0.6 and 0.9 V for spread)")
    maps.add_argument("--starts", type=lambda text: [float(value) for value in text.split(",")], default=[5.0, -5.0],
                      help="start phases of the Q kick, degrees")
    maps.add_argument("--cycles", type=int, default=300, help="length of the map runs")
    maps.add_argument("--detunes", type=lambda text: [float(value) for value in text.split(",")],
                      default=[-20.0, -10.0, 0.0, 10.0, 20.0], help="detuning of the lock fit, fF per node")
    maps.add_argument("--samples", type=int, default=20, help="mismatch samples of a spread at each VCTRL")
    maps.add_argument("--first-seed", type=int, default=101, help="seed of a spread's first sample")
    maps.add_argument("--devices", type=lambda text: [name for name in text.split(",") if name], default=[],
                      help="device classes that draw mismatch in a spread: mos, res, cap, hbt (default: all)")
    maps.add_argument("--jobs", type=int, help="largest number of ngspice runs at once (default: the cores)")
    maps.set_defaults(run=_map)

    for name, run, text in (("layout", _layout, "draw the layouts into build/gds"),
                            ("extract", _extract, "extract the layouts into build/extracted")):
        command = commands.add_parser(name, help=text)
        command.add_argument("block", nargs="?", default="qvco", choices=["qvco"])
        command.set_defaults(run=run)

    check = commands.add_parser("check", help="check the coils of the built layouts: symmetry, guard ring, loops")
    check.add_argument("block", nargs="?", default="qvco", choices=["qvco"])
    check.set_defaults(run=_check)

    floor = commands.add_parser("floorplan", help="blocks of the drawn qvco with their size and place")
    floor.set_defaults(run=_floorplan)

    render = commands.add_parser("render", help="draw a cell of a GDS into a PNG")
    render.add_argument("gds")
    render.add_argument("cell")
    render.add_argument("out", help="PNG to write")
    render.set_defaults(run=_render)

    coupling = commands.add_parser("coupling", help="mutual inductance between placed coils against their gap")
    coupling.add_argument("--gaps", type=lambda text: [float(value) for value in text.split(",")],
                          default=[0.0, 20.0, 50.0, 100.0, 200.0], help="cell edge to cell edge, um")
    coupling.set_defaults(run=_coupling)

    allowances = commands.add_parser("allowances", help="the specification's allowances against the extraction "
                                                        "and the layout")
    allowances.add_argument("--spec", default=str(SPEC))
    allowances.add_argument("--netlist", default=str(BUILD / "extracted" / "qvco.spice"))
    allowances.add_argument("--gds", default=str(BUILD / "gds"), help="folder of qvco.gds and the coil cells")
    allowances.set_defaults(run=_allowances)

    signoff = commands.add_parser("signoff", help="bring the extraction up to date and run signoff")
    signoff.add_argument("block", nargs="?", default="qvco", choices=["qvco"])
    signoff.add_argument("rest", nargs=argparse.REMAINDER)
    signoff.set_defaults(run=_signoff)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (DesignError, GeometryError, KitError, ExtractionError, SizingError, LayoutError, NeumannError,
            SimulationError, TableError, NetlistError, SchematicError, CouplingError,
            BenchError, WinnerError, StudyError, ModeError, SpreadError, DrawError, QvcoError,
            KitCellError) as error:
        print(f"micqo: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
