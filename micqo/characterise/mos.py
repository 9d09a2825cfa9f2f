import math
import re
from pathlib import Path

from micqo.characterise.spice import SimulationError, need, run
from micqo.characterise.tables import echo, round5
from micqo.kit import ngspice_models

FREQUENCY = 4.17e9  # Hz, the tank
OMEGA = 2 * math.pi * FREQUENCY
UNITS = ((5e-6, 0.25e-6, 2), (5e-6, 0.5e-6, 2), (5e-6, 1.0e-6, 2))  # w and l in m, fingers
GATE_VOLTAGES = tuple(round(0.6 + 0.05 * step, 2) for step in range(25))
CONTROL_VOLTAGES = tuple(round(0.1 * step, 1) for step in range(13))
TANK_BIAS = 1.2  # V, the coil's centre tap
SUPPLY = 1.2  # V, top of the control range
EPS0 = 8.8541878128e-12

# The kit's RF variant of the device carries the gate and bulk resistances and the non-quasi-static
# channel; the plain model has neither and reads Q near 200 whatever the length.
RFMODE = 1


def unit_name(w, l, ng):
    return f"w{w * 1e6:g}_l{l * 1e6:g}_ng{ng}"


def varactor_deck(w, l, ng, gate_voltages, control_voltages):
    """Netlist and control block that take one varactor over the grid, one AC point each."""
    body = "\n".join([
        "vgate gate 0 dc 1.2 ac 1",
        "vctrl sd 0 dc 0",
        "vbulk bulk 0 dc 0",
        f"xvar sd gate sd bulk sg13_lv_nmos w={w:g} l={l:g} ng={ng} rfmode={RFMODE}",
    ])
    lines = []
    for row, vctrl in enumerate(control_voltages):
        lines.append(f"alter vctrl dc = {vctrl:g}")
        for column, gate in enumerate(gate_voltages):
            point = row * len(gate_voltages) + column
            lines += [f"alter vgate dc = {gate:g}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]

            # admittances into the AC-grounded terminals
            for name, current in (("sd", "i(vctrl)"), ("bulk", "i(vbulk)"), ("gate", "-i(vgate)")):
                lines += echo(f"c_{name}_{point}", f"imag({current}) / {OMEGA:.10g}")
                lines += echo(f"g_{name}_{point}", f"real({current})")

            # Drop each AC plot before the next, or the deck keeps hundreds of plots in memory.
            lines.append("destroy all")
    return body, "\n".join(lines)


def _grid(figures, name, rows, columns, where):
    names = [f"{name}_{columns * row + column}" for row in range(rows) for column in range(columns)]
    values = need(figures, names, where)
    return [values[row * columns:(row + 1) * columns] for row in range(rows)]


# Only the gate's own admittance is a loss; the gate to S/D part alone goes negative in depletion,
# where the bulk path takes the loss.
def _quality(capacitance, conductance, where):
    if conductance <= 0:
        raise SimulationError(f"{where}: conductance {conductance:g} S is not a loss")
    return OMEGA * capacitance / conductance


def varactor_figures(corner, unit, gate_voltages, control_voltages, folder):
    """Figures of one unit at one corner, each a grid indexed [VCTRL][V_G]."""
    w, l, ng = unit
    where = f"varactor {unit_name(*unit)} at {corner.name}"
    body, control = varactor_deck(w, l, ng, gate_voltages, control_voltages)
    figures = run(f"sg13_lv_nmos varactor {unit_name(*unit)}", corner, body, control, folder)
    rows, columns = len(control_voltages), len(gate_voltages)
    grids = {name: _grid(figures, name, rows, columns, where)
             for name in ("c_sd", "g_sd", "c_bulk", "g_bulk", "c_gate", "g_gate")}

    # results
    result = {
        "c_f": grids["c_sd"],
        "g_s": grids["g_sd"],
        "c_bulk_f": grids["c_bulk"],
        "g_bulk_s": grids["g_bulk"],
        "c_gate_f": grids["c_gate"],
        "g_gate_s": grids["g_gate"],
        "q": [[_quality(c, g, where) for c, g in zip(*pair)] for pair in zip(grids["c_gate"], grids["g_gate"])],
    }
    if TANK_BIAS in gate_voltages and 0.0 in control_voltages and SUPPLY in control_voltages:
        column = gate_voltages.index(TANK_BIAS)
        low, high = control_voltages.index(0.0), control_voltages.index(SUPPLY)
        result["c_ratio"] = result["c_f"][low][column] / result["c_f"][high][column]
        result["c_gate_ratio"] = result["c_gate_f"][low][column] / result["c_gate_f"][high][column]
    return {key: _rounded(value) for key, value in result.items()}


def _rounded(value):
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    return round5(value)


def mos_varactor_table(corners, work, units=UNITS, gate_voltages=GATE_VOLTAGES, control_voltages=CONTROL_VOLTAGES):
    """Gate admittance of sg13_lv_nmos varactors at the tank frequency, table['figures'][unit][corner]."""
    work = Path(work)
    gate_voltages, control_voltages = tuple(gate_voltages), tuple(control_voltages)
    table = {
        "device": "sg13_lv_nmos",
        "rfmode": RFMODE,
        "frequency_hz": FREQUENCY,
        "v_g_v": list(gate_voltages),
        "vctrl_v": list(control_voltages),
        "index": "grid[vctrl][v_g]",
        "geometry": {},
        "figures": {},
    }
    for unit in units:
        w, l, ng = unit
        name = unit_name(*unit)
        table["geometry"][name] = {"w_m": round5(w), "l_m": round5(l), "ng": ng, "gate_area_um2": round5(w * l * 1e12)}
        table["figures"][name] = {
            corner.name: varactor_figures(corner, unit, gate_voltages, control_voltages,
                                          work / "varactor" / name / corner.name)
            for corner in corners.values()
        }
    return table


# KIT OXIDE
def _kit_text(name):
    path = ngspice_models() / name
    if not path.is_file():
        raise SimulationError(f"the kit holds no {path}")
    return path.read_text()


def _section(text, name):
    match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError(f"the kit's MOS corner library holds no section {name}")
    return match.group(1)


def oxide_capacitance(corner, rfmode=RFMODE):
    """Cox in F/m2 from toxo and epsroxo of the kit's sg13_lv_nmos model card at the corner."""
    card_name = "sg13g2_lv_nmos_psp_rf" if rfmode else "sg13g2_lv_nmos_psp"
    cards = _kit_text("sg13g2_moslv_parm.lib")
    card = re.search(rf"^\.model\s+{card_name}\s.*?(?=^\.model|\Z)", cards, re.MULTILINE | re.DOTALL)
    if not card:
        raise SimulationError(f"the kit's model cards hold no {card_name}")
    thickness = re.search(r"\btoxo\s*=\s*'([0-9.eE+-]+)\s*\*\s*(\w+)'", card.group(0))
    permittivity = re.search(r"\bepsroxo\s*=\s*([0-9.eE+-]+)", card.group(0))
    if not thickness or not permittivity:
        raise SimulationError(f"no toxo or epsroxo read from {card_name}")
    section = _section(_kit_text("cornerMOSlv.lib"), f"mos_{corner.process}")
    factor = re.search(rf"\.param\s+{thickness.group(2)}\s*=\s*([0-9.eE+-]+)", section)
    if not factor:
        raise SimulationError(f"mos_{corner.process} sets no {thickness.group(2)}")
    return EPS0 * float(permittivity.group(1)) / (float(thickness.group(1)) * float(factor.group(1)))
