import math
from pathlib import Path

import klayout.db as db

from micqo.coil.geometry import LEAD, PORT, VIA_ENCLOSURE, VIA_SIZE, VIA_SPACE, CoilGeometry, octagon, snap
from micqo.kit import LAYERS

DBU = 0.001
GUARD_WIDTH = 2.0  # ptap ring, Activ
GUARD_CLEARANCE = 25.0  # marker to guard ring
GUARD_GAP = 10.0  # break in the ring, far from the ports
MARKER_MARGIN = 5.0  # winding to marker


def _region(points):
    return db.Region(db.Polygon([db.Point(round(x / DBU), round(y / DBU)) for x, y in points]))


def _box(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU)))


def _bar(x_end, upper_lane, lower_lane, width, mirror=False):
    """Crossing bar from the upper lane on the left to the lower lane on the right, 45 degree jog, on grid."""
    half = width / 2
    middle = (upper_lane + lower_lane) / 2  # centre line x + y = middle at x = 0
    offset = snap(width / math.sqrt(2))
    upper = middle + offset
    lower = middle - offset
    points = [
        (-x_end, upper_lane + half), (upper - upper_lane - half, upper_lane + half),
        (upper - lower_lane - half, lower_lane + half), (x_end, lower_lane + half),
        (x_end, lower_lane - half), (lower - lower_lane + half, lower_lane - half),
        (lower - upper_lane + half, upper_lane - half), (-x_end, upper_lane - half),
    ]
    if mirror:
        points = [(-x, y) for x, y in reversed(points)]
    return _region(points)


def _via_array(x1, y1, x2, y2):
    """TopVia2 array centred in a landing, enclosure kept on every side."""
    pitch = VIA_SIZE + VIA_SPACE
    vias = db.Region()
    counts = []
    for low, high in ((x1, x2), (y1, y2)):
        counts.append(int((high - low - 2 * VIA_ENCLOSURE + VIA_SPACE) // pitch))
    span_x = counts[0] * pitch - VIA_SPACE
    span_y = counts[1] * pitch - VIA_SPACE
    x0 = snap((x1 + x2 - span_x) / 2)
    y0 = snap((y1 + y2 - span_y) / 2)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = x0 + i * pitch
            y = y0 + j * pitch
            vias += _box(x, y, x + VIA_SIZE, y + VIA_SIZE)
    return vias


class CoilShapes:
    """Winding, ports and markers of one coil, centred on the origin, ports at the bottom."""

    def __init__(self, geometry: CoilGeometry):
        self.geometry = geometry
        g = geometry
        w, p = g.w, g.pitch
        half_outer = g.outer / 2
        self.marker_bottom = snap(-(half_outer + LEAD))
        lead_end = self.marker_bottom - 2 * PORT

        # TURNS
        rings = []
        for ring in range(g.nr_r):
            apothem = g.ring_inner(ring) / 2
            rings.append(_region(octagon(apothem + w)) - _region(octagon(apothem)))
        top_cut = _box(-g.cross_inner, 0, g.cross_inner, half_outer + 1)
        tm2 = db.Region()
        for ring, shape in enumerate(rings):
            shape -= top_cut
            if ring == g.nr_r - 1:
                shape -= _box(-g.tap_gap, -half_outer - 1, g.tap_gap, 0)
            tm2 += shape

        # CROSSING
        inner_lane = g.d / 2 + w / 2
        outer_lane = inner_lane + p
        tm2 += _bar(g.cross_inner, outer_lane, inner_lane, w)
        tm1 = _bar(g.cross_outer, outer_lane, inner_lane, w, mirror=True)
        vias = _via_array(-g.cross_outer, inner_lane - w / 2, -g.cross_inner, inner_lane + w / 2)
        vias += _via_array(g.cross_inner, outer_lane - w / 2, g.cross_outer, outer_lane + w / 2)

        # FEEDS
        feed_top = -(g.ring_inner(g.nr_r - 1) / 2)
        feed_x = g.tap_gap + w / 2
        self.ports = {}
        for name, x in (("LA", -feed_x), ("LB", feed_x)):
            tm1 += _box(x - w / 2, lead_end, x + w / 2, feed_top)
            vias += _via_array(x - w / 2, feed_top - w, x + w / 2, feed_top)
            self.ports[name] = ("TopMetal1", x)
        tm2 += _box(-w / 2, lead_end, w / 2, -(g.d / 2 + w / 2))
        self.ports["LC"] = ("TopMetal2", 0.0)

        self.tm1 = tm1.merged()
        self.tm2 = tm2.merged()
        self.vias = vias
        self.lead_end = lead_end

        # MARKER
        apothem = half_outer + MARKER_MARGIN
        self.marker = _box(-apothem, self.marker_bottom, apothem, apothem)

        # GUARD RING
        inner = apothem + GUARD_CLEARANCE
        self.guard_inner = inner
        self.guard_outer = inner + GUARD_WIDTH
        outer = inner + GUARD_WIDTH
        # One break at the top keeps the ring from acting as a shorted turn.
        self.guard_sides = [
            (-outer, -outer, outer, -inner),
            (-outer, -inner, -inner, inner),
            (inner, -inner, outer, inner),
            (-outer, inner, -GUARD_GAP / 2, outer),
            (GUARD_GAP / 2, inner, outer, outer),
        ]
        self.guard = db.Region()
        for side in self.guard_sides:
            self.guard += _box(*side)
        self.guard.merge()

    def bbox(self):
        """Cell extent in um: x1, y1, x2, y2."""
        edge = self.guard_outer
        return (-edge, -edge, edge, edge)


def _contacts(sides):
    """Single row of Cont down the middle of each guard ring side."""
    size, space, inset = 0.16, 0.26, 0.42
    contacts = db.Region()
    for x1, y1, x2, y2 in sides:
        horizontal = (x2 - x1) >= (y2 - y1)
        low, high = (x1, x2) if horizontal else (y1, y2)
        count = int((high - low - 2 * inset + space) // (size + space))
        start = snap((low + high - (count * (size + space) - space)) / 2)
        middle = snap(((y1 + y2) if horizontal else (x1 + x2)) / 2 - size / 2)
        for i in range(count):
            along = start + i * (size + space)
            if horizontal:
                contacts += _box(along, middle, along + size, middle + size)
            else:
                contacts += _box(middle, along, middle + size, along + size)
    return contacts


def draw_coil(layout: db.Layout, cell: db.Cell, geometry: CoilGeometry, port_names: dict):
    """Draw a coil into cell; port_names maps LA, LB, LC to the cell's port labels."""
    shapes = CoilShapes(geometry)
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
    g = geometry

    cell.shapes(layer["TopMetal2"]).insert(shapes.tm2)
    cell.shapes(layer["TopMetal1"]).insert(shapes.tm1)
    cell.shapes(layer["TopVia2"]).insert(shapes.vias)

    # KIT MARKERS
    for name in ("IND", "PWell.block", "NoRCX", "Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill",
                 "Metal3.nofill", "Metal4.nofill", "Metal5.nofill", "TopMetal1.nofill", "TopMetal2.nofill"):
        cell.shapes(layer[name]).insert(shapes.marker)
    text_size = round(g.w / 2 / DBU)
    centre = db.Trans(db.Point(0, round((g.d / 4) / DBU)))
    cell.shapes(layer["TEXT"]).insert(db.Text("inductor3", centre))
    y_port = shapes.marker_bottom
    for name, (metal, x) in shapes.ports.items():
        pin = _box(x - g.w / 2, y_port - PORT / 2, x + g.w / 2, y_port + PORT / 2)
        cell.shapes(layer["IND.pin"]).insert(pin)
        cell.shapes(layer[metal + ".pin"]).insert(_box(x - g.w / 2, shapes.lead_end, x + g.w / 2, y_port - PORT / 2))
        text = db.Text(name, db.Trans(db.Point(round(x / DBU), round(y_port / DBU))))
        text.size = text_size
        cell.shapes(layer["IND.text"]).insert(text)
        label = db.Text(port_names[name], db.Trans(db.Point(round(x / DBU), round((shapes.lead_end + PORT / 2) / DBU))))
        cell.shapes(layer[metal + ".text"]).insert(label)

    # GUARD RING
    cell.shapes(layer["Activ"]).insert(shapes.guard)
    cell.shapes(layer["pSD"]).insert(shapes.guard.sized(round(0.2 / DBU)))
    cell.shapes(layer["Metal1"]).insert(shapes.guard)
    cell.shapes(layer["Cont"]).insert(_contacts(shapes.guard_sides))
    ground = shapes.guard_outer - GUARD_WIDTH / 2
    cell.shapes(layer["Metal1.text"]).insert(db.Text(port_names["GND"], db.Trans(db.Point(0, round(-ground / DBU)))))
    return shapes


def write_coil(path: Path, cell_name: str, geometry: CoilGeometry, port_names: dict):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(cell_name)
    draw_coil(layout, cell, geometry, port_names)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
