import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

TANKS = {"I": ("IP", "IN"), "Q": ("QP", "QN")}  # positive and negative node of each tank
TANK_NODES = ("IP", "IN", "QP", "QN")
TAIL = "tail"
AREA_TOLERANCE = 0.02  # design area against the drawn bounding box
DESIGN_INDUCTANCE_TOLERANCE = 0.01  # the design's k against its own dipole estimate
STATED = ("wiring_ff", "asymmetry_ff", "tail_wiring_ff", "coupling_factor", "core_um2")

# micqo extract writes each coil's substrate network as Cox_L[ABC]_<coil> and Csi_<coil> on a node sil_<coil>.
# Those belong to the coil model, so either sign keeps a capacitor out of the wiring.
COIL_NETWORK = re.compile(r"c(ox_l[abc]|si)_", re.IGNORECASE)
SILICON = "sil_"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
NODE_COUNTS = {"R": 2, "L": 2, "D": 2, "M": 4}  # X lines carry their own count


class AllowanceError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farad: float


@dataclass(frozen=True)
class Extraction:
    path: Path
    cell: str
    nets: dict  # lower case to the netlist's spelling
    wiring: tuple  # Magic's capacitors, coil networks left out

    def net(self, name):
        spelling = self.nets.get(name.lower())
        if spelling is None:
            raise AllowanceError(f"{self.path}: subcircuit {self.cell} has no net {name}")
        return spelling


@dataclass(frozen=True)
class Coupling:
    placed_mutual: float  # H, differential, tank I to tank Q
    dipole_mutual: float  # H, at the design's tank spacing
    inductance: float  # H, the tank coil as the design's k takes it
    design_k: float

    @property
    def factor(self):
        return abs(self.placed_mutual) / self.dipole_mutual

    @property
    def placed_k(self):
        return abs(self.placed_mutual) / self.inductance

    @property
    def dipole_k(self):
        return self.dipole_mutual / self.inductance


@dataclass(frozen=True)
class Row:
    name: str
    stated: float
    measured: float
    unit: str
    holds: bool
    rule: str
    note: str = ""


# NETLIST
def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def _logical_lines(text, path):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise AllowanceError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


def _nodes(tokens, number, path):
    kind = tokens[0][0].upper()
    if kind == "X":
        first = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
        if first < 3:
            raise AllowanceError(f"{path}:{number}: instance without nodes and subcircuit: {' '.join(tokens)}")
        return tokens[1:first - 1]
    count = NODE_COUNTS.get(kind)
    if count is None:
        raise AllowanceError(f"{path}:{number}: unexpected element in an extraction: {' '.join(tokens)}")
    if len(tokens) < count + 2:
        raise AllowanceError(f"{path}:{number}: {tokens[0]} lacks nodes or a value: {' '.join(tokens)}")
    return tokens[1:count + 1]


def _capacitor(tokens, number, path):
    line = " ".join(tokens)
    if len(tokens) < 4 or any("=" in token for token in tokens[:4]):
        raise AllowanceError(f"{path}:{number}: capacitor line without two nodes and a value: {line}")
    try:
        farad = spice_number(tokens[3])
    except ValueError:
        raise AllowanceError(f"{path}:{number}: capacitor value {tokens[3]!r} is not a number: {line}") from None
    if not math.isfinite(farad) or farad < 0:
        raise AllowanceError(f"{path}:{number}: capacitor value {tokens[3]} is not a capacitance: {line}")
    return Capacitor(tokens[0], tokens[1], tokens[2], farad)


def read_extraction(path, cell="qvco"):
    """Nets and wiring capacitors of one subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise AllowanceError(f"no extracted netlist at {path}: run micqo extract")

    # the cell's lines
    ports, elements = None, []
    inside = False
    for number, line in _logical_lines(path.read_text(), path):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if len(tokens) < 2:
                raise AllowanceError(f"{path}:{number}: .subckt without a name")
            if inside:
                raise AllowanceError(f"{path}:{number}: .subckt inside {cell}")
            if tokens[1].lower() == cell.lower():
                if ports is not None:
                    raise AllowanceError(f"{path}:{number}: subcircuit {cell} is defined twice")
                ports = [token for token in tokens[2:] if "=" not in token]
                inside = True
        elif word == ".ends":
            inside = False
        elif inside:
            elements.append((number, tokens))
    if ports is None:
        raise AllowanceError(f"{path} holds no subcircuit {cell}")
    if inside:
        raise AllowanceError(f"{path}: subcircuit {cell} has no .ends")

    # nets and Magic's capacitors
    nets = {port.lower(): port for port in ports}
    wiring = []
    for number, tokens in elements:
        if tokens[0].startswith("."):
            raise AllowanceError(f"{path}:{number}: unexpected line inside {cell}: {' '.join(tokens)}")
        if tokens[0][0].upper() != "C":
            for node in _nodes(tokens, number, path):
                nets.setdefault(node.lower(), node)
            continue
        capacitor = _capacitor(tokens, number, path)
        for node in (capacitor.first, capacitor.second):
            nets.setdefault(node.lower(), node)
        on_silicon = any(node.lower().startswith(SILICON) for node in (capacitor.first, capacitor.second))
        if COIL_NETWORK.match(capacitor.name) or on_silicon:
            continue
        wiring.append(capacitor)
    if not wiring:
        raise AllowanceError(f"{path}: subcircuit {cell} carries no wiring capacitance; was it extracted "
                             f"without parasitics?")
    return Extraction(path, cell, nets, tuple(wiring))


# WIRING
def node_wiring(extraction, net):
    """Wiring capacitance on a net in F; a capacitor between two nets counts in full on each of them."""
    spelling = extraction.net(net).lower()
    total = 0.0
    for capacitor in extraction.wiring:
        ends = (capacitor.first.lower(), capacitor.second.lower())
        if spelling in ends and ends[0] != ends[1]:
            total += capacitor.farad
    return total


def between(extraction, first, second):
    """Wiring capacitance from one net straight to another, in F."""
    pair = {extraction.net(first).lower(), extraction.net(second).lower()}
    return sum(capacitor.farad for capacitor in extraction.wiring
               if {capacitor.first.lower(), capacitor.second.lower()} == pair)


def tank_wiring(extraction):
    return {node: node_wiring(extraction, node) for node in TANK_NODES}


def largest(values):
    """Name and value of the largest entry; on a tie the first one."""
    if not values:
        raise AllowanceError("nothing to pick the largest of")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def tank_capacitance(extraction, positive, negative):
    """Wiring capacitance across one tank, as the coil sees it, in F.

    Each node's wiring sits in series with the other's, C/4 of the pair's sum for near equal nodes. The
    capacitor straight across the tank carries twice the swing, so it counts in full: half of it is already
    in the node sums, which count it on both nodes.
    """
    nodes = node_wiring(extraction, positive) + node_wiring(extraction, negative)
    return nodes / 4 + between(extraction, positive, negative) / 2


def tank_asymmetry(extraction):
    """Tank I's wiring capacitance against tank Q's, across each tank as tank_capacitance gives it, in F.

    The sizer's asymmetry_ff is this difference: coupling.tank_mismatch moves f0 by f dC / 2C with C the
    tank's differential capacitance, 1 / (w^2 L) of the coil's differential inductance.
    """
    capacitance = {name: tank_capacitance(extraction, *nodes) for name, nodes in TANKS.items()}
    return abs(capacitance["I"] - capacitance["Q"]), capacitance


def tail_wiring(extraction):
    return node_wiring(extraction, TAIL)


# COUPLING
def differential_mutual(matrix):
    """Tank-to-tank mutual of the differential drive from qvco_mutuals' 2x2 of halves, in H.

    Both halves are taken along the current from LA to LB, so the loop current runs through A and then B
    and the four mutuals add with their own signs. This is what the bench decks' K lines carry.
    """
    try:
        values = [float(matrix[i][j]) for i in range(2) for j in range(2)]
    except (TypeError, IndexError, ValueError):
        raise AllowanceError(f"half-to-half mutuals must be a 2x2 of numbers, not {matrix!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise AllowanceError(f"half-to-half mutuals {values} are not all finite")
    return sum(values)


def tank_coupling(design, gds, stated_factor):
    """The tanks' coupling from the filament sum of the coils as placed, against the design's dipole estimate."""
    from micqo.coupling import qvco_mutuals
    from micqo.design import load
    from micqo.equations import area as floor

    coils, data = load(Path(design))
    tank, couple = coils["tank_coil"].geometry, coils["couple_coil"].geometry
    try:
        qvco = data["qvco"]
        gap = float(qvco["parameters"]["coil_gap_um"])
        spacing = float(qvco["tank_spacing_um"])
        design_k = float(qvco["tank_coupling_k"])
        target = float(data["cells"]["tank_coil"]["target_nh"]) * 1e-9
    except (KeyError, TypeError, ValueError) as error:
        raise AllowanceError(f"{design} lacks the tank coupling's inputs: {error}") from None
    if design_k <= 0 or stated_factor <= 0:
        raise AllowanceError(f"tank_coupling_k {design_k} and coupling_factor {stated_factor} must be positive")

    # The design's k must come back from its own dipole and the stated factor; otherwise it was sized with
    # another factor or coil, and the measured factor would be taken against the wrong estimate.
    dipole = floor.dipole_coupling(tank, 1.0, spacing)  # k over 1 H is M
    inductance = dipole * stated_factor / design_k
    if abs(inductance / target - 1) > DESIGN_INDUCTANCE_TOLERANCE:
        raise AllowanceError(f"{design}: tank_coupling_k {design_k} is not the dipole estimate times "
                             f"coupling_factor {stated_factor} for the tank coil of {target * 1e9:.4f} nH "
                             f"(it implies {inductance * 1e9:.4f} nH)")

    placed = differential_mutual(qvco_mutuals(tank, couple, gap, gds)[("tank_i", "tank_q")])
    return Coupling(placed, dipole, inductance, design_k)


# AREA
def layout_box(gds, cell="qvco"):
    """Width and height in um of a cell's bounding box in a GDS."""
    from micqo.layout.gds import read_cell

    gds = Path(gds)
    _, top = read_cell(gds, cell, AllowanceError, hint=": run micqo layout")
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise AllowanceError(f"cell {cell} of {gds} is empty")
    return box.width(), box.height()


def area_difference(design_um2, box_um2):
    """Design area over the drawn bounding box, less one."""
    if box_um2 <= 0:
        raise AllowanceError(f"bounding box of {box_um2} um2")
    return design_um2 / box_um2 - 1


# STATED ALLOWANCES
def read_allowances(spec):
    spec = Path(spec)
    if not spec.is_file():
        raise AllowanceError(f"no specification at {spec}")
    try:
        data = tomllib.loads(spec.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AllowanceError(f"{spec} is not TOML: {error}") from None
    section = data.get("allowances")
    if not isinstance(section, dict):
        raise AllowanceError(f"{spec} has no [allowances]")
    stated = {}
    for name in STATED:
        value = section.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise AllowanceError(f"{spec}: allowances.{name} must be a number of at least 0, not {value!r}")
        stated[name] = float(value)
    return stated


# VERDICTS
def at_most(measured, stated):
    return measured <= stated


def area_holds(design_um2, box_um2, tolerance=AREA_TOLERANCE):
    return abs(area_difference(design_um2, box_um2)) <= tolerance


def design_area(design):
    """The design's area total and its coil row, in um2."""
    from micqo.design import load

    _, data = load(Path(design))
    try:
        area = data["qvco"]["area"]
        return float(area["total_um2"]), float(area["coil_row_um2"])
    except (KeyError, TypeError, ValueError) as error:
        raise AllowanceError(f"{design} has no qvco area total and coil row: {error}") from None


def measure(design, spec, netlist, gds, cell="qvco"):
    """Each stated allowance against the extraction and the layout, as rows of the table."""
    stated = read_allowances(spec)
    gds = Path(gds)
    extraction = read_extraction(netlist, cell)
    rows = []

    # tank nodes
    wiring = tank_wiring(extraction)
    node, worst = largest(wiring)
    rows.append(Row("wiring_ff", stated["wiring_ff"], worst * 1e15, "fF", at_most(worst * 1e15, stated["wiring_ff"]),
                    "largest tank node at most the allowance",
                    f"{node} largest; " + ", ".join(f"{name} {value * 1e15:.2f}" for name, value in wiring.items())
                    + " fF, a capacitor between two nets counted on both"))

    asymmetry, across = tank_asymmetry(extraction)
    rows.append(Row("asymmetry_ff", stated["asymmetry_ff"], asymmetry * 1e15, "fF",
                    at_most(asymmetry * 1e15, stated["asymmetry_ff"]),
                    "tank I against tank Q, across each tank, at most the allowance",
                    f"across tank I {across['I'] * 1e15:.3f} fF, tank Q {across['Q'] * 1e15:.3f} fF"))

    tail = tail_wiring(extraction)
    rows.append(Row("tail_wiring_ff", stated["tail_wiring_ff"], tail * 1e15, "fF",
                    at_most(tail * 1e15, stated["tail_wiring_ff"]), "tail node at most the allowance"))

    # coils
    coupling = tank_coupling(design, gds, stated["coupling_factor"])
    rows.append(Row("coupling_factor", stated["coupling_factor"], coupling.factor, "",
                    at_most(coupling.factor, stated["coupling_factor"]),
                    "placed k over the dipole k at most the stated factor",
                    f"k placed {coupling.placed_k:.3e}, dipole {coupling.dipole_k:.3e}, design "
                    f"{coupling.design_k:.3e}; M_diff {coupling.placed_mutual * 1e12:.3f} pH"))

    # area
    total, coil_row = design_area(design)
    width, height = layout_box(gds / f"{cell}.gds", cell)
    box = width * height
    difference = area_difference(total, box)
    rows.append(Row("area (core_um2)", total, box, "um2", area_holds(total, box),
                    f"design total within {AREA_TOLERANCE * 100:g} % of the bounding box",
                    f"{cell} {width:.1f} x {height:.1f} um, design {difference * 100:+.1f} % against it; "
                    f"{box - coil_row:.0f} um2 drawn beyond the design's coil row, core_um2 stated "
                    f"{stated['core_um2']:g}"))
    return rows


def _figure(value, unit):
    if unit == "um2":
        return f"{value:.0f}"
    return f"{value:.2f}" if unit == "fF" else f"{value:.3f}"


def table(rows):
    lines = ["| allowance | stated | measured | unit | holds | rule | note |", "| --- " * 7 + "|"]
    for row in rows:
        lines.append(f"| {row.name} | {_figure(row.stated, row.unit)} | {_figure(row.measured, row.unit)} | "
                     f"{row.unit} | {'yes' if row.holds else 'no'} | {row.rule} | {row.note} |")
    return "\n".join(lines) + "\n"
