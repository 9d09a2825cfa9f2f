import ast
import dataclasses
import math
import operator
import re
from pathlib import Path

import numpy as np

from micqo.characterise.spice import SimulationError, need, run
from micqo.characterise.tables import round5
from micqo.kit import KitError, ngspice_models

STRIPES = (1, 2, 3, 4, 5, 6, 8, 10)
CURRENTS = (0.02e-3, 0.05e-3, 0.1e-3, 0.2e-3, 0.3e-3, 0.5e-3, 0.75e-3, 1.0e-3, 1.5e-3, 2.0e-3, 2.5e-3,
            3.0e-3)  # A per stripe
VCE = 1.0  # V
RF = 1e9  # Hz
STEP = 1e-3  # V, half step of the DC slope, which includes self-heating
PEAK_POINTS = 9
PEAK_CEILING = 6e-3  # A per stripe

VARACTOR_STRIPES = (1, 4, 10)
VARACTOR_BIAS = tuple(round(0.1 * step, 1) for step in range(13))  # V, emitter above base and collector
VARACTOR_FREQUENCY = 4.17e9  # Hz

MIM_SIDES = (10.0, 40.0)  # um, square plates
MIM_FREQUENCY = 1e6  # Hz
RESISTORS = {  # width um, lengths um
    "rppd": (2.0, (10.0, 20.0)),
    "rhigh": (1.0, (10.0, 20.0)),
    "rsil": (2.0, (10.0, 20.0)),
}
WIDE = 2.0  # second width as a multiple of the first
PROBE = 0.01  # V across a resistor
ROOM = 27.0  # C
MODEL_FILES = ("sg13g2_hbt_mod.lib", "cornerHBT.lib", "cornerRES.lib", "resistors_mod.lib", "cornerCAP.lib",
               "capacitors_mod.lib")
ASSIGNMENT = re.compile(r"([a-z_][a-z0-9_]*)\s*=\s*('[^']*'|\S+)")
OPERATIONS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow}


def _models():
    try:
        folder = ngspice_models()
    except KitError as error:
        raise SimulationError(str(error)) from None
    for name in MODEL_FILES:
        if not (folder / name).is_file():
            raise SimulationError(f"the kit has no model file {folder / name}")
    return folder


def _echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


# NPN BIAS POINTS

def _bias_deck(nx, currents):
    # The forcing device finds Vbe for the wanted Ic; copies 1 to 3 take it with the base, collector
    # or substrate driven, and copies 4 and 5 sit a step either side for the DC slope.
    # Nodeset every thermal node to zero, or the first iterations at 125 C run the self-heating to NaN.
    body = [
        f"XFORCE cf bf 0 0 npn13G2 Nx={nx}",
        "IFORCE 0 cf dc 1e-3",
        f"VREF ref 0 dc {VCE}",
        "EFORCE bf 0 cf ref 1e5",
        "EBIAS bias 0 bf 0 1",
        ".nodeset v(xforce.t)=0",
    ]
    drives = {1: ("ac 1", "", ""), 2: ("", "ac 1", ""), 3: ("", "", "ac 1")}
    for copy in (1, 2, 3):
        base, collector, substrate = drives[copy]
        body += [
            f"XQ{copy} c{copy} b{copy} 0 s{copy} npn13G2 Nx={nx}",
            f"VB{copy} b{copy} bias dc 0 {base}",
            f"VC{copy} c{copy} 0 dc {VCE} {collector}",
            f"VS{copy} s{copy} 0 dc 0 {substrate}",
            f".nodeset v(xq{copy}.t)=0",
        ]
    for copy, offset in ((4, STEP), (5, -STEP)):
        body += [
            f"XQ{copy} c{copy} b{copy} 0 0 npn13G2 Nx={nx}",
            f"VB{copy} b{copy} bias dc {offset}",
            f"VC{copy} c{copy} 0 dc {VCE}",
            f".nodeset v(xq{copy}.t)=0",
        ]

    # Y-parameters at RF with the other terminals AC-shorted; fT = f / Im(1/h21)
    omega = 2 * math.pi * RF
    control = []
    for index, current in enumerate(currents):
        control += [f"alter iforce dc = {current:.9g}", "op"]
        control += _echo(f"vbe_{index}", "v(bias)")
        control += _echo(f"vce_{index}", "v(cf)")
        control += _echo(f"ic_{index}", "-i(vc1)")
        control += _echo(f"ib_{index}", "-i(vb1)")
        control += _echo(f"gmdc_{index}", f"(i(vc5) - i(vc4)) / {2 * STEP}")
        control += [f"ac lin 1 {RF} {RF}"]
        control += _echo(f"gm_{index}", "real(-i(vc1))")
        control += _echo(f"cbc_{index}", f"imag(i(vb2)) / {omega}")
        control += _echo(f"cbe_{index}", f"imag(-i(vb1) - i(vb2)) / {omega}")
        control += _echo(f"ccs_{index}", f"imag(i(vc3)) / {omega}")
        control += _echo(f"ft_{index}", f"{RF} / imag(i(vb1) / i(vc1))")
    return "\n".join(body), "\n".join(control)


def _bias_points(corner, nx, currents, folder):
    body, control = _bias_deck(nx, currents)
    figures = run(f"npn13G2 Nx={nx} bias points", corner, body, control, folder)
    where = f"npn13G2 Nx={nx} at {corner.name}"
    points = []
    for index, current in enumerate(currents):
        names = [f"{name}_{index}" for name in ("vbe", "vce", "ic", "ib", "gmdc", "gm", "cbc", "cbe", "ccs", "ft")]
        vbe, vce, ic, ib, gm_dc, gm, cbc, cbe, ccs, ft = need(figures, names, where)
        if abs(ic - current) > 1e-3 * current or abs(vce - VCE) > 1e-3:
            raise SimulationError(f"{where}: the forcing loop missed {current:g} A (Ic {ic:g} A, Vce {vce:g} V)")
        if min(ib, gm, gm_dc, cbe, cbc, ccs, ft) <= 0:
            raise SimulationError(f"{where}: a non-positive small-signal figure at {current:g} A; see {folder}")
        points.append({"ic": ic, "vbe": vbe, "gm": gm, "gm_dc": gm_dc, "beta": ic / ib,
                       "cbe": cbe, "cbc": cbc, "ccs": ccs, "ft": ft})
    return points


def _peak(corner, nx, coarse, folder):
    ft = [point["ft"] for point in coarse]
    best = int(np.argmax(ft))
    if best == 0:
        raise SimulationError(f"npn13G2 Nx={nx} at {corner.name}: fT falls from the lowest current on")
    low = CURRENTS[best - 1]
    high = CURRENTS[best + 1] if best + 1 < len(CURRENTS) else PEAK_CEILING
    currents = [nx * current for current in np.geomspace(low, high, PEAK_POINTS)]
    fine = [point["ft"] for point in _bias_points(corner, nx, currents, folder)]
    best = int(np.argmax(fine))
    if best in (0, len(fine) - 1):
        raise SimulationError(f"npn13G2 Nx={nx} at {corner.name}: no fT peak between {low:g} and {high:g} A per stripe")

    # Parabola in log current through the best point and its neighbours
    x = np.log(currents[best - 1:best + 2])
    a, b, c = np.polyfit(x, fine[best - 1:best + 2], 2)
    top = -b / (2 * a)
    return math.exp(top), a * top ** 2 + b * top + c


def npn_table(corners, work):
    _models()
    work = Path(work)
    table = {}
    for name, corner in corners.items():
        table[name] = {}
        for nx in STRIPES:
            folder = work / name / f"nx{nx}"
            points = _bias_points(corner, nx, [nx * current for current in CURRENTS], folder / "table")
            peak_current, peak_ft = _peak(corner, nx, points, folder / "peak")
            entry = {"ic_per_stripe_a": [round5(current) for current in CURRENTS],
                     "ic_a": [round5(nx * current) for current in CURRENTS]}
            for key, unit in (("vbe", "v"), ("gm", "s"), ("gm_dc", "s"), ("beta", None), ("cbe", "f"),
                              ("cbc", "f"), ("ccs", "f"), ("ft", "hz")):
                entry[f"{key}_{unit}" if unit else key] = [round5(point[key]) for point in points]
            entry["ft_peak_a"] = round5(peak_current)
            entry["ft_peak_hz"] = round5(peak_ft)
            table[name][str(nx)] = entry
    return table


# EMITTER-BASE VARACTOR

def _section(lines, start, end):
    inside, found = False, []
    for line in lines:
        words = line.lower().split()
        if not inside and words[:2] == start:
            inside = True
        elif inside and words[:2] == end:
            return found
        elif inside:
            found.append(line)
    return None


def _statements(lines):
    joined = []
    for line in lines:
        text = line.split(";")[0].rstrip()
        if text.lstrip().startswith("+") and joined:
            joined[-1] += " " + text.lstrip()[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            joined.append(text.strip())
    return joined


def _evaluate(expression, names, where):
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATIONS:
            return OPERATIONS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        raise ValueError(ast.dump(node))

    try:
        return value(ast.parse(expression.strip("'"), mode="eval").body)
    except (SyntaxError, ValueError, ZeroDivisionError, OverflowError):
        raise SimulationError(f"{where}: cannot evaluate '{expression}'") from None


def model_card(folder):
    """The npn13G2 .model card's assignments, lower case, and the file they came from."""
    device = folder / "sg13g2_hbt_mod.lib"
    lines = _section(device.read_text(errors="replace").splitlines(), [".subckt", "npn13g2"], [".ends", "npn13g2"])
    if lines is None:
        raise SimulationError(f"{device} holds no complete npn13G2 subcircuit")
    model = next((statement for statement in _statements(lines) if statement.lower().startswith(".model")), None)
    if model is None:
        raise SimulationError(f"{device}: the npn13G2 subcircuit holds no .model card")
    return device, dict(ASSIGNMENT.findall(model.lower()))


def corner_scales(folder, corner):
    """The .param assignments of the corner's section of cornerHBT.lib, and the file."""
    corner_file = folder / "cornerHBT.lib"
    section = f"hbt_{corner.hbt}"
    lines = _section(corner_file.read_text(errors="replace").splitlines(), [".lib", section], [".endl", section])
    if lines is None:
        raise SimulationError(f"{corner_file} holds no section {section}")
    scales = {}
    for statement in _statements(lines):
        if statement.lower().startswith(".param"):
            scales.update(ASSIGNMENT.findall(statement.lower()))
    return corner_file, scales


def eb_parameters(nx, corner):
    folder = _models()
    device, found = model_card(folder)
    corner_file, scales = corner_scales(folder, corner)
    section = f"hbt_{corner.hbt}"
    if "vbic_cje" not in scales:
        raise SimulationError(f"{corner_file}: section {section} sets no vbic_cje")

    names = {"nx": float(nx)}
    names["vbic_cje"] = _evaluate(scales["vbic_cje"], names, f"{corner_file} vbic_cje")
    result = {}
    for key in ("cje", "pe", "me", "cbeo"):
        if key not in found:
            raise SimulationError(f"{device}: the npn13G2 model sets no {key}")
        result[key] = _evaluate(found[key], names, f"{device} {key}")
    return result


def eb_capacitance(parameters, reverse):
    return parameters["cje"] / (1 + reverse / parameters["pe"]) ** parameters["me"] + parameters["cbeo"]


def _varactor_deck():
    # Run without self-heating: a reverse-biased junction dissipates nothing, and with it on the
    # operating point from zero current passes through NaN temperatures and singular matrices.
    body = ["VBIAS bias 0 dc 0"]
    for nx in VARACTOR_STRIPES:
        body += [f"XV{nx} a{nx} a{nx} k{nx} 0 npn13G2 Nx={nx} selft=0", f"VA{nx} a{nx} 0 dc 0",
                 f"VK{nx} k{nx} bias dc 0 ac 1"]
    omega = 2 * math.pi * VARACTOR_FREQUENCY
    control = []
    for index, bias in enumerate(VARACTOR_BIAS):
        control += [f"alter vbias dc = {bias}", f"ac lin 1 {VARACTOR_FREQUENCY} {VARACTOR_FREQUENCY}"]
        for nx in VARACTOR_STRIPES:
            control += _echo(f"c{nx}_{index}", f"imag(-i(vk{nx})) / {omega}")
            control += _echo(f"g{nx}_{index}", f"real(-i(vk{nx}))")
    return "\n".join(body), "\n".join(control)


def eb_varactor_table(corners, work):
    _models()
    body, control = _varactor_deck()
    table = {}
    for name, corner in corners.items():
        figures = run("npn13G2 emitter-base varactor", corner, body, control, Path(work) / name / "varactor")
        table[name] = {}
        omega = 2 * math.pi * VARACTOR_FREQUENCY
        for nx in VARACTOR_STRIPES:
            where = f"emitter-base varactor Nx={nx} at {name}"
            capacitance = need(figures, [f"c{nx}_{index}" for index in range(len(VARACTOR_BIAS))], where)
            conductance = need(figures, [f"g{nx}_{index}" for index in range(len(VARACTOR_BIAS))], where)
            if min(capacitance) <= 0 or min(conductance) <= 0:
                raise SimulationError(f"{where}: non-positive capacitance or loss in {Path(work) / name / 'varactor'}")
            parameters = eb_parameters(nx, corner)
            table[name][str(nx)] = {
                "v_eb_v": list(VARACTOR_BIAS),
                "c_f": [round5(value) for value in capacitance],
                "q": [round5(omega * c / g) for c, g in zip(capacitance, conductance)],
                "c_formula_f": [round5(eb_capacitance(parameters, bias)) for bias in VARACTOR_BIAS],
            }
    return table


# PASSIVES

def _passive_deck():
    body, control = [], []
    for index, side in enumerate(MIM_SIDES):
        body += [f"XC{index} p{index} 0 cap_cmim w={side}e-6 l={side}e-6", f"VC{index} p{index} 0 dc 0 ac 1"]
    for kind, (width, lengths) in RESISTORS.items():
        for column, scale in enumerate((1.0, WIDE)):
            for row, length in enumerate(lengths):
                tag = f"{kind}{column}{row}"
                body += [f"X{tag} n{tag} 0 0 {kind} w={width * scale:g}e-6 l={length:g}e-6",
                         f"V{tag} n{tag} 0 dc {PROBE}"]
    control += ["op"]
    for kind in RESISTORS:
        for column in range(2):
            for row in range(2):
                control += _echo(f"r_{kind}{column}{row}", f"{PROBE} / -i(v{kind}{column}{row})")
    omega = 2 * math.pi * MIM_FREQUENCY
    control += [f"ac lin 1 {MIM_FREQUENCY} {MIM_FREQUENCY}"]
    for index in range(len(MIM_SIDES)):
        control += _echo(f"c_{index}", f"imag(-i(vc{index})) / {omega}")
    return "\n".join(body), "\n".join(control)


def _passives(corner, folder):
    body, control = _passive_deck()
    figures = run("passives", corner, body, control, folder)
    where = f"passives at {corner.name}, {corner.temp:g} C"
    result = {}

    small, large = need(figures, [f"c_{index}" for index in range(len(MIM_SIDES))], where)
    areas = [side ** 2 for side in MIM_SIDES]
    perimeters = [4 * side for side in MIM_SIDES]
    area, perimeter = np.linalg.solve([[areas[0], perimeters[0]], [areas[1], perimeters[1]]], [small, large])
    result["cmim"] = {"area_ff_um2": area * 1e15, "perimeter_af_um": perimeter * 1e18}

    for kind, (width, lengths) in RESISTORS.items():
        slopes, heads = [], []
        for column in range(2):
            short, long = need(figures, [f"r_{kind}{column}{row}" for row in range(2)], where)
            slopes.append((long - short) / (lengths[1] - lengths[0]))
            heads.append((short - slopes[-1] * lengths[0]) / 2)
        widths = (width, width * WIDE)
        sheet = (widths[1] - widths[0]) / (1 / slopes[1] - 1 / slopes[0])
        result[kind] = {"width_um": width, "sheet_ohm_sq": sheet, "width_delta_um": sheet / slopes[0] - width,
                        "head_ohm": heads[0]}
    return result


def passives_table(corners, work):
    _models()
    table = {}
    for name, corner in corners.items():
        hot = _passives(corner, Path(work) / name / "passives")
        room = hot if corner.temp == ROOM else _passives(dataclasses.replace(corner, temp=ROOM),
                                                         Path(work) / name / "passives_27c")
        entry = {"temp_c": corner.temp}
        for device in ("cmim", *RESISTORS):
            entry[device] = {}
            for key, value in hot[device].items():
                entry[device][key] = round5(value)
                if key != "width_um":
                    entry[device][f"{key}_27c"] = round5(room[device][key])
        table[name] = entry
    return table


# SATURATION KNEE
KNEE_STRIPES = 4
KNEE_CURRENTS = (0.25e-3, 0.5e-3, 1.0e-3)  # A per stripe at Vce = 1 V
KNEE_FALL = 0.9  # the knee is where the collector current has fallen to this share of its value at 1 V
KNEE_VCE = tuple(round(0.05 + 0.0125 * step, 4) for step in range(77))  # V, 0.05 to 1.0


def _sweep_deck(source, values):
    body = [f"xq c b 0 0 npn13G2 Nx={KNEE_STRIPES} selft=0", "vb b 0 dc 0.8", f"vc c 0 dc {VCE:g}"]
    control = ["compose grid values " + " ".join(f"{value:g}" for value in values), "let point = 0",
               f"while point < {len(values)}", f"  alter {source} dc = grid[point]", "  op",
               "  let ic = -i(vc)", '  echo "ic_$&point = $&ic"', "  let point = point + 1", "end"]
    return "\n".join(body), "\n".join(control)


def knee_table(corners, work):
    """Collector-emitter voltage where the collector current at a held Vbe falls to KNEE_FALL of its 1 V value."""
    _models()
    table = {}
    bases = tuple(round(0.6 + 0.002 * step, 3) for step in range(201))
    for name, corner in corners.items():
        folder = Path(work) / name / "knee"
        body, control = _sweep_deck("vb", bases)
        figures = run("npn13G2 Vbe sweep", corner, body, control, folder / "vbe")
        currents = need(figures, [f"ic_{index}" for index in range(len(bases))], f"Vbe sweep at {name}")
        entry = {"nx": KNEE_STRIPES, "ic_per_stripe_a": list(KNEE_CURRENTS), "vbe_v": [], "knee_v": []}
        for index, target in enumerate(KNEE_CURRENTS):
            total = target * KNEE_STRIPES
            if not currents[0] < total < currents[-1]:
                raise SimulationError(f"Vbe sweep at {name}: {total:g} A lies outside {currents[0]:g} to {currents[-1]:g} A")
            vbe = float(np.interp(math.log(total), np.log(np.maximum(currents, 1e-30)), bases))
            body, control = _sweep_deck("vc", KNEE_VCE)
            body = body.replace("vb b 0 dc 0.8", f"vb b 0 dc {vbe:.6f}")
            figures = run("npn13G2 Vce sweep", corner, body, control, folder / f"vce{index}")
            sweep = need(figures, [f"ic_{point}" for point in range(len(KNEE_VCE))], f"Vce sweep at {name}")
            reference = sweep[-1]
            below = [point for point, value in enumerate(sweep) if value < KNEE_FALL * reference]
            if not below or below[-1] + 1 >= len(sweep):
                raise SimulationError(f"Vce sweep at {name}: no knee between {KNEE_VCE[0]} and {KNEE_VCE[-1]} V")
            last = below[-1]
            knee = float(np.interp(KNEE_FALL * reference, [sweep[last], sweep[last + 1]],
                                   [KNEE_VCE[last], KNEE_VCE[last + 1]]))
            entry["vbe_v"].append(round5(vbe))
            entry["knee_v"].append(round5(knee))
        table[name] = entry
    return table
