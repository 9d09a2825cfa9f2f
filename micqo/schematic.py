"""Drawn sizes of every QVCO device, from the design point and the kit tables.

The design file holds electrical values (fF, Ohm, stripes, units). Here we turn each into the kit
device that will be drawn: cmim sides from the table's area and perimeter terms, rppd and rhigh lengths
from its sheet, head and width figures, HBTs and varactors as the instances that the layout places.
The Hdl21 generator (hdl/qvco.py) reads the result and builds the netlists from it alone.
"""

import math

from micqo.equations.devices import Kit, TableError
from micqo.kit import check_kit

GRID = 0.005  # um
CMIM_SIDE = (1.14, 100.0)  # um, the kit's least MIM width and our largest cell
RPPD_WIDTHS = {"r_b": 2.0, "r_e": 4.0}  # um
RHIGH_WIDTH = 6.0  # um, the base reference's top resistor
RESISTOR_LENGTH = (0.5, 400.0)  # um
DECOUPLING_PF = {"vref": 2.0, "vdd": 4.0}  # base reference and supply, two cmim cells each
DECOUPLING_CELLS = 2

PARAMETERS = ("hbt", "hbt_nx", "hbt_instances", "c1_ff", "c2_ff", "r_top_ohm", "r_b_ohm", "r_e_ohm", "c_e_pf",
              "varactor", "varactor_unit", "varactor_w_um", "varactor_l_um", "varactor_ng", "varactor_instances", "varactor_m", "c_fixed_ff", "iref_ua",
              "mirror_ratio", "mirror_scale", "mirror_filter", "bias_fingers", "coil_gap_um")


class SchematicError(ValueError):
    pass


def _snap(value):
    return round(round(value / GRID) * GRID, 3)


def _positive(parameters, name):
    value = parameters[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SchematicError(f"design parameter {name} = {value!r} must be a positive number")
    return value


def _count(parameters, name):
    value = parameters[name]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SchematicError(f"design parameter {name} = {value!r} must be a whole number of at least 1")
    return value


def cmim_side(capacitance, kit, corner="typ"):
    """Side in um of the square cmim of capacitance F."""
    area, perimeter = kit.cmim(corner)
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    side = _snap(side)
    if not CMIM_SIDE[0] <= side <= CMIM_SIDE[1]:
        raise SchematicError(f"a cmim of {capacitance * 1e15:.4g} fF needs a {side} um side, outside "
                             f"{CMIM_SIDE[0]} to {CMIM_SIDE[1]} um")
    return side


def cmim_value(side, kit, corner="typ"):
    area, perimeter = kit.cmim(corner)
    return area * side ** 2 + perimeter * 4 * side


def resistor_length(resistance, kind, width, kit, corner="typ"):
    """Length in um of a resistor of the given width, from the table's sheet, heads and width offset."""
    entry = kit.data["passives"][corner][kind]
    heads = 2 * entry["head_ohm"] * entry["width_um"] / width
    length = _snap((resistance - heads) * (width + entry["width_delta_um"]) / entry["sheet_ohm_sq"])
    if not RESISTOR_LENGTH[0] <= length <= RESISTOR_LENGTH[1]:
        raise SchematicError(f"a {kind} of {resistance:.4g} Ohm at {width} um wide needs {length} um, outside "
                             f"{RESISTOR_LENGTH[0]} to {RESISTOR_LENGTH[1]} um")
    return length


def resistor_value(kind, width, length, kit, corner="typ"):
    entry = kit.data["passives"][corner][kind]
    return (2 * entry["head_ohm"] * entry["width_um"] / width
            + entry["sheet_ohm_sq"] * length / (width + entry["width_delta_um"]))


def _mos(unit):
    return {"w": round(unit["w_m"] * 1e6, 4), "l": round(unit["l_m"] * 1e6, 4), "ng": int(unit["ng"])}


def drawn(data, kit: Kit):
    """Every device of vco_core and qvco with its drawn size, from a loaded design file."""
    if not isinstance(data, dict):
        raise SchematicError("the design is not a table")
    check_kit(data.get("kit"))
    try:
        parameters = data["qvco"]["parameters"]
    except (KeyError, TypeError):
        raise SchematicError("the design holds no qvco parameters") from None
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise SchematicError(f"the design's qvco parameters lack {', '.join(missing)}")
    if parameters["hbt"] != "npn13G2" or parameters["varactor"] != "sg13_lv_nmos":
        raise SchematicError(f"the netlister draws npn13G2 cores and sg13_lv_nmos varactors, not "
                             f"{parameters['hbt']} and {parameters['varactor']}")
    for name in ("c1_ff", "c2_ff", "r_top_ohm", "r_b_ohm", "r_e_ohm", "c_e_pf", "c_fixed_ff", "iref_ua"):
        _positive(parameters, name)
    gap = parameters["coil_gap_um"]
    if isinstance(gap, bool) or not isinstance(gap, (int, float)) or not math.isfinite(gap) or gap < 0:
        raise SchematicError(f"design parameter coil_gap_um = {gap!r} must be a number of at least 0")
    stripes = _count(parameters, "hbt_nx")
    instances = _count(parameters, "hbt_instances")
    if stripes % instances:
        raise SchematicError(f"{stripes} stripes do not split into {instances} like instances")
    for name in ("varactor_instances", "varactor_m", "varactor_ng", "mirror_ratio", "bias_fingers"):
        _count(parameters, name)
    for name in ("varactor_w_um", "varactor_l_um"):
        _positive(parameters, name)

    try:
        mirror_unit = kit.mirror_unit(parameters["mirror_scale"])
    except (KeyError, TypeError):
        raise SchematicError(f"the kit tables hold no mirror {parameters['mirror_scale']!r}") from None
    fingers = parameters["bias_fingers"]
    if fingers > mirror_unit["ng"]:
        raise SchematicError(f"the bias sink's {fingers} fingers exceed the mirror unit's {mirror_unit['ng']}")
    if parameters["mirror_filter"] == "none":
        hold = None
    else:
        hold = kit.mirror_filter(parameters["mirror_filter"])
        if hold is None:
            raise SchematicError(f"the kit tables hold no gate filter {parameters['mirror_filter']!r}")

    def cap(femto):
        return cmim_side(femto * 1e-15, kit)

    decoupling = {name: cmim_side(value * 1e-12 / DECOUPLING_CELLS, kit) for name, value in DECOUPLING_PF.items()}
    return {
        "hbt": {"nx": stripes // instances, "instances": instances},
        "c1": cap(parameters["c1_ff"]),
        "c2": cap(parameters["c2_ff"]),
        "c_e": cap(parameters["c_e_pf"] * 1e3),
        # the differential MIM across each tank is drawn as two of half its value, anti-parallel
        "c_fixed": cap(parameters["c_fixed_ff"] / 2),
        "r_b": {"w": RPPD_WIDTHS["r_b"], "l": resistor_length(parameters["r_b_ohm"], "rppd", RPPD_WIDTHS["r_b"], kit)},
        "r_e": {"w": RPPD_WIDTHS["r_e"], "l": resistor_length(parameters["r_e_ohm"], "rppd", RPPD_WIDTHS["r_e"], kit)},
        "r_top": {"w": RHIGH_WIDTH, "l": resistor_length(parameters["r_top_ohm"], "rhigh", RHIGH_WIDTH, kit)},
        "varactor": {"w": parameters["varactor_w_um"], "l": parameters["varactor_l_um"], "ng": parameters["varactor_ng"],
                     "rfmode": int(kit.data["mos_varactor"]["rfmode"]),
                     # each of the m units of an instance is drawn as a device of its own
                     "instances": parameters["varactor_instances"] * parameters["varactor_m"], "m": 1},
        "mirror": {**_mos(mirror_unit), "ratio": parameters["mirror_ratio"]},
        "bias": {**_mos(mirror_unit), "w": round(mirror_unit["w_m"] * 1e6 * fingers / mirror_unit["ng"], 4), "ng": fingers},
        "filter": None if hold is None else {
            "r": {"w": round(hold["rhigh"]["w_m"] * 1e6, 4), "l": round(hold["rhigh"]["l_m"] * 1e6, 4)},
            "c": round(hold["cmim"]["w_m"] * 1e6, 4), "cells": int(hold["cmim"]["count"])},
        "decoupling": {"vref": decoupling["vref"], "vdd": decoupling["vdd"], "cells": DECOUPLING_CELLS},
        "iref_ua": parameters["iref_ua"],
        "coil_gap_um": float(gap),
    }


def load_kit(path=None):
    try:
        return Kit(path) if path else Kit()
    except TableError as error:
        raise SchematicError(str(error)) from None
