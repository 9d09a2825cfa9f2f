import math
from pathlib import Path

import numpy as np

from micqo.characterise.spice import SimulationError, need, run
from micqo.characterise.tables import echo, round5, worst_corner

RATIO = 8  # output units per reference unit
UNIT_WIDTH = 20e-6  # m, at scale 1
UNIT_LENGTH = 0.3e-6
FINGERS = 4  # per unit at scale 1, so every finger is 5 um wide
SCALES = (1, 2, 4)
TAIL_CURRENTS = (2.0e-3, 2.5e-3, 3.0e-3)  # A, RATIO times the reference current
TAIL_VOLTAGES = (0.2, 0.25, 0.3, 0.35, 0.6, 0.9, 1.2)  # V, output drain; the top two for the bias sink
NOISE_FREQUENCIES = (1e5, 1e6)  # Hz
ADMITTANCE_FREQUENCY = 8.34e9  # Hz, twice 4.17 GHz: the tail node against in-phase second harmonics
FILTERS = {  # series resistance from the reference to the output gates, capacitance from those gates to ground
    "none": None,
    "r1m_c10p": (1e6, 10e-12),
    "r1m_c20p": (1e6, 20e-12),
    "r250k_c20p": (250e3, 20e-12),
}


# FILTER ELEMENTS
RESISTOR_WIDTH = 0.5e-6  # m, the kit's narrowest rhigh
CMIM_LARGEST = 8e-12  # F, the kit's largest cmim cell
GRID = 5e-9  # m
CALIBRATION_LENGTHS = (10e-6, 100e-6)  # m, rhigh strips
CALIBRATION_SIDES = (20e-6, 40e-6)  # m, square cmim cells
PROBE_VOLTAGE = 0.01  # V across the rhigh strips
PROBE_FREQUENCY = 1e6  # Hz for the cmim cells


def _snap(length):
    return round5(round(length / GRID) * GRID)


def resistor_line(name, first, second, length):
    return f"{name} {first} {second} 0 rhigh w={RESISTOR_WIDTH:g} l={length:g}"


def capacitor_lines(prefix, plus, side, count):
    return [f"{prefix}{index} {plus} 0 cap_cmim w={side:g} l={side:g}" for index in range(count)]


def element_values(corner, lengths, cells, folder):
    """Resistance of rhigh strips of the given lengths and capacitance of (side, count) cmim banks."""
    lines, control = [], ["op"]
    for index, length in enumerate(lengths):
        lines += [f"vr{index} r{index} 0 dc {PROBE_VOLTAGE:g}", resistor_line(f"xr{index}", f"r{index}", "0", length)]
        control += echo(f"r{index}", f"{PROBE_VOLTAGE:g} / -i(vr{index})")
    control += ["destroy all", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
    for index, (side, count) in enumerate(cells):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1", *capacitor_lines(f"xc{index}_", f"c{index}", side, count)]
        control += echo(f"c{index}", f"-imag(i(vc{index})) / {2 * math.pi * PROBE_FREQUENCY:.10g}")
    figures = run("filter elements", corner, "\n".join(lines), "\n".join(control), folder)
    where = f"filter elements at {corner.name}"
    resistances = need(figures, [f"r{index}" for index in range(len(lengths))], where)
    capacitances = need(figures, [f"c{index}" for index in range(len(cells))], where)
    return resistances, capacitances


def filter_elements(corner, folder):
    """rhigh lengths and cmim banks that give each filter's nominal values at the corner."""
    resistances, capacitances = element_values(corner, CALIBRATION_LENGTHS,
                                               [(side, 1) for side in CALIBRATION_SIDES], folder)

    # rhigh is linear in length and cmim is area plus perimeter
    slope = (resistances[1] - resistances[0]) / (CALIBRATION_LENGTHS[1] - CALIBRATION_LENGTHS[0])
    offset = resistances[0] - slope * CALIBRATION_LENGTHS[0]
    sides = np.array(CALIBRATION_SIDES)
    area, perimeter = np.linalg.solve(np.column_stack([sides ** 2, sides]), capacitances)
    if slope <= 0 or area <= 0:
        raise SimulationError(f"filter calibration at {corner.name}: rhigh {resistances} Ohm, cmim {capacitances} F")

    elements = {}
    for name, values in FILTERS.items():
        if values is None:
            continue
        resistance, capacitance = values
        count = math.ceil(capacitance / CMIM_LARGEST - 1e-9)
        side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * capacitance / count)) / (2 * area)
        elements[name] = {
            "rhigh": {"w_m": RESISTOR_WIDTH, "l_m": _snap((resistance - offset) / slope)},
            "cmim": {"w_m": _snap(side), "l_m": _snap(side), "count": count},
        }
    return elements


def filter_values(corner, elements, folder):
    """Resistance and capacitance of each filter's drawn elements at the corner."""
    resistances, capacitances = element_values(
        corner, [element["rhigh"]["l_m"] for element in elements.values()],
        [(element["cmim"]["w_m"], element["cmim"]["count"]) for element in elements.values()], folder)
    return {name: {"r_ohm": round5(resistance), "c_f": round5(capacitance)}
            for name, resistance, capacitance in zip(elements, resistances, capacitances)}


# MIRROR DECK
def scale_name(scale):
    if isinstance(scale, tuple):
        return f"w{scale[0]:g}l{scale[1]:g}"
    return f"x{scale:g}"


def unit(scale):
    """w and l in m and the fingers of one mirror unit; a (width, length) pair scales them apart."""
    width, length = scale if isinstance(scale, tuple) else (scale, scale)
    return UNIT_WIDTH * width, UNIT_LENGTH * length, FINGERS * width


def _device(name, drain, gate, scale):
    w, l, ng = unit(scale)
    return f"{name} {drain} {gate} 0 0 sg13_lv_nmos w={w:g} l={l:g} ng={ng}"


def mirror_body(scale, element):
    """1:8 mirror whose output current reads as the voltage of node sense, 1 V per A."""
    gate = "gate" if element else "ref"
    lines = ["iref 0 ref dc 0 ac 1", _device("xref", "ref", "ref", scale)]
    if element:
        lines.append(resistor_line("xfilter", "ref", "gate", element["rhigh"]["l_m"]))
        lines += capacitor_lines("xhold", "gate", element["cmim"]["w_m"], element["cmim"]["count"])

    # Eight instances rather than m=8, since the kit draws mismatch once per instance.
    lines += [_device(f"xout{index}", "tail", gate, scale) for index in range(RATIO)]
    lines += ["vsense tail drain 0", "vtail drain 0 dc 0 ac 0", "hsense sense 0 vsense 1"]
    return "\n".join(lines)


def _device_sum(parameter):
    return " + ".join(f"@n.xout{index}.nsg13_lv_nmos[{parameter}]" for index in range(RATIO))


def mirror_control(currents, voltages):
    """Operating point and noise at every current and drain voltage."""
    lines = []
    for row, current in enumerate(currents):
        lines.append(f"alter iref dc = {current / RATIO:.10g}")
        for column, voltage in enumerate(voltages):
            point = f"{row}_{column}"
            lines += [f"alter vtail dc = {voltage:.10g}", "op"]
            lines += echo(f"current_{point}", "-i(vsense)")
            lines += echo(f"reference_{point}", "v(ref)")
            lines += echo(f"vdsat_{point}", "@n.xout0.nsg13_lv_nmos[vdss]")
            lines += echo(f"gm_out_{point}", _device_sum("gm"))
            lines += echo(f"gm_ref_{point}", "@n.xref.nsg13_lv_nmos[gm]")
            lines += echo(f"gds_ref_{point}", "@n.xref.nsg13_lv_nmos[gds]")
            # drain admittance of the eight outputs at 2 f0, driven from the tail source alone
            lines += [
                "alter @iref[acmag] = 0",
                "alter @vtail[acmag] = 1",
                f"ac lin 1 {ADMITTANCE_FREQUENCY:g} {ADMITTANCE_FREQUENCY:g}",
            ]
            lines += echo(f"g_out_{point}", "real(-i(vtail))")
            lines += echo(f"c_out_{point}", f"imag(-i(vtail)) / {2 * math.pi * ADMITTANCE_FREQUENCY:.10g}")
            lines += ["destroy all", "alter @vtail[acmag] = 0", "alter @iref[acmag] = 1"]
            lines += [
                "destroy all",
                f"noise v(sense) iref dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[1]:g}",
                "setplot noise1",
            ]
            for index in range(len(NOISE_FREQUENCIES)):
                lines += echo(f"frequency{index}_{point}", f"frequency[{index}]")
                lines += echo(f"noise{index}_{point}", f"onoise_spectrum[{index}]")
            lines.append("destroy all")
    return "\n".join(lines)


def mirror_points(corner, scale, element, currents, voltages, folder):
    where = f"mirror {scale_name(scale)} at {corner.name}"
    figures = run(f"1:{RATIO} sg13_lv_nmos mirror {scale_name(scale)}", corner, mirror_body(scale, element),
                  mirror_control(currents, voltages), folder)
    points = {}
    for row in range(len(currents)):
        for column in range(len(voltages)):
            point = f"{row}_{column}"
            names = ["current", "reference", "vdsat", "gm_out", "gm_ref", "gds_ref", "g_out", "c_out"]
            names += [f"{kind}{index}" for kind in ("frequency", "noise") for index in range(len(NOISE_FREQUENCIES))]
            values = dict(zip(names, need(figures, [f"{name}_{point}" for name in names], where)))
            for index, frequency in enumerate(NOISE_FREQUENCIES):
                if not math.isclose(values[f"frequency{index}"], frequency, rel_tol=1e-6):
                    raise SimulationError(f"{where}: noise point {index} is at {values[f'frequency{index}']:g} Hz, "
                                          f"not {frequency:g} Hz")
            points[row, column] = values
    return points


def _grid(points, key, rows, columns):
    return [[round5(points[row, column][key]) for column in range(columns)] for row in range(rows)]


def mirror_table(corners, work, scales=SCALES, filters=tuple(FILTERS), currents=TAIL_CURRENTS, voltages=TAIL_VOLTAGES):
    """Output current, noise and headroom of the tail mirror, table[part][scale][(filter)][corner]."""
    work = Path(work) / "mirror"
    currents, voltages = tuple(currents), tuple(voltages)
    rows, columns = len(currents), len(voltages)
    unknown = [name for name in filters if name not in FILTERS]
    if unknown:
        raise SimulationError(f"no mirror gate filter named {', '.join(unknown)}")
    elements = {}
    if any(FILTERS[name] for name in filters):
        if "typ" not in corners:
            raise SimulationError("the filter elements are sized at the typ corner, which is missing")
        sized = filter_elements(corners["typ"], work / "filters" / "sizing")
        elements = {name: sized[name] for name in filters if FILTERS[name]}

    table = {
        "device": "sg13_lv_nmos",
        "ratio": RATIO,
        "tail_current_a": list(currents),
        "v_tail_v": list(voltages),
        "index": "grid[tail current][v_tail]; lists by tail current",
        "noise_frequencies_hz": list(NOISE_FREQUENCIES),
        "admittance_frequency_hz": ADMITTANCE_FREQUENCY,
        "units": {},
        "filters": {name: {"r_nominal_ohm": FILTERS[name][0], "c_nominal_f": FILTERS[name][1], **elements[name]}
                    for name in elements},
        "filter_values": {},
        "dc": {},
        "noise": {},
        "worst": {},
    }
    if elements:
        for corner in corners.values():
            values = filter_values(corner, elements, work / "filters" / corner.name)
            for name in elements:
                table["filter_values"].setdefault(name, {})[corner.name] = values[name]

    for scale in scales:
        w, l, ng = unit(scale)
        key = scale_name(scale)
        table["units"][key] = {"w_m": round5(w), "l_m": round5(l), "ng": ng, "gate_area_um2": round5(w * l * 1e12)}
        table["dc"][key], table["noise"][key], table["worst"][key] = {}, {}, {}

        # The filter passes no DC, so the DC figures come from the deck without it where there is one.
        order = sorted(filters, key=lambda name: FILTERS[name] is not None)
        for name in order:
            noise = table["noise"][key][name] = {}
            for corner in corners.values():
                points = mirror_points(corner, scale, elements.get(name), currents, voltages,
                                       work / key / name / corner.name)
                noise[corner.name] = {
                    "noise_100khz_a_rthz": _grid(points, "noise0", rows, columns),
                    "noise_1mhz_a_rthz": _grid(points, "noise1", rows, columns),
                    "output_current_a": _grid(points, "current", rows, columns),
                    # the outputs' drain admittance with this filter's gate: the hold capacitors short it at 2 f0
                    "g_out_s": _grid(points, "g_out", rows, columns),
                    "c_out_f": _grid(points, "c_out", rows, columns),
                }
                if name == order[0]:
                    table["dc"][key][corner.name] = {
                        "output_current_a": _grid(points, "current", rows, columns),
                        "reference_gate_v": [round5(points[row, 0]["reference"]) for row in range(rows)],
                        "vdsat_v": _grid(points, "vdsat", rows, columns),
                        "gm_out_s": _grid(points, "gm_out", rows, columns),
                        "gm_ref_s": _grid(points, "gm_ref", rows, columns),
                        "gds_ref_s": _grid(points, "gds_ref", rows, columns),
                        "g_out_s": _grid(points, "g_out", rows, columns),
                        "c_out_f": _grid(points, "c_out", rows, columns),
                    }
            table["worst"][key][name] = worst_noise(noise)
    return table


def worst_noise(noise):
    """Highest noise over the corners at each point, with the corner it came from."""
    first = next(iter(noise.values()))
    result = {}
    for figure in ("noise_100khz_a_rthz", "noise_1mhz_a_rthz"):
        rows, columns = len(first[figure]), len(first[figure][0])
        picks = [[worst_corner({corner: values[figure][row][column] for corner, values in noise.items()})
                  for column in range(columns)] for row in range(rows)]
        result[figure] = [[value for _, value in row] for row in picks]
        result[figure.replace("_a_rthz", "_corner")] = [[corner for corner, _ in row] for row in picks]
    return result
