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
from micqo.kit import KitError, kit_root
from micqo.layout.check import LayoutError

DESIGN = Path("designs/qvco.json")
SPEC = Path("specs/qvco_c_band.toml")
BUILD = Path("build")
CONFIG = Path("signoff/qvco.toml")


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
    from micqo.netlist import write_coil_schematics

    coils, _ = load(Path(args.design))
    for path in write_coil_schematics(coils, args.design, Path(args.out)):
        print(f"wrote {path}")


def _layout(args):
    from micqo.layout.coil import write_coil

    kit_root()
    coils, _ = load(Path(args.design))
    for coil in coils.values():
        path = BUILD / "gds" / f"{coil.name}.gds"
        write_coil(path, coil.name, coil.geometry, coil.ports)
        print(f"wrote {path}")


def _extract(args):
    from micqo.extract import extract_coil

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


def _check(args):
    from micqo.layout.check import check_layout

    kit_root()
    coils, _ = load(Path(args.design))
    passed = True
    for coil in coils.values():
        for result in check_layout(BUILD / "gds" / f"{coil.name}.gds", coil.name):
            print(result.line())
            passed = passed and result.passed
    return 0 if passed else 1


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
    netlist.set_defaults(run=_netlist)

    for name, run, text in (("layout", _layout, "draw the layouts into build/gds"),
                            ("extract", _extract, "extract the layouts into build/extracted")):
        command = commands.add_parser(name, help=text)
        command.add_argument("block", nargs="?", default="qvco", choices=["qvco"])
        command.set_defaults(run=run)

    check = commands.add_parser("check", help="check the coils of the built layouts: symmetry, guard ring, loops")
    check.add_argument("block", nargs="?", default="qvco", choices=["qvco"])
    check.set_defaults(run=_check)

    coupling = commands.add_parser("coupling", help="mutual inductance between placed coils against their gap")
    coupling.add_argument("--gaps", type=lambda text: [float(value) for value in text.split(",")],
                          default=[0.0, 20.0, 50.0, 100.0, 200.0], help="cell edge to cell edge, um")
    coupling.set_defaults(run=_coupling)

    signoff = commands.add_parser("signoff", help="bring the extraction up to date and run signoff")
    signoff.add_argument("block", nargs="?", default="qvco", choices=["qvco"])
    signoff.add_argument("rest", nargs=argparse.REMAINDER)
    signoff.set_defaults(run=_signoff)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (DesignError, GeometryError, KitError, ExtractionError, SizingError, LayoutError, NeumannError,
            SimulationError, TableError) as error:
        print(f"micqo: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
