import json
import subprocess
import tempfile
from pathlib import Path

from micqo.schematic import SchematicError, drawn, load_kit

ROOT = Path(__file__).resolve().parents[1]
HDL_PYTHON = ROOT / ".venv-hdl" / "bin" / "python"
GENERATOR = ROOT / "hdl" / "qvco.py"
CELLS = ("vco_core", "qvco")


class NetlistError(RuntimeError):
    pass


# COILS
def coil_schematic(coil, design_path):
    g = coil.geometry
    ports = coil.port_order()
    tap = coil.ports["LC"]
    return "\n".join([
        f"* {coil.name} schematic, written by micqo netlist from the design file; not edited by hand",
        f".subckt {coil.name} {' '.join(ports)}",
        f"XL1 {coil.ports['LA']} {tap} {coil.ports['LB']} {coil.ports['GND']} inductor3 w={g.w:g}u s={g.s:g}u d={g.d:g}u nr_r={g.nr_r}",
        ".ends",
        "",
    ])


def coil_texts(coils, design_path):
    return {coil.name: coil_schematic(coil, design_path) for coil in coils.values()}


# CORE AND TOP
MERGED_NOTE = ("* Study view: each varactor bank is one instance with m. It is exact only without mismatch, because "
               "the kit draws\n* a device's w and l mismatch once, unscaled by m. Never signed off.\n")


def merged(sizes):
    """Drawn sizes with each varactor bank as one instance of m devices."""
    varactor = sizes["varactor"]
    return {**sizes, "varactor": {**varactor, "instances": 1, "m": varactor["instances"] * varactor["m"]}}


def qvco_texts(data, kit=None, python=HDL_PYTHON, merge=False):
    """vco_core and qvco subcircuits from the Hdl21 generators, by cell name; merge writes the study view."""
    sizes = drawn(data, kit or load_kit())
    if merge:
        sizes = merged(sizes)
    if not Path(python).is_file():
        raise NetlistError(f"no Hdl21 environment at {python}: run make venv-hdl")
    with tempfile.TemporaryDirectory(prefix="micqo-hdl") as folder:
        folder = Path(folder)
        (folder / "drawn.json").write_text(json.dumps(sizes, indent=1, sort_keys=True))
        result = subprocess.run([str(python), str(GENERATOR), str(folder / "drawn.json"), str(folder)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            last = (result.stderr.strip().splitlines() or ["no message"])[-1]
            raise NetlistError(f"the Hdl21 generator failed (exit {result.returncode}): {last}")
        texts = {}
        for name in CELLS:
            path = folder / f"{name}.spice"
            if not path.is_file():
                raise NetlistError(f"the Hdl21 generator wrote no {name}.spice")
            header = (f"* {name} schematic, written by micqo netlist through the Hdl21 generator hdl/qvco.py from "
                      "the design file; not edited by hand\n") + (MERGED_NOTE if merge else "")
            texts[name] = header + path.read_text()
    return texts


def schematic_texts(coils, data, design_path, kit=None):
    return {**coil_texts(coils, design_path), **qvco_texts(data, kit)}


def write_texts(texts, folder: Path):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        written.append(path)
    return written


# BENCH INCLUDE
def bench_include(coils, data, source, gds=None):
    """What the QVCO decks take from the design: the reference current, the stripes of one core HBT
    instance and the K lines between the placed coils. gds is the folder of the coil layouts; without it
    the coils are drawn afresh."""
    from micqo.coupling import coupling_lines

    sizes = drawn(data, load_kit())
    gap = sizes["coil_gap_um"]
    table, body = coupling_lines(coils["tank_coil"].geometry, coils["couple_coil"].geometry, gap, gds)
    lines = [
        f"* QVCO bench include, written by micqo netlist from {source}; not edited by hand.",
        "* The reference current that the bench drives into IREF, the stripes of one core HBT instance, and",
        "* top-level K lines between the placed coils: the filament sum of the drawn coils at the qvco placement,",
        "* the tank coils turned to face the coupling coil, tank Q the mirror image of tank I, cell edges",
        f"* {gap:g} um apart. The DUT instance is XDUT.",
        f".param iref={sizes['iref_ua']:.6g}u",
        f".param hbt_stripes={sizes['hbt']['nx']}",
        "*",
        *table,
        *body,
    ]
    return "\n".join(lines) + "\n"


def write_bench_include(text, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# CORNER DECKS
def corner_header(corner, models):
    """Model sections, temperature and supply of one locked corner, as a deck's first lines."""
    return "\n".join([
        f"* corner {corner.name}: {corner.process}, res {corner.res}, cap {corner.cap}, hbt {corner.hbt}, "
        f"{corner.temp:g} C, {corner.vdd:g} V; written by micqo netlist, not edited by hand",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".lib {models / 'cornerHBT.lib'} hbt_{corner.hbt}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
    ])


def write_corner_decks(corners, folder: Path, models, cells: Path, library: Path, replaced=None):
    """build/netlist/CORNER.spice: the corner's models, the coil library and every cell's schematic;
    replaced maps a cell to another file of it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    replaced = replaced or {}
    written = []
    for corner in corners:
        lines = [corner_header(corner, models).rstrip(), f".include {Path(library).resolve()}"]
        lines += [f".include {Path(replaced.get(name, Path(cells) / f'{name}.spice')).resolve()}"
                  for name in ("tank_coil", "couple_coil", *CELLS)]
        path = folder / f"{corner.name}.spice"
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return written

