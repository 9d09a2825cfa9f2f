from dataclasses import dataclass

import klayout.db as db

from micqo.kit import LAYERS
from micqo.layout.coil import CoilShapes, draw_coil
from micqo.layout.core import draw_core, core_ports
from micqo.layout.draw import Canvas, snap
from micqo.layout.floorplan import coil_placements
from micqo.layout.kit_cells import new_layout, pcell, read_layout

CORE_X = -272.0  # core I frame origin; core Q is its mirror image about x = 0
COIL_NETS = {
    "tank_i": {"LA": "IP", "LB": "IN", "LC": "VDD", "GND": "GND"},
    "tank_q": {"LA": "QP", "LB": "QN", "LC": "VDD", "GND": "GND"},
    "couple": {"LA": "EI", "LB": "EQ", "LC": "TAIL", "GND": "GND"},
}
COIL_CELLS = {"tank_i": "qvco_tank_i", "tank_q": "qvco_tank_q", "couple": "qvco_couple"}

# BOTTOM STRIP
# Under the coupling coil and the two gaps: the tail mirror and bias, and the buses that join both sides.
BUS = {  # net: (metal, y low, y high)
    "VDD": ("TopMetal2", -175.0, -167.0),
    "GND": ("Metal1", -175.0, -171.0),
    "VCTRL": ("Metal3", -169.0, -167.0),
    "VREF": ("Metal4", -166.0, -164.0),
    "GATE": ("Metal5", -162.0, -160.0),
}
DEVICE_ROW = -146.0  # source edge of the tail row
TAIL_X = -26.4
UNIT_PITCH = 6.6
REFERENCE_X = -40.0
BIAS_X = 34.0
TOP_X = 46.0
FILTER_Y = -156.5
IREF_Y = (-153.5, -152.5)

# GAP LANES, left gap in qvco coordinates; the right gap is the mirror image
COUPLE_LANE = (-173.0, -167.0)  # TopMetal1
VDD_LANE = (-147.0, -139.0)  # TopMetal2
GATE_LANE = (-137.5, -135.5)  # Metal5
GND_LANE = (-264.0, -262.0)  # Metal1
HOLD_Y = 58.0


REFERENCE_EDGE = -133.1  # left cell edge of the coupling coil that the gap's numbers are drawn for
TANK_CLEARANCE = 3.0  # tank cell edge to the leftmost shape of the gap


class QvcoError(ValueError):
    pass


@dataclass(frozen=True)
class Leads:
    """Coil lead ends as the gap's drawing sees them (left gap, shifted to the reference edge), um."""
    tank_x: float  # end of tank I's leads
    tank_feed: float  # |y| of LA and LB
    tank_width: float
    tank_edge: float  # tank I cell edge
    couple_y: float  # end of the coupling coil's leads
    couple_feed: float  # |x| of LA and LB, qvco frame
    couple_width: float
    shift: float  # gap drawing frame to qvco frame, along x


def _leads(tank, couple, placements):
    tank_shapes, couple_shapes = CoilShapes(tank), CoilShapes(couple)
    shift = -couple_shapes.bbox()[2] - REFERENCE_EDGE
    tank_x = placements["tank_i"].point(0.0, tank_shapes.lead_end)[0] - shift
    tank_edge = placements["tank_i"].point(0.0, -tank_shapes.bbox()[2])[0] - shift
    leads = Leads(tank_x, tank.tap_gap + tank.w / 2, tank.w, tank_edge, couple_shapes.lead_end,
                  couple.tap_gap + couple.w / 2, couple.w, shift)
    leftmost = CORE_X - 6.5
    if tank_edge > leftmost - TANK_CLEARANCE:
        raise QvcoError(f"the gap of {-couple_shapes.bbox()[2] - (tank_edge + shift):.1f} um can't hold a core "
                        f"cell; it needs {REFERENCE_EDGE - leftmost + TANK_CLEARANCE:.1f} um")
    return leads


def _coil_cell(layout, name, geometry, nets):
    cell = layout.create_cell(name)
    shapes = draw_coil(layout, cell, geometry, nets)
    return cell, shapes


# GAP
def _gap(canvas, ports, sizes, cells, holds, leads):
    """Routes of one core in its gap: tank leads, coupling lead, control, bias, supply, decoupling."""
    # tank leads: TopMetal1 from the coil to the core, TopMetal2 into its buses
    inner, outer = leads.tank_feed - leads.tank_width / 2, leads.tank_feed + leads.tank_width / 2
    for sign in (-1, 1):
        low, high = sorted((sign * inner, sign * outer))
        canvas.box("TopMetal1", leads.tank_x - 1.0, low, CORE_X - 4.0, high)
        bus_low, bus_high = sorted((sign * inner, sign * 24.0))
        canvas.box("TopMetal2", CORE_X - 12.0, bus_low, CORE_X - 4.0, bus_high)
        canvas.vias("TopVia2", CORE_X - 12.0, low, CORE_X - 4.0, high)

    # supply from the tank's centre tap, over the core and down the gap
    half = leads.tank_width / 2
    canvas.box("TopMetal2", leads.tank_x - 1.0, -half, VDD_LANE[1], half)
    canvas.box("TopMetal2", VDD_LANE[0], BUS["VDD"][1], VDD_LANE[1], half)

    # coupling lead
    x_port = CORE_X + ports["COUPLE"][1]
    y_port = ports["COUPLE"][2]
    run = (leads.couple_y - 10.9, leads.couple_y - 4.9)
    lead = (-leads.couple_feed - leads.shift - leads.couple_width / 2,
            -leads.couple_feed - leads.shift + leads.couple_width / 2)
    canvas.box("Metal5", x_port - 2.0, y_port - 6.0, x_port + 2.0, y_port + 0.5)
    canvas.stack("Metal5", "TopMetal1", COUPLE_LANE[0], y_port - 8.0, COUPLE_LANE[1], y_port - 2.0)
    canvas.box("TopMetal1", COUPLE_LANE[0], run[0], COUPLE_LANE[1], y_port - 2.0)
    canvas.box("TopMetal1", COUPLE_LANE[0], run[0], lead[1], run[1])
    canvas.box("TopMetal1", lead[0], run[0], lead[1], leads.couple_y + 1.0)

    # control and bias reference down to their buses
    x_control = CORE_X + ports["VCTRL"][1]
    canvas.box("Metal3", x_control - 1.0, BUS["VCTRL"][1], x_control + 1.0, y_port + 0.5)
    x_reference = CORE_X + ports["VREF"][1]
    canvas.box("Metal3", x_reference - 0.85, y_port - 8.0, x_reference + 0.85, y_port + 0.5)
    canvas.stack("Metal3", "Metal4", x_reference - 1.0, y_port - 8.0, x_reference + 1.0, y_port - 6.0)
    canvas.box("Metal4", x_reference - 1.0, BUS["VREF"][1], x_reference + 1.0, y_port - 6.0)

    # core ground to the ground bus, tank ring to the core ring
    canvas.box("Metal1", GND_LANE[0], BUS["GND"][1], GND_LANE[1], y_port + 3.0)
    canvas.box("Metal1", leads.tank_edge - 2.0, -30.0, CORE_X - 2.0, -27.0)

    # decoupling, bottom of the gap
    _decoupling(canvas, cells, sizes, x_reference)

    # gate hold capacitors, top of the gap
    canvas.box("Metal5", GATE_LANE[0], BUS["GATE"][1], GATE_LANE[1], HOLD_Y - 2.0)
    canvas.stack("Metal5", "TopMetal1", GATE_LANE[0] - 1.0, HOLD_Y - 6.0, GATE_LANE[1] + 1.0, HOLD_Y - 2.0)
    side = sizes["filter"]["c"]
    for index in holds:
        x = -141.5 - side - index * (side + 3.4)
        canvas.place(cells["hold"], x, HOLD_Y)
        canvas.box("TopMetal1", x + 2.0, HOLD_Y - 6.0, x + 6.0, HOLD_Y + 1.0)
        canvas.box("Metal5", x + 8.0, 50.0, x + 12.0, HOLD_Y)
        canvas.stack("Metal1", "Metal5", x + 8.0, 48.0, x + 12.0, 50.0)
    left = -141.5 - side - max(holds) * (side + 3.4) + 2.0
    canvas.box("TopMetal1", left, HOLD_Y - 6.0, GATE_LANE[1] + 1.0, HOLD_Y - 3.5)


def _decoupling(canvas, cells, sizes, x_reference):
    vref = sizes["decoupling"]["vref"]
    x, y = -262.0, -100.0
    canvas.place(cells["vref"], x, y)
    # the bias reference lane runs under the plate, so the stack sits just past its edge
    outside = x + vref + 0.6 + 0.8
    canvas.box("TopMetal1", x + vref - 3.0, y + 2.0, outside + 3.0, y + 6.0)
    canvas.box("Metal4", x_reference - 1.0, y + 2.0, outside + 3.0, y + 6.0)
    canvas.stack("Metal4", "TopMetal1", outside, y + 2.0, outside + 3.0, y + 6.0)
    canvas.box("Metal5", x - 0.6, y + 2.0, GND_LANE[1] + 0.2, y + 6.0)
    canvas.stack("Metal1", "Metal5", GND_LANE[0], y + 2.0, GND_LANE[1] + 0.2, y + 6.0)

    vdd = sizes["decoupling"]["vdd"]
    x, y = -230.0, -155.0
    canvas.place(cells["vdd"], x, y)
    canvas.vias("TopVia2", x + vdd - 8.0, y + 4.0, x + vdd - 2.0, y + 10.0)
    canvas.box("TopMetal2", x + vdd - 8.0, y + 4.0, VDD_LANE[0] + 0.5, y + 10.0)
    canvas.box("Metal5", x + 2.0, BUS["GATE"][2] + 1.0, x + 6.0, y)
    canvas.stack("Metal1", "Metal5", x + 2.0, BUS["GATE"][2] + 1.0, x + 6.0, BUS["GATE"][2] + 3.0)
    canvas.box("Metal1", GND_LANE[0], BUS["GATE"][2] + 1.0, x + 6.0, BUS["GATE"][2] + 3.0)


# TAIL AND BIAS
def _mirror_unit(canvas, cell, x, y):
    """One mirror unit of ng fingers: sources down to the ground bar, drains up on Metal2, gates joined on Metal1."""
    fingers = 8
    canvas.place(cell, x, y)
    canvas.box("GatPoly", x + 0.34, y + 5.1, x + 5.4, y + 5.6)
    for finger in range(fingers):
        gate = x + 0.34 + 0.68 * finger
        canvas.box("Cont", gate + 0.07, y + 5.29, gate + 0.23, y + 5.45)
    canvas.box("Metal1", x + 0.3, y + 5.2, x + 5.44, y + 5.55)
    for strip in range(fingers + 1):
        left = x + 0.07 + 0.68 * strip
        if strip % 2 == 0:
            canvas.box("Metal1", left, y - 1.0, left + 0.16, y + 0.1)
        else:
            canvas.box("Metal1", left - 0.075, y + 2.345, left + 0.235, y + 2.655)
            canvas.box("Via1", left - 0.015, y + 2.405, left + 0.175, y + 2.595)
            canvas.box("Metal2", left - 0.075, y + 2.3, left + 0.235, y + 6.4)


def _bottom(canvas, cells, sizes, leads):
    y = DEVICE_ROW
    units = [TAIL_X + UNIT_PITCH * index for index in range(sizes["mirror"]["ratio"])]
    for x in [REFERENCE_X] + units:
        _mirror_unit(canvas, cells["mirror"], x, y)

    # ground bar under the row, dropped to the ground bus
    canvas.box("Metal1", REFERENCE_X - 0.5, y - 1.4, BIAS_X + 0.5, y - 0.9)
    for x in (units[0] + 1.0, units[-1] + 4.0):
        canvas.vias("Via1", x - 0.4, y - 1.4, x + 0.4, y - 0.9)
        canvas.box("Metal2", x - 0.4, BUS["GND"][1], x + 0.4, y - 0.9)
        canvas.vias("Via1", x - 0.4, BUS["GND"][1] + 0.5, x + 0.4, BUS["GND"][2] - 0.5)

    # tail drains to the centre tap of the coupling coil
    canvas.box("Metal2", units[0] + 0.3, y + 5.8, units[-1] + 5.4, y + 6.4)
    canvas.stack("Metal2", "TopMetal2", -3.0, y + 5.8, 3.0, y + 10.0)
    half = leads.couple_width / 2
    canvas.box("TopMetal2", -half, y + 8.0, half, leads.couple_y + 1.0)

    # tail gates to the gate bus
    canvas.box("Metal1", units[0] - 3.8, y + 5.2, units[-1] + 5.44, y + 5.55)
    canvas.stack("Metal1", "Metal5", units[0] - 4.2, y + 4.6, units[0] - 2.2, y + 6.6)
    canvas.box("Metal5", units[0] - 4.2, BUS["GATE"][1], units[0] - 2.2, y + 6.6)

    # reference: drain and gate to IREF
    x = REFERENCE_X
    canvas.box("Metal2", x - 1.5, y + 5.8, x + 5.4, y + 6.4)
    canvas.box("Metal1", x - 1.5, y + 5.2, x + 0.5, y + 5.55)
    canvas.box("Metal2", x - 1.5, IREF_Y[0], x - 0.7, y + 6.4)
    canvas.box("Metal1", x - 1.5, y + 5.0, x - 0.7, y + 6.6)
    canvas.vias("Via1", x - 1.5, y + 5.6, x - 0.7, y + 6.4)

    # filter resistor from IREF to the gate bus
    resistor = sizes["filter"]["r"]
    length = resistor["l"]
    start = -snap(length / 2)
    canvas.place(cells["filter"], start, FILTER_Y, rotation=270)
    left, right = start - 0.15, start + length + 0.15
    canvas.box("Metal1", left - 2.0, FILTER_Y - 0.48, left, FILTER_Y - 0.02)
    canvas.stack("Metal1", "Metal2", left - 3.2, FILTER_Y - 0.9, left - 0.8, FILTER_Y + 0.4)
    canvas.box("Metal2", left - 3.2, FILTER_Y, left - 2.0, IREF_Y[1])
    canvas.box("Metal2", left - 3.2, IREF_Y[0], x - 0.7, IREF_Y[1])
    canvas.box("Metal1", right, FILTER_Y - 0.48, right + 2.0, FILTER_Y - 0.02)
    canvas.stack("Metal1", "Metal2", right + 0.8, FILTER_Y - 0.9, right + 3.2, FILTER_Y + 0.4)
    canvas.stack("Metal2", "Metal5", right + 2.0, BUS["GATE"][2] + 0.5, right + 3.2, FILTER_Y - 0.9)
    canvas.box("Metal2", right + 2.0, BUS["GATE"][2] + 0.5, right + 3.2, FILTER_Y + 0.4)
    canvas.box("Metal5", right + 2.0, BUS["GATE"][1], right + 3.2, FILTER_Y - 0.9)
    canvas.pin("Metal2", "IREF", left - 3.2, IREF_Y[0], left - 2.0, IREF_Y[1])

    # bias sink: drain VREF, gate GATE
    x = BIAS_X
    canvas.place(cells["bias"], x, y)
    canvas.box("GatPoly", x + 0.26, y + 5.1, x + 0.72, y + 5.62)
    canvas.box("Cont", x + 0.41, y + 5.31, x + 0.57, y + 5.47)
    canvas.box("Metal1", x + 0.3, y + 5.2, x + 0.68, y + 5.58)
    canvas.box("Via1", x + 0.395, y + 5.295, x + 0.585, y + 5.485)
    canvas.box("Metal2", x - 2.0, y + 5.2, x + 0.68, y + 5.58)
    canvas.box("Metal2", x - 2.0, BUS["GATE"][1] + 0.5, x - 1.2, y + 5.58)
    canvas.stack("Metal2", "Metal5", x - 2.4, BUS["GATE"][1], x - 0.8, BUS["GATE"][2])
    canvas.box("Metal1", x + 0.07, y - 1.0, x + 0.23, y + 0.1)
    canvas.box("Metal1", x + 0.675, y + 2.345, x + 0.985, y + 2.655)
    canvas.box("Via1", x + 0.735, y + 2.405, x + 0.925, y + 2.595)
    canvas.box("Metal2", x + 0.675, BUS["VREF"][1] + 0.2, x + 0.985, y + 2.655)
    canvas.stack("Metal2", "Metal4", x + 0.3, BUS["VREF"][1], x + 1.4, BUS["VREF"][2])

    # supply to bias reference resistor
    x = TOP_X
    top = sizes["r_top"]
    canvas.place(cells["top"], x, y)
    canvas.box("Metal1", x + 0.02, y - 5.0, x + top["w"] - 0.02, y - 0.15)
    canvas.stack("Metal1", "Metal4", x, y - 6.0, x + top["w"], y - 4.0)
    canvas.box("Metal4", x + 2.0, BUS["VREF"][1], x + 4.0, y - 4.0)
    canvas.box("Metal1", x + 0.02, y + top["l"] + 0.15, x + top["w"] - 0.02, y + top["l"] + 4.5)
    canvas.stack("Metal1", "TopMetal2", x, y + top["l"] + 2.0, x + top["w"], y + top["l"] + 5.0)
    canvas.box("TopMetal2", x, BUS["VDD"][1], x + top["w"], y + top["l"] + 5.0)
    return units


def draw_qvco(design, sizes, coils, nocoil=False):
    """The qvco layout: returns (layout, top cell)."""
    layout = new_layout()
    top = layout.create_cell("qvco_nocoil" if nocoil else "qvco")
    canvas = Canvas(layout, top)
    tank, couple = coils["tank_coil"].geometry, coils["couple_coil"].geometry
    placements = coil_placements(tank, couple, sizes["coil_gap_um"])
    if not nocoil:
        for key, placement in placements.items():
            geometry = tank if placement.cell == "tank_coil" else couple
            cell, _ = _coil_cell(layout, COIL_CELLS[key], geometry, COIL_NETS[key])
            top.insert(db.DCellInstArray(cell.cell_index(), placement.trans))

    core = layout.create_cell("vco_core")
    draw_core(layout, core, sizes)

    mirror = sizes["mirror"]
    cells = {
        "mirror": pcell(layout, "nmos", w=f"{mirror['w']}u", l=f"{mirror['l']}u", ng=mirror["ng"]),
        "bias": pcell(layout, "nmos", w=f"{sizes['bias']['w']}u", l=f"{sizes['bias']['l']}u", ng=sizes["bias"]["ng"]),
        "filter": pcell(layout, "rhigh", w=f"{sizes['filter']['r']['w']}u", l=f"{sizes['filter']['r']['l']}u"),
        "top": pcell(layout, "rhigh", w=f"{sizes['r_top']['w']}u", l=f"{sizes['r_top']['l']}u"),
        "hold": pcell(layout, "cmim", w=f"{sizes['filter']['c']}u", l=f"{sizes['filter']['c']}u"),
        "vref": pcell(layout, "cmim", w=f"{sizes['decoupling']['vref']}u", l=f"{sizes['decoupling']['vref']}u"),
        "vdd": pcell(layout, "cmim", w=f"{sizes['decoupling']['vdd']}u", l=f"{sizes['decoupling']['vdd']}u"),
    }
    ports = core_ports()
    if sizes["filter"]["cells"] != 3:
        raise QvcoError("the generator draws three gate hold capacitors")
    leads = _leads(tank, couple, placements)
    left = canvas.moved(db.DCplxTrans(1, 0, False, leads.shift, 0))
    right = canvas.moved(db.DCplxTrans(1, 180, True, 0, 0) * db.DCplxTrans(1, 0, False, leads.shift, 0))
    for side in (left, right):
        side.place(core, CORE_X, 0.0)
    _gap(left, ports, sizes, cells, (0, 1), leads)
    _gap(right, ports, sizes, cells, (0,), leads)

    # buses
    reach = -(CORE_X + leads.shift) + 4.0
    for net, (metal, low, high) in BUS.items():
        canvas.box(metal, -reach, low, reach, high)
    _bottom(canvas, cells, sizes, leads)

    # PINS
    for net in ("VDD", "GND", "VCTRL"):
        metal, low, high = BUS[net]
        canvas.pin(metal, net, -4.0, low, 4.0, high)
    inner, outer = leads.tank_feed - leads.tank_width / 2, leads.tank_feed + leads.tank_width / 2
    x = (leads.tank_x + CORE_X - 12.0) / 2
    for side, (positive, negative) in ((left, ("IP", "IN")), (right, ("QP", "QN"))):
        side.pin("TopMetal1", positive, x - 2.0, -outer, x + 2.0, -inner)
        side.pin("TopMetal1", negative, x - 2.0, inner, x + 2.0, outer)
        # coil leads named in the top cell, for the join of the two extractions
        side.label("TopMetal2", "VDD", x, 0.0)
    couple_x = -leads.couple_feed - leads.shift
    left.label("TopMetal1", "EI", couple_x, leads.couple_y - 2.0)
    right.label("TopMetal1", "EQ", couple_x, leads.couple_y - 2.0)
    canvas.label("TopMetal2", "TAIL", 0.0, leads.couple_y - 2.0)
    return layout, top


# COIL-FREE COPY
# Magic can't extract the coils, so it sees qvco with every shape inside the coil markers removed. The
# rings, the lead stubs outside the markers and their labels stay, so the copy differs from qvco only
# inside the markers.
MARKER = "IND"


def coil_free(layout, top):
    """A cell qvco_nocoil beside top: the same instances, each coil cell replaced by its clipped copy."""
    marker = layout.layer(*LAYERS[MARKER])
    clipped = {}
    for instance in top.each_inst():
        child = instance.cell
        region = db.Region(child.begin_shapes_rec(marker))
        if region.is_empty() or child.name in clipped:
            continue
        free = layout.create_cell(f"{child.name}_free")
        region.merge()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if (info.layer, info.datatype) in MARKER_LAYERS:
                continue
            shapes = db.Region(child.begin_shapes_rec(index)) - region
            free.shapes(index).insert(shapes)
            for shape in child.shapes(index).each(db.Shapes.STexts):
                if not region.interacting(db.Region(shape.text.bbox().enlarged(1, 1))).is_empty():
                    continue
                free.shapes(index).insert(shape)
        clipped[child.name] = free
    copy = layout.create_cell("qvco_nocoil")
    for index in layout.layer_indexes():
        copy.shapes(index).insert(top.shapes(index))
    for instance in top.each_inst():
        array = instance.cell_inst.dup()
        if instance.cell.name in clipped:
            array.cell_index = clipped[instance.cell.name].cell_index()
        copy.insert(array)
    return copy


MARKER_LAYERS = {LAYERS[name] for name in ("IND", "IND.pin", "IND.text", "TEXT", "PWell.block", "NoRCX")} | {
    LAYERS[name] for name in LAYERS if name.endswith(".nofill")}


def write_qvco(design, sizes, coils, folder):
    """qvco.gds, qvco_nocoil.gds and vco_core.gds in folder; returns their paths."""
    layout, top = draw_qvco(design, sizes, coils)
    copy = coil_free(layout, top)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell in (top, copy, layout.cell("vco_core")):
        options = db.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        path = folder / f"{cell.name}.gds"
        layout.write(str(path), options)
        paths[cell.name] = path
    return paths


# FLOORPLAN
def floorplan(gds, sizes):
    """Blocks of the drawn qvco with their extent: [(block, count, width, height, x, y)] in um, centres."""
    if not gds.is_file():
        raise QvcoError(f"no layout at {gds}: run micqo layout first")
    layout = read_layout(gds)
    if not layout.has_cell("qvco"):
        raise QvcoError(f"{gds} holds no cell qvco")
    roles = {
        ("cmim", sizes["filter"]["c"]): "gate hold MIM",
        ("cmim", sizes["decoupling"]["vref"]): "VREF decoupling MIM",
        ("cmim", sizes["decoupling"]["vdd"]): "VDD decoupling MIM",
        ("nmos", sizes["mirror"]["w"]): "tail mirror and reference",
        ("nmos", sizes["bias"]["w"]): "bias sink",
        ("rhigh", sizes["filter"]["r"]["l"]): "gate filter resistor",
        ("rhigh", sizes["r_top"]["l"]): "VREF top resistor",
    }
    names = {"qvco_tank_i": "tank coil I", "qvco_couple": "coupling coil", "qvco_tank_q": "tank coil Q"}
    blocks = {}
    for instance in layout.cell("qvco").each_inst():
        cell = instance.cell
        box = instance.dbbox()
        if cell.name == "vco_core":
            name = "core I" if box.center().x < 0 else "core Q"
        elif cell.name in names:
            name = names[cell.name]
        elif cell.is_pcell_variant():
            parameters = cell.pcell_parameters_by_name()
            key = "w" if cell.basic_name() in ("cmim", "nmos") else "l"
            value = float(str(parameters[key]).rstrip("u"))
            name = next((role for (kind, size), role in roles.items()
                         if kind == cell.basic_name() and abs(size - value) < 1e-3), None)
            if name is None:
                raise QvcoError(f"qvco places a {cell.basic_name()} of {key} {value} um that no block owns")
        else:
            raise QvcoError(f"qvco places a cell {cell.name} that no block owns")
        if name not in names.values() and not name.startswith("core"):
            x = box.center().x
            name += " (I side)" if x < -140.0 else " (Q side)" if x > 140.0 else ""
        count, whole = blocks.get(name, (0, db.DBox()))
        blocks[name] = (count + 1, whole + box)
    top = layout.cell("qvco").dbbox()
    rows = [("qvco", 1, top.width(), top.height(), top.center().x, top.center().y)]
    for name, (count, box) in blocks.items():
        rows.append((name, count, box.width(), box.height(), box.center().x, box.center().y))
    return rows
