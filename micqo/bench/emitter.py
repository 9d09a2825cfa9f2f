import math
import os
from dataclasses import dataclass, field
from pathlib import Path

from micqo.bench.run import ROOT, batch
from micqo.characterise.spice import FIGURE, corners, spiceinit
from micqo.kit import ngspice_models
from micqo.netlist import corner_header

HOLD_HENRY = 1.0  # feeds the tail voltage; 50 GOhm at 8 GHz
GROUND = "GND"
PRINTED = 1e-5  # echo prints six digits whatever numdgt says
TITLE = "* emitter network of the committed design, in-phase and anti-phase drive; a study deck, never signed off"


class EmitterError(RuntimeError):
    pass


# NETLISTS
@dataclass(frozen=True)
class Card:
    name: str
    nodes: tuple
    model: str
    parameters: str


def _logical_lines(path: Path):
    """Lines of a netlist file with their continuation lines joined, comments left out."""
    lines = []
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise EmitterError(f"{path}: continuation line before any card: {stripped}")
            lines[-1] += stripped[1:].split()
        else:
            lines.append(stripped.split())
    return lines


def subcircuit(path: Path, name: str):
    """Ports and instance cards of one subcircuit of a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise EmitterError(f"no netlist {path}")
    ports, cards = None, {}
    for words in _logical_lines(path):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports = tuple(words[2:])
            continue
        if ports is None or keyword.startswith("."):
            if ports is not None and keyword == ".ends":
                break
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise EmitterError(f"{path}: card {words[0]} of {name} has no nodes or no model")
        parameters = " ".join(word for word in words[1:] if "=" in word)
        cards[words[0]] = Card(words[0], tuple(plain[:-1]), plain[-1], parameters)
    if ports is None:
        raise EmitterError(f"{path} holds no subcircuit {name}")
    return ports, cards


def _net(net, prefix=""):
    return "0" if net == GROUND else f"{prefix}{net}".lower()


def network(root: Path = ROOT):
    """Deck lines of the emitter network as drawn: each core's R_E and C_E, the coupling coil and the tail
    mirror's outputs, with the emitter node of each core, the tail net and the mirror's gate net."""
    netlists = Path(root) / "netlists"
    core_ports, core_cards = subcircuit(netlists / "vco_core.spice", "vco_core")
    _, top = subcircuit(netlists / "qvco.spice", "qvco")
    if "COUPLE" not in core_ports:
        raise EmitterError("vco_core has no COUPLE port")

    # EMITTER BRANCHES
    branch = [card for card in core_cards.values() if {"CE", "COUPLE"} <= set(card.nodes)]
    models = sorted(card.model for card in branch)
    if models != ["cap_cmim", "rppd"]:
        raise EmitterError(f"vco_core joins CE and COUPLE through {models or 'nothing'}, not one rppd and one cap_cmim")
    cores = [card for card in top.values() if card.model == "vco_core"]
    if len(cores) != 2:
        raise EmitterError(f"qvco holds {len(cores)} vco_core instances, not 2")
    lines, emitters, couple_nets = [], [], []
    for core in cores:
        if len(core.nodes) != len(core_ports):
            raise EmitterError(f"{core.name} has {len(core.nodes)} nodes for the {len(core_ports)} ports of vco_core")
        outside = dict(zip(core_ports, core.nodes))
        prefix = f"{core.name}_"

        def mapped(net):
            return _net(outside[net]) if net in outside else _net(net, prefix)

        for card in branch:
            lines.append(f"{prefix}{card.name} {' '.join(mapped(net) for net in card.nodes)} {card.model} "
                         f"{card.parameters}")
        emitters.append(mapped("CE"))
        couple_nets.append(_net(outside["COUPLE"]))

    # COUPLING COIL
    coils = [card for card in top.values() if card.model == "couple_coil"]
    if len(coils) != 1 or len(coils[0].nodes) != 4:
        raise EmitterError("qvco holds no single four-port couple_coil instance")
    coil = coils[0]
    if sorted(_net(net) for net in coil.nodes[:2]) != sorted(couple_nets):
        raise EmitterError(f"{coil.name} ends {coil.nodes[:2]} are not the cores' COUPLE nets {couple_nets}")
    tail = coil.nodes[2]
    lines.append(f"{coil.name} {' '.join(_net(net) for net in coil.nodes)} couple_coil {coil.parameters}")

    # TAIL MIRROR OUTPUTS
    outputs = [card for card in top.values() if card.model == "sg13_lv_nmos" and card.nodes[0] == tail]
    if not outputs:
        raise EmitterError(f"no sg13_lv_nmos drain on {tail} in qvco")
    gates = {card.nodes[1] for card in outputs}
    if len(gates) != 1 or any(card.nodes[2:] != (GROUND, GROUND) for card in outputs):
        raise EmitterError(f"the tail mirror's outputs do not share one gate and a grounded source: {outputs}")
    others = [card.name for card in top.values() if tail in card.nodes and card not in outputs and card is not coil]
    if others:
        raise EmitterError(f"{tail} also reaches {', '.join(others)}, which the emitter network leaves out")
    lines += [f"{card.name} {' '.join(_net(net) for net in card.nodes)} {card.model} {card.parameters}"
              for card in outputs]
    return lines, emitters, _net(tail), _net(gates.pop()), len(outputs)


# DECK
@dataclass
class Emitter:
    corner: str
    in_phase: dict = field(default_factory=dict)  # Hz: Ohm, one emitter per unit current into both
    anti_phase: dict = field(default_factory=dict)
    tail_current: float = 0.0  # A, DC of the mirror's outputs at the held tail voltage
    outputs: int = 0
    seconds: float = 0.0
    folder: Path = None


def _echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def deck_text(corner, v_tail, v_gate, wiring, frequencies, root: Path = ROOT):
    """AC deck of the emitter network at a locked corner: the tail held at v_tail through an inductor, the
    mirror's gate at v_gate, wiring (F) on the tail, equal and then opposite unit currents into the emitters."""
    if not math.isfinite(v_tail) or not math.isfinite(v_gate) or v_tail <= 0 or v_gate <= 0:
        raise EmitterError(f"the tail and gate need positive voltages, not {v_tail} V and {v_gate} V")
    if not math.isfinite(wiring) or wiring < 0:
        raise EmitterError(f"tail wiring of {wiring} F")
    if not frequencies or any(not math.isfinite(f) or f <= 0 for f in frequencies):
        raise EmitterError(f"the AC runs need positive frequencies, not {frequencies}")
    root = Path(root)
    for needed in (root / "models" / "coils.spice", root / "netlists" / "couple_coil.spice"):
        if not needed.is_file():
            raise EmitterError(f"no {needed}")
    lines, emitters, tail, gate, outputs = network(root)
    first, second = emitters

    control = [".control", "set noaskquit", "op", *_echo("tail_current", "-i(vhold)"),
               *_echo("tail_voltage", f"v({tail})")]
    for index, frequency in enumerate(frequencies):
        for sense, magnitude in (("in", 1), ("anti", -1)):
            control += [f"alter @isecond[acmag] = {magnitude}", f"ac lin 1 {frequency:.10g} {frequency:.10g}"]
            control += _echo(f"{sense}_frequency_{index}", "real(frequency)")
            control += _echo(f"{sense}_re_{index}", f"real(v({first}))")
            control += _echo(f"{sense}_im_{index}", f"imag(v({first}))")
            control.append("destroy all")
    control += ["quit", ".endc"]

    deck = [
        TITLE,
        corner_header(corner, ngspice_models()).rstrip(),
        f".include {(root / 'models' / 'coils.spice').resolve()}",
        f".include {(root / 'netlists' / 'couple_coil.spice').resolve()}",
        *lines,
        f"vgate {gate} 0 dc {v_gate:.10g}",
        f"cwiring {tail} 0 {wiring:.10g}",
        f"lhold {tail} hold {HOLD_HENRY:g}",
        f"vhold hold 0 dc {v_tail:.10g}",
        f"ifirst 0 {first} dc 0 ac 1",
        f"isecond 0 {second} dc 0 ac 1",
        *control,
        ".end",
        "",
    ]
    return "\n".join(deck), outputs


def _figures(log, folder):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise EmitterError(f"unreadable figure '{line.strip()}' in {folder / 'run.log'}") from None
        if not math.isfinite(value):
            raise EmitterError(f"figure {match.group(1)} is {value} in {folder / 'run.log'}")
        figures[match.group(1)] = value
    return figures


def simulate(corner_name, v_tail, v_gate, wiring, frequencies, folder: Path, root: Path = ROOT):
    """In-phase and anti-phase impedance from the first core's emitter node at each frequency, in Ohm."""
    known = corners()
    if corner_name not in known:
        raise EmitterError(f"no locked corner {corner_name}; the corners are {', '.join(known)}")
    text, outputs = deck_text(known[corner_name], v_tail, v_gate, wiring, frequencies, root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    output, seconds = batch(folder, environment, EmitterError)

    figures = _figures(output, folder)
    names = ["tail_current", "tail_voltage"]
    for index in range(len(frequencies)):
        names += [f"{sense}_{part}_{index}" for sense in ("in", "anti") for part in ("frequency", "re", "im")]
    missing = [name for name in names if name not in figures]
    if missing:
        raise EmitterError(f"ngspice printed no {', '.join(missing)}; see {folder / 'run.log'}")
    if not math.isclose(figures["tail_voltage"], v_tail, rel_tol=PRINTED):
        raise EmitterError(f"the tail sits at {figures['tail_voltage']:.6g} V, not the held {v_tail:.6g} V")

    found = Emitter(corner_name, tail_current=figures["tail_current"], outputs=outputs, seconds=seconds,
                    folder=folder)
    for index, frequency in enumerate(frequencies):
        for sense in ("in", "anti"):
            ran = figures[f"{sense}_frequency_{index}"]
            if not math.isclose(ran, frequency, rel_tol=PRINTED):
                raise EmitterError(f"AC point {index}, {sense}-phase, ran at {ran:.10g} Hz, not {frequency:.10g} Hz")
        found.in_phase[frequency] = complex(figures[f"in_re_{index}"], figures[f"in_im_{index}"])
        found.anti_phase[frequency] = complex(figures[f"anti_re_{index}"], figures[f"anti_im_{index}"])
    return found


# DESIGN STUDY
def frequencies(evaluator, op):
    """The equation's two frequencies: twice the in-phase state's and twice the quadrature one's, in Hz."""
    second = 2 * op.frequency
    return second * (1 + evaluator.allowances["in_phase_shift"]), second


def design_study(evaluator, point, corner, vctrl, folder: Path, root: Path = ROOT):
    """The AC run at the sizer's operating point of the design: its tail voltage, the mirror table's gate
    voltage and the corner's share of the tail wiring allowance."""
    op = evaluator.operate(point, corner, vctrl)
    # The drawn gate sits on the filter's 20 pF, a short at 2 f0, so the deck holds it with a source.
    wiring = evaluator.spec.allowances["tail_wiring_ff"] * 1e-15 * evaluator.scale_c(corner)
    return op, simulate(corner, op.v_tail, op.mirror["reference_gate"], wiring, frequencies(evaluator, op), folder,
                        root)
