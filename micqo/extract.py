import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

from micqo.coil.geometry import CoilGeometry
from micqo.kit import lvs_deck

DEVICE = re.compile(r"^L\$?\S*\s+\(?([^)]*?)\)?\s+inductor3\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)([munpf]?)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ExtractionError(RuntimeError):
    pass


@dataclass
class CoilDevice:
    nets: tuple  # LA, LC, LB, substrate as the deck orders them
    w: float  # um
    s: float
    d: float
    nr_r: int
    name: str = ""  # the deck's device name, L$5

    def geometry(self):
        """Nearest geometry on the 0.01 um drawing grid; the deck measures to a few nm."""
        return CoilGeometry(round(self.w, 2), round(self.s, 2), round(self.d, 2), self.nr_r)


def run_kit_lvs(gds: Path, cell: str, run_dir: Path):
    """Extract the layout with the kit's KLayout LVS deck and return the extracted netlist."""
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    script = lvs_deck() / "run_lvs.py"
    if not gds.is_file():
        raise ExtractionError(f"{cell}: no layout at {gds}")
    gds = gds.resolve()
    run_dir = run_dir.resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    command = [python, str(script), f"--layout={gds}", f"--run_dir={run_dir}", f"--topcell={cell}", "--run_mode=flat"]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / "run.out").write_text(result.stdout + result.stderr)
    netlists = list(run_dir.glob("*_extracted.cir"))
    if result.returncode != 0 or len(netlists) != 1:
        raise ExtractionError(f"{cell}: the kit's LVS deck failed (exit {result.returncode}), see {run_dir / 'run.out'}")
    return netlists[0].read_text()


def _value(text):
    number, prefix = text
    return float(number) * SCALE[prefix]


def parse_coils(netlist: str, cell: str):
    """inductor3 devices of the deck's extracted netlist.

    A netlist of comments alone is the deck's answer for a layout in which it extracts nothing, and
    gives no devices; one that holds other subcircuits but not the cell's fails.
    """
    devices = []
    current = None
    found = False
    others = False
    for line in netlist.splitlines():
        stripped = line.strip()
        if stripped.upper().startswith(".SUBCKT"):
            current = (stripped.split()[1:2] or [""])[0]
            found = found or current == cell
            others = others or current != cell
            continue
        if stripped.upper().startswith(".ENDS"):
            current = None
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if current is None:
            if stripped.upper() == ".END":
                continue
            raise ExtractionError(f"{cell}: unexpected line outside the subcircuits of the deck's netlist: {stripped}")
        if current != cell:
            continue
        # A coil cell holds its coil and nothing else; any other line inside it is a fault of the layout.
        match = DEVICE.match(stripped)
        if not match:
            raise ExtractionError(f"{cell}: unexpected line in the deck's netlist: {stripped}")
        nets = tuple(match.group(1).split())
        parameters = {name.lower(): (number, prefix) for name, number, prefix in PARAMETER.findall(match.group(2))}
        missing = {"w", "s", "d", "nr_r"} - set(parameters)
        if len(nets) != 4 or missing:
            raise ExtractionError(f"{cell}: inductor3 line lacks terminals or {sorted(missing)}: {stripped}")
        devices.append(CoilDevice(
            nets=nets,
            w=_value(parameters["w"]) * 1e6,
            s=_value(parameters["s"]) * 1e6,
            d=_value(parameters["d"]) * 1e6,
            nr_r=int(round(float(parameters["nr_r"][0]))),
        ))
    if not found and others:
        raise ExtractionError(f"{cell}: the deck's netlist holds no subcircuit {cell}")
    return devices


def port_net(name: str, ports):
    """The deck joins the marker's LA, LB, LC texts with our port labels (LC|VDD)."""
    names = name.split("|")
    found = [part for part in names if part in ports]
    if len(found) != 1:
        raise ExtractionError(f"net {name} carries {len(found)} of the cell's ports {ports}")
    return found[0]


def write_extracted(cell: str, ports, device: CoilDevice, path: Path, source: Path, opened=(), notes=(), measured=False):
    from micqo.coil.spice import substrate_network

    nets = [port_net(net, ports) for net in device.nets]
    if len(set(nets)) != len(nets):
        raise ExtractionError(f"{cell}: inductor3 terminals {device.nets} short cell ports together")
    unknown = set(opened) - {"A", "B"}
    if unknown:
        raise ExtractionError(f"{cell}: no coil half {sorted(unknown)}; the halves are A and B")
    network = substrate_network(device.geometry())
    breaks = "".join(f" open_{half.lower()}=1" for half in sorted(opened))
    la, lc, lb, ground = nets
    lines = [
        f"* {cell}, extracted by micqo extract from {source}",
        "* coil geometry measured from the layout" if measured else "* coil device and geometry from the kit's KLayout LVS deck",
        "* winding traced through TopMetal2, TopVia2 and TopMetal1; substrate network from micqo/coil/model.py",
        *[f"* note: {note}" for note in notes],
        f".subckt {cell} {' '.join(ports)}",
        f"XL1 {' '.join(nets)} inductor3 w={device.w:.4f}u s={device.s:.4f}u d={device.d:.4f}u nr_r={device.nr_r}"
        f" csub=0{breaks}",
        f"Cox_LA {la} sil {network['c_la']:.6g}",
        f"Cox_LC {lc} sil {network['c_lc']:.6g}",
        f"Cox_LB {lb} sil {network['c_lb']:.6g}",
        f"Rsub sil {ground} {network['r_sub']:.6g}",
        f"Csi sil {ground} {network['c_si']:.6g}",
        ".ends",
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def extract_coil(cell: str, ports, gds: Path, out: Path, run_dir: Path):
    """Our netlist of one coil cell: the kit deck's device, our winding trace and the substrate network.

    ports lists the cell's LA, LB, LC and GND port names in that order. Returns the path, the device and
    the notes written into the netlist.
    """
    from micqo.coil.trace import TraceError, read_winding

    netlist = run_kit_lvs(gds, cell, run_dir)
    devices = parse_coils(netlist, cell)
    try:
        winding = read_winding(gds, cell)
        opened = winding.open_halves()
    except TraceError as error:
        raise ExtractionError(f"{cell}: {error}") from None
    notes = []
    if len(devices) == 1:
        device = devices[0]
    elif not devices and opened:
        measured = winding.geometry()
        la, lb, lc, ground = ports
        device = CoilDevice((la, lc, lb, ground), measured["w"], measured["s"], measured["d"], measured["nr_r"])
        notes.append("the kit's deck extracts no inductor3, because the break isolates a port; "
                     "w, s, d and nr_r are measured from the inductor marker and the drawn winding")
    else:
        raise ExtractionError(f"{cell}: the kit's deck found {len(devices)} inductor3 devices, expected one")
    for half in sorted(opened):
        notes.append(f"half {half} of the drawn winding is open, carried as open_{half.lower()}=1")
    path = write_extracted(cell, ports, device, out, gds, opened, notes, measured=not devices)
    return path, device, notes


# MIXED CELLS
VARACTOR_MODEL = "sg13_lv_nmos"


@dataclass
class PlacedCoil:
    instance: str  # schematic instance, xtank_i
    nets: tuple  # LA, LC, LB, substrate as the schematic wires them
    opened: tuple = field(default_factory=tuple)  # open halves from the winding trace, "A" and "B"


@dataclass
class Element:
    name: str
    nodes: list
    model: str  # subcircuit or model of an X line, "" for C and R
    tokens: list  # the whole line, split


def _logical_lines(text: str, where: str):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ExtractionError(f"{where}: continuation line with nothing to continue: {stripped}")
            lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped)
    return lines


def _parameter(tokens, name):
    for token in tokens:
        key, _, value = token.partition("=")
        if value and key.lower() == name:
            return value.strip("'\"{}")
    return None


def _element(line: str, where: str):
    tokens = line.split()
    kind = tokens[0][0].upper()
    if kind == "X":
        first = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
        if first < 3:
            raise ExtractionError(f"{where}: instance without nodes or subcircuit: {line}")
        return Element(tokens[0], tokens[1:first - 1], tokens[first - 1], tokens)
    if kind in "CR":
        if len(tokens) < 4 or "=" in "".join(tokens[:4]):
            raise ExtractionError(f"{where}: element without two nodes and a value: {line}")
        return Element(tokens[0], tokens[1:3], "", tokens)
    raise ExtractionError(f"{where}: unexpected line: {line}")


def _subcircuits(text: str, where: str):
    """Every .subckt of a netlist as name -> (ports, elements); lines outside them must be .end."""
    found = {}
    current = None
    for line in _logical_lines(text, where):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            if len(tokens) < 2 or current is not None:
                raise ExtractionError(f"{where}: unexpected .subckt line: {line}")
            if tokens[1] in found:
                raise ExtractionError(f"{where}: subcircuit {tokens[1]} is defined twice")
            current = tokens[1]
            found[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif word == ".ends":
            if current is None:
                raise ExtractionError(f"{where}: .ends outside a subcircuit")
            current = None
        elif word == ".end" and current is None:
            continue
        elif current is None:
            raise ExtractionError(f"{where}: unexpected line outside the subcircuits: {line}")
        else:
            found[current][1].append(_element(line, f"{where}, {current}"))
    if current is not None:
        raise ExtractionError(f"{where}: subcircuit {current} has no .ends")
    return found


def _fingers(element: Element):
    try:
        return int(round(float(_parameter(element.tokens, "ng") or 1) * float(_parameter(element.tokens, "m") or 1)))
    except ValueError:
        raise ExtractionError(f"unreadable ng or m on {' '.join(element.tokens)}") from None


def _is_varactor(element: Element, control: str):
    if element.model.lower() != VARACTOR_MODEL:
        return False
    if len(element.nodes) != 4:
        raise ExtractionError(f"{VARACTOR_MODEL} without four terminals: {' '.join(element.tokens)}")
    drain, _, source, _ = element.nodes
    return drain.lower() == source.lower() == control.lower()


def coil_devices(netlist: str, cell: str):
    """inductor3 devices of the kit deck's netlist of a cell that holds coils among other devices.

    Other devices are passed over. A coil's substrate on an unnamed net that ptap1 ties to one named net
    alone is reported on that net, as the schematic and Magic take the substrate for it.
    """
    where = f"{cell}: the deck's netlist"
    current = None
    found = False
    lines = []
    for line in _logical_lines(netlist, where):
        word = line.split()[0].upper()
        if word == ".SUBCKT":
            current = (line.split()[1:2] or [""])[0]
            found = found or current == cell
        elif word == ".ENDS":
            current = None
        elif current is None:
            if word != ".END":
                raise ExtractionError(f"{where} has a line outside its subcircuits: {line}")
        elif current == cell:
            lines.append(line.replace("\\", ""))
    if not found:
        raise ExtractionError(f"{where} holds no subcircuit {cell}")

    ties = {}
    for line in lines:
        tokens = line.split()
        if tokens[0].upper().startswith("R") and len(tokens) >= 4 and tokens[3].lower() == "ptap1":
            for net, other in ((tokens[1], tokens[2]), (tokens[2], tokens[1])):
                if net.startswith("$") and not other.startswith("$"):
                    ties.setdefault(net, set()).add(other)

    devices = []
    for line in lines:
        tokens = line.split()
        mentioned = any(token.lower() == "inductor3" for token in tokens)
        if not mentioned and not tokens[0].upper().startswith("L"):
            continue
        match = DEVICE.match(line)
        if not match:
            raise ExtractionError(f"{where}: unreadable inductor line: {line}")
        nets = list(match.group(1).split())
        parameters = {name.lower(): (number, prefix) for name, number, prefix in PARAMETER.findall(match.group(2))}
        missing = {"w", "s", "d", "nr_r"} - set(parameters)
        if len(nets) != 4 or missing:
            raise ExtractionError(f"{where}: inductor3 line lacks terminals or {sorted(missing)}: {line}")
        if len(ties.get(nets[3], ())) == 1:
            nets[3] = next(iter(ties[nets[3]]))
        devices.append(CoilDevice(
            nets=tuple(nets),
            w=_value(parameters["w"]) * 1e6,
            s=_value(parameters["s"]) * 1e6,
            d=_value(parameters["d"]) * 1e6,
            nr_r=int(round(float(parameters["nr_r"][0]))),
            name=tokens[0],
        ))
    return devices


def schematic_varactors(netlists, cell: str, control: str = "VCTRL"):
    """Gate fingers (ng times m) of the MOS varactors under cell whose drain and source reach its control port.

    netlists are the texts of the schematic files; subcircuits not found there, the kit's and the coils',
    are leaves.
    """
    library = {}
    for text in netlists:
        for name, body in _subcircuits(text, "schematic").items():
            library[name.lower()] = body
    if cell.lower() not in library:
        raise ExtractionError(f"the schematic holds no subcircuit {cell}")
    if control not in library[cell.lower()][0]:
        raise ExtractionError(f"{cell} has no port {control}")

    def count(name, mapping, path, depth):
        if depth > 20:
            raise ExtractionError(f"{cell}: subcircuits nested past 20 levels at {path}")
        total = 0
        for element in library[name][1]:
            nodes = [mapping.get(node, f"{path}/{node}") for node in element.nodes]
            child = element.model.lower()
            if child in library:
                ports = library[child][0]
                if len(ports) != len(nodes):
                    raise ExtractionError(f"{cell}: {path}/{element.name} wires {len(nodes)} nodes to the "
                                          f"{len(ports)} ports of {element.model}")
                total += _fingers(element) * count(child, dict(zip(ports, nodes)), f"{path}/{element.name}",
                                                   depth + 1)
            elif _is_varactor(Element(element.name, nodes, element.model, element.tokens), control):
                total += _fingers(element)
        return total

    ports = library[cell.lower()][0]
    return count(cell.lower(), {port: port for port in ports}, cell, 0)


def varactor_rfmode(netlist: str, expected=None, control: str = "VCTRL"):
    """Check that every MOS varactor on the control net carries rfmode=1 and return their gate fingers."""
    bodies = _subcircuits(netlist, "netlist")
    if not bodies:
        raise ExtractionError("the netlist holds no subcircuit")
    total = 0
    for name, (_, elements) in bodies.items():
        for element in elements:
            if not _is_varactor(element, control):
                continue
            if _parameter(element.tokens, "rfmode") != "1":
                raise ExtractionError(f"{name}: varactor {element.name} lacks rfmode=1")
            total += _fingers(element)
    if total == 0:
        raise ExtractionError(f"no {VARACTOR_MODEL} varactor with drain and source on {control}")
    if expected is not None and total != expected:
        raise ExtractionError(f"{total} varactor fingers on {control}, the schematic has {expected}")
    return total


def _part_net(name: str, nets, where: str):
    """The coil-free extraction's spelling of a deck net; the deck joins every label of a net (IP|LA)."""
    found = {nets[part.lower()] for part in name.split("|") if part.lower() in nets}
    if not found and name.startswith("$"):
        raise ExtractionError(f"{where}: net {name} has no label in the kit deck's netlist, so it can't be found "
                              f"in the coil-free extraction; label the coil's lead in the top cell")
    if not found:
        raise ExtractionError(f"{where}: net {name} has no net of that name in the coil-free extraction")
    if len(found) > 1:
        raise ExtractionError(f"{where}: net {name} names {len(found)} nets of the coil-free extraction: "
                              f"{sorted(found)}")
    return found.pop()


@dataclass
class Transistor:
    path: str  # schematic path, upper case: XMTAIL0
    nodes: tuple  # drain, gate, source, bulk as Magic names the nets
    w: float  # um, all fingers
    l: float
    ng: int


def _finger_key(nodes, tokens):
    """A MOS finger by its nets, drain and source alike, and its size in nm."""
    drain, gate, source, bulk = (node.lower() for node in nodes)
    size = tuple(round(spice_value(_parameter(tokens, name)) * 1e9) for name in ("w", "l"))
    return frozenset((drain, source)), gate, bulk, size


def _joined(members, transistor):
    """The fingers of one schematic MOS that Magic split, as that device again, under its schematic name."""
    first = members[0]
    totals = {name: sum(spice_value(_parameter(element.tokens, name) or "0") for element in members)
              for name in ("ad", "as", "pd", "ps")}
    kept = [token for token in first.tokens[first.tokens.index(first.model) + 1:]
            if token.partition("=")[0].lower() not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m")]
    return " ".join([transistor.path, *transistor.nodes, first.model, f"w={transistor.w:.6g}u",
                     f"l={transistor.l:.6g}u", f"ng={transistor.ng}",
                     *(f"{name}={value:.6g}" for name, value in totals.items()), *kept])


def schematic_transistors(texts, cell: str, control: str = "VCTRL"):
    """The schematic's multi-finger MOS under cell that are not varactors, with Magic's flat net names."""
    library = {}
    for text in texts:
        for name, body in _subcircuits(text, "schematic").items():
            library[name.lower()] = body
    if cell.lower() not in library:
        raise ExtractionError(f"the schematic holds no subcircuit {cell}")
    found = []

    def walk(name, mapping, path):
        for element in library[name][1]:
            nodes = [mapping.get(node.lower(), f"{path.replace('.', '_')}_{node}".lower() if path else node.lower())
                     for node in element.nodes]
            model = element.model.lower()
            where = f"{path}.{element.name}" if path else element.name
            if model in library and model not in KIT_DEVICES:
                walk(model, dict(zip([port.lower() for port in library[model][0]], nodes)), where.lower())
            elif model == VARACTOR_MODEL and not _is_varactor(element, control):
                ng = int(float(_parameter(element.tokens, "ng") or 1))
                if ng > 1:
                    found.append(Transistor(where.upper(), tuple(nodes),
                                            spice_value(_parameter(element.tokens, "w")) * 1e6,
                                            spice_value(_parameter(element.tokens, "l")) * 1e6, ng))

    walk(cell.lower(), {}, "")
    return found


def _regrouped(group, fingers, cell):
    """One-finger varactors that Magic split off, joined again into devices of the schematic's fingers.

    The kit's rfmode=1 card is written per device, with its gate network and overlap per finger count,
    so two one-finger devices are not one two-finger device. Parallel fingers on the same nets are alike,
    so any grouping of them gives the same netlist.
    """
    if len(group) % fingers:
        names = " ".join(element.name for element in group)
        raise ExtractionError(f"{cell}: {len(group)} one-finger varactors ({names}) don't group into devices of "
                              f"{fingers} fingers")
    lines = []
    for start in range(0, len(group), fingers):
        members = group[start:start + fingers]
        first = members[0]
        width = sum(spice_value(_parameter(element.tokens, "w")) for element in members)
        totals = {}
        for name in ("ad", "as", "pd", "ps"):
            totals[name] = sum(spice_value(_parameter(element.tokens, name) or "0") for element in members)
        kept = [token for token in first.tokens[first.tokens.index(first.model) + 1:]
                if token.partition("=")[0].lower() not in ("w", "ng", "ad", "as", "pd", "ps", "rfmode", "m")]
        lines.append(" ".join([first.name, *first.nodes, first.model, f"w={width * 1e6:.6g}u", f"ng={fingers}",
                               *(f"{name}={value:.6g}" for name, value in totals.items()), *kept, "rfmode=1"]))
    return lines


def spice_value(text):
    """A SPICE number with its scale letter: 2.5u, 0.13373n, 1.13488m, 0."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgt]?)", text.strip().lower())
    if not match:
        raise ExtractionError(f"unreadable number {text!r}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
             "t": 1e12}[match.group(2)]
    try:
        return float(match.group(1)) * scale
    except ValueError:
        raise ExtractionError(f"unreadable number {text!r}") from None


def join_extraction(cell: str, ports, magic: str, devices, coils, varactors: int, out: Path,
                    control: str = "VCTRL", inner: str = "XL1", source: str = "", fingers: int = 1,
                    schematic=None, transistors=()):
    """Our netlist of a cell holding coils: Magic's extraction of its coil-free copy, plus each coil.

    devices come from coil_devices on the kit deck's netlist of the cell, coils name the schematic's coil
    instances with their nets, and varactors is the schematic's count of varactor fingers. Each coil is
    written as instance.inner (XTANK_I.XL1), so the bench's L.XDUT.XTANK_I.XL1.L_A reaches it here as
    it does in the schematic.
    """
    from micqo.coil.spice import substrate_network

    parts = _subcircuits(magic, "the coil-free extraction")
    if len(parts) != 1:
        raise ExtractionError(f"{cell}: the coil-free extraction holds {len(parts)} subcircuits, expected one")
    (part, (part_ports, elements)), = parts.items()
    if list(part_ports) != list(ports):
        raise ExtractionError(f"{cell}: {part} has ports {' '.join(part_ports)}, expected {' '.join(ports)}")
    if not isinstance(varactors, int) or varactors < 1:
        raise ExtractionError(f"{cell}: the schematic's varactor count must be a positive whole number, "
                              f"not {varactors!r}")

    # nets and names of the coil-free part
    nets = {}
    names = set()
    for element in elements:
        if element.name.lower() in names:
            raise ExtractionError(f"{cell}: {part} names {element.name} twice")
        names.add(element.name.lower())
        for node in element.nodes:
            nets.setdefault(node.lower(), node)
    for port in ports:
        nets.setdefault(port.lower(), port)

    # coils to schematic instances
    wanted = {}
    for coil in coils:
        if len(coil.nets) != 4:
            raise ExtractionError(f"{cell}: coil {coil.instance} needs LA, LC, LB and substrate nets")
        unknown = set(coil.opened) - {"A", "B"}
        if unknown:
            raise ExtractionError(f"{cell}: {coil.instance} has no half {sorted(unknown)}; the halves are A and B")
        for net in coil.nets:
            if net.lower() not in nets:
                raise ExtractionError(f"{cell}: net {net} of coil {coil.instance} is not a net of {part}")
        key = tuple(net.lower() for net in coil.nets)
        if key in wanted:
            raise ExtractionError(f"{cell}: coils {wanted[key].instance} and {coil.instance} share nets {coil.nets}")
        wanted[key] = coil
    placed = {}
    for device in devices:
        where = f"{cell}: inductor3 {device.name or '?'}"
        mapped = tuple(_part_net(net, nets, where) for net in device.nets)
        coil = wanted.get(tuple(net.lower() for net in mapped))
        if coil is None:
            raise ExtractionError(f"{where} on {' '.join(mapped)} (LA LC LB substrate) matches no coil of the "
                                  f"schematic")
        if coil.instance in placed:
            raise ExtractionError(f"{where} is a second device on the nets of {coil.instance}")
        placed[coil.instance] = (device, mapped)
    missing = [coil.instance for coil in coils if coil.instance not in placed]
    if missing:
        raise ExtractionError(f"{cell}: the kit deck's netlist has no inductor3 for {', '.join(missing)}")

    # varactors get rfmode=1, which Magic's netlist may lack, and their fingers back
    body = []
    found = 0
    singles = {}
    split = {}
    for element in elements:
        tokens = element.tokens
        if transistors and element.model.lower() == VARACTOR_MODEL and not _is_varactor(element, control) \
                and _parameter(tokens, "ng") is None:
            split.setdefault(_finger_key(element.nodes, tokens), []).append(element)
            continue
        if _is_varactor(element, control):
            found += _fingers(element)
            if fingers > 1 and _fingers(element) == 1:
                key = (element.nodes[1].lower(), element.nodes[3].lower(), _parameter(tokens, "l"),
                       _parameter(tokens, "w"))
                singles.setdefault(key, []).append(element)
                continue
            tokens = [token for token in tokens if token.partition("=")[0].lower() != "rfmode"] + ["rfmode=1"]
        body.append(" ".join(tokens))
    for group in singles.values():
        body += _regrouped(group, fingers, cell)
    for transistor in transistors:
        group = split.get(_finger_key(transistor.nodes, [f"w={transistor.w / transistor.ng}u",
                                                         f"l={transistor.l}u"]), [])
        if len(group) < transistor.ng:
            raise ExtractionError(f"{cell}: Magic's part has {len(group)} fingers for {transistor.path}, "
                                  f"which has {transistor.ng}")
        members = [group.pop() for _ in range(transistor.ng)]
        body.append(_joined(members, replace(transistor, nodes=tuple(nets.get(node, node)
                                                                       for node in transistor.nodes))))
    for group in split.values():
        body += [" ".join(element.tokens) for element in group]
    if schematic is not None:
        used = set(names)
        body = [_named(line, schematic, used) for line in body]
    if found != varactors:
        raise ExtractionError(f"{cell}: {part} has {found} varactor fingers on {control}, the schematic has "
                              f"{varactors}")

    # coils and their substrate networks
    header = [f"* {cell}, joined by micqo extract: Magic's netlist of {part}{' from ' + source if source else ''},",
              "* the kit deck's inductor3 devices and our substrate network for each coil"]
    lines = []
    for coil in coils:
        device, (la, lc, lb, ground) = placed[coil.instance]
        network = substrate_network(device.geometry())
        suffix = coil.instance.lower().removeprefix("x")
        silicon = f"sil_{suffix}"
        breaks = "".join(f" open_{half.lower()}=1" for half in sorted(coil.opened))
        header.append(f"* {coil.instance}: {device.name} on {la} {lc} {lb} {ground}"
                      + "".join(f", half {half} open" for half in sorted(coil.opened)))
        added = [
            f"{coil.instance}.{inner}".upper() + f" {la} {lc} {lb} {ground} inductor3 w={device.w:.4f}u "
            f"s={device.s:.4f}u d={device.d:.4f}u nr_r={device.nr_r} csub=0{breaks}",
            f"Cox_LA_{suffix} {la} {silicon} {network['c_la']:.6g}",
            f"Cox_LC_{suffix} {lc} {silicon} {network['c_lc']:.6g}",
            f"Cox_LB_{suffix} {lb} {silicon} {network['c_lb']:.6g}",
            f"Rsub_{suffix} {silicon} {ground} {network['r_sub']:.6g}",
            f"Csi_{suffix} {silicon} {ground} {network['c_si']:.6g}",
        ]
        if silicon.lower() in nets:
            raise ExtractionError(f"{cell}: {part} already has a net {silicon}")
        for line in added:
            name = line.split()[0].lower()
            if name in names:
                raise ExtractionError(f"{cell}: {part} already has an element {line.split()[0]}")
            names.add(name)
        lines += added

    text = "\n".join([*header, f".subckt {cell} {' '.join(ports)}", *body, *lines, f".ends {cell}", ""])
    varactor_rfmode(text, varactors, control)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# QVCO
QVCO_PORTS = ("VDD", "GND", "IREF", "VCTRL", "IP", "IN", "QP", "QN")
QVCO_COILS = {  # schematic instance: coil cell in qvco.gds, nets LA LC LB substrate
    "xtank_i": ("qvco_tank_i", ("IP", "VDD", "IN", "GND")),
    "xtank_q": ("qvco_tank_q", ("QP", "VDD", "QN", "GND")),
    "xcouple": ("qvco_couple", ("EI", "TAIL", "EQ", "GND")),
}


def coil_free_schematic(text: str, cell: str, instances, name: str):
    """The schematic of a cell without its coil instances, renamed; the nets keep their names."""
    lines = []
    skipping = False
    inside = False
    removed = set()
    for line in text.splitlines():
        stripped = line.strip()
        words = stripped.split()
        if stripped.startswith("+") or (skipping and stripped.startswith("*")):
            if not skipping:
                lines.append(line)
            continue
        skipping = False
        if words and words[0].upper() == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                line = line.replace(cell, name, 1)
        elif words and words[0].upper() == ".ENDS" and inside:
            line = f".ENDS {name}" if len(words) > 1 else line
            inside = False
        elif inside and words and words[0].lower() in instances:
            removed.add(words[0].lower())
            skipping = True
            continue
        lines.append(line)
    missing = set(instances) - removed
    if missing:
        raise ExtractionError(f"{cell}: the schematic has no coil instance {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def schematic_fingers(texts, cell: str, control: str = "VCTRL"):
    """The finger count of the schematic's varactors in cell; they must all have the same."""
    for text in texts:
        parts = _subcircuits(text, "schematic")
        if cell in parts:
            counts = {int(float(_parameter(element.tokens, "ng") or 1)) for element in parts[cell][1]
                      if _is_varactor(element, control)}
            if len(counts) != 1:
                raise ExtractionError(f"{cell}: the schematic's varactors have finger counts {sorted(counts)}")
            return counts.pop()
    raise ExtractionError(f"the schematic holds no subcircuit {cell}")


KIT_DEVICES = ("npn13g2", "sg13_lv_nmos", "cap_cmim", "rppd", "rhigh")
UNPOLAR = ("rppd", "rhigh")  # two ends alike; the third terminal is the substrate


def schematic_devices(texts, cell: str):
    """The kit devices under cell by their schematic paths, keyed by model and flat nets as Magic names them.

    A net inside an instance x1 is x1_net, as signoff extract writes it; nets are compared in lower case.
    """
    library = {}
    for text in texts:
        for name, body in _subcircuits(text, "schematic").items():
            library[name.lower()] = body
    if cell.lower() not in library:
        raise ExtractionError(f"the schematic holds no subcircuit {cell}")
    found = {}

    def walk(name, mapping, path, depth):
        if depth > 20:
            raise ExtractionError(f"the schematic nests {name} too deep")
        for element in library[name][1]:
            nodes = [mapping.get(node.lower(), f"{path.replace('.', '_')}_{node}".lower() if path else node.lower())
                     for node in element.nodes]
            model = element.model.lower()
            where = f"{path}.{element.name}" if path else element.name
            if model in library and model not in KIT_DEVICES:
                ports = [port.lower() for port in library[model][0]]
                walk(model, dict(zip(ports, nodes)), where.lower(), depth + 1)
            elif model in KIT_DEVICES:
                found.setdefault((model, tuple(nodes)), []).append(where.upper())

    walk(cell.lower(), {}, "", 0)
    return found


def _named(line: str, devices, used):
    """A device line of Magic's part under its schematic path where one fits, so that bench probes reach it."""
    element = _element(line, "the joined netlist")
    model = element.model.lower()
    if model not in KIT_DEVICES:
        return line
    # Magic splits a MOS into its fingers; a finger is not the schematic's device, so it keeps Magic's name
    if model == "sg13_lv_nmos" and _parameter(element.tokens, "ng") is None:
        return line
    nodes = tuple(node.lower() for node in element.nodes)
    keys = [(model, nodes)]
    if model in UNPOLAR:
        keys.append((model, (nodes[1], nodes[0], *nodes[2:])))
    for key in keys:
        paths = devices.get(key)
        if paths:
            name = paths.pop(0)
            if name.lower() in used:
                raise ExtractionError(f"the joined netlist already has an element {name}")
            used.add(name.lower())
            return " ".join([name, *element.tokens[1:]])
    return line


def _magic_part(parts: Path, cell: str, out: Path):
    """signoff extract on the coil-free copy; the netlist it writes."""
    if not shutil.which("signoff"):
        raise ExtractionError("signoff is not on PATH, so Magic can't extract the coil-free copy")
    result = subprocess.run(["signoff", "extract", str(parts), cell], capture_output=True, text=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(result.stdout + result.stderr)
    netlist = Path("build") / "extracted" / f"{cell}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise ExtractionError(f"signoff extract of {cell} failed (exit {result.returncode}), see {out}")
    return netlist.read_text()


def _on_net(device: CoilDevice, net: str):
    """Whether the deck's coil has its LA on net; the deck joins a net's labels with |."""
    return net.lower() in {part.lower() for part in device.nets[0].split("|")}


def extract_qvco(build: Path, netlists: Path, parts: Path):
    """Our netlist of qvco: Magic's part from the coil-free copy, the coils from the kit deck and our trace."""
    from micqo.coil.trace import TraceError, read_winding

    gds = build / "gds" / "qvco.gds"
    schematic = build / "extract" / "schematic"
    schematic.mkdir(parents=True, exist_ok=True)
    texts = []
    for name in ("qvco", "vco_core"):
        path = netlists / f"{name}.spice"
        if not path.is_file():
            raise ExtractionError(f"no schematic at {path}: run micqo netlist first")
        texts.append(path.read_text())
    (schematic / "qvco_nocoil.spice").write_text(coil_free_schematic(texts[0], "qvco", QVCO_COILS, "qvco_nocoil"))
    (schematic / "vco_core.spice").write_text(texts[1])
    magic = _magic_part(parts, "qvco_nocoil", build / "extract" / "qvco_nocoil.log")

    devices = coil_devices(run_kit_lvs(gds, "qvco", build / "extract" / "qvco"), "qvco")
    coils = []
    notes = []
    for instance, (cell, nets) in QVCO_COILS.items():
        try:
            winding = read_winding(gds, cell)
            opened = tuple(sorted(winding.open_halves()))
        except TraceError as error:
            raise ExtractionError(f"qvco: {cell}: {error}") from None
        coils.append(PlacedCoil(instance, nets, opened))
        for half in opened:
            notes.append(f"{instance}: half {half} of the drawn winding is open, carried as open_{half.lower()}=1")
        if opened and not any(_on_net(device, nets[0]) for device in devices):
            measured = winding.geometry()
            devices.append(CoilDevice(nets, measured["w"], measured["s"], measured["d"], measured["nr_r"], "measured"))
            notes.append(f"{instance}: the kit's deck extracts no inductor3, because the break isolates a port; "
                         "w, s, d and nr_r are measured from the inductor marker and the drawn winding")
    varactors = schematic_varactors(texts, "qvco")
    out = build / "extracted" / "qvco.spice"
    fingers = schematic_fingers(texts, "vco_core")
    join_extraction("qvco", QVCO_PORTS, magic, devices, coils, varactors, out, source=str(gds), fingers=fingers,
                    schematic=schematic_devices(texts, "qvco"), transistors=schematic_transistors(texts, "qvco"))
    return out, notes
