import klayout.db as db

from micqo.kit import LAYERS

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# VIA RULES
# size, space, enclosure below, enclosure above (um); enclosures are the kit's minimum plus margin
VIA_RULES = {
    "Via1": (0.19, 0.29, 0.06, 0.06),
    "Via2": (0.19, 0.29, 0.06, 0.06),
    "Via3": (0.19, 0.29, 0.06, 0.06),
    "Via4": (0.19, 0.29, 0.06, 0.06),
    "TopVia1": (0.42, 0.42, 0.12, 0.45),
    "TopVia2": (0.9, 1.06, 0.52, 0.52),
}
VIA_BETWEEN = {
    ("Metal1", "Metal2"): "Via1",
    ("Metal2", "Metal3"): "Via2",
    ("Metal3", "Metal4"): "Via3",
    ("Metal4", "Metal5"): "Via4",
    ("Metal5", "TopMetal1"): "TopVia1",
    ("TopMetal1", "TopMetal2"): "TopVia2",
}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64,
             "TopMetal2": 2.0}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class DrawError(ValueError):
    pass


class Canvas:
    """Shapes of one cell in um, through an optional transformation of the drawing frame."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.DCplxTrans()

    def moved(self, trans):
        return Canvas(self.layout, self.cell, self.trans * trans)

    def _layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def _dbox(self, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.trans)
        return db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))

    def box(self, name, x1, y1, x2, y2):
        box = self._dbox(x1, y1, x2, y2)
        if box.width() <= 0 or box.height() <= 0:
            raise DrawError(f"empty {name} box at ({x1}, {y1})")
        self.cell.shapes(self._layer(name)).insert(box)
        return box

    def place(self, child, x, y, rotation=0, mirror=False):
        """Instance of child with its origin at (x, y) of the drawing frame; returns child frame to drawing frame."""
        local = db.DCplxTrans(1, rotation, mirror, x, y)
        whole = self.trans * local
        self.cell.insert(db.DCellInstArray(child.cell_index(), whole))
        return local

    def label(self, metal, text, x, y):
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self._layer(f"{metal}.text")).insert(
            db.DText(text, db.DTrans(db.DVector(snap(point.x), snap(point.y)))))

    def pin(self, metal, text, x1, y1, x2, y2):
        """Port label on a metal, with its pin shape."""
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        self.label(metal, text, (x1 + x2) / 2, (y1 + y2) / 2)

    def array(self, name, x1, y1, x2, y2, size, space, margin):
        """Square cuts of one layer centred in a landing, margin kept to its edges."""
        counts = []
        for low, high in ((min(x1, x2), max(x1, x2)), (min(y1, y2), max(y1, y2))):
            count = int((high - low - 2 * margin + space) // (size + space) + 1e-9)
            if count < 1:
                raise DrawError(f"{name}: landing {high - low:.3f} um holds no cut")
            counts.append(count)
        x0 = snap((x1 + x2 - (counts[0] * (size + space) - space)) / 2)
        y0 = snap((y1 + y2 - (counts[1] * (size + space) - space)) / 2)
        for i in range(counts[0]):
            for j in range(counts[1]):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(name, x, y, x + size, y + size)

    def vias(self, via, x1, y1, x2, y2):
        """Array of via centred in a landing, the enclosure of both metals kept."""
        size, space, below, above = VIA_RULES[via]
        self.array(via, x1, y1, x2, y2, size, space, max(below, above))

    def stack(self, low, high, x1, y1, x2, y2):
        """Pads on every metal from low to high over one landing, and the vias between them."""
        first, last = METALS.index(low), METALS.index(high)
        if first > last:
            raise DrawError(f"stack from {low} up to {high}")
        for index in range(first, last + 1):
            metal = METALS[index]
            if min(abs(x2 - x1), abs(y2 - y1)) < MIN_WIDTH[metal] - 1e-9:
                raise DrawError(f"{metal} pad of {abs(x2 - x1):.3f} x {abs(y2 - y1):.3f} um is under its width")
            self.box(metal, x1, y1, x2, y2)
            if index > first:
                self.vias(VIA_BETWEEN[(METALS[index - 1], metal)], x1, y1, x2, y2)


def contacts(canvas, x1, y1, x2, y2):
    """Cont array over a landing on Activ or GatPoly."""
    canvas.array("Cont", x1, y1, x2, y2, 0.16, 0.2, 0.08)


def substrate_tap(canvas, x1, y1, x2, y2):
    """p+ tap strip tied to Metal1."""
    canvas.box("Activ", x1, y1, x2, y2)
    canvas.box("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    canvas.box("Metal1", x1, y1, x2, y2)
    contacts(canvas, x1, y1, x2, y2)


def guard_ring(canvas, x1, y1, x2, y2, width=2.0):
    """Closed p+ ring whose inner edge is the box given."""
    sides = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]
    region = db.Region()
    for side in sides:
        box = canvas._dbox(*side)
        region += db.Region(box.to_itype(canvas.layout.dbu))
    region.merge()
    for name in ("Activ", "Metal1"):
        canvas.cell.shapes(canvas._layer(name)).insert(region)
    canvas.cell.shapes(canvas._layer("pSD")).insert(region.sized(round(0.2 / canvas.layout.dbu)))
    for side in sides:
        x_a, y_a, x_b, y_b = side
        if (x_b - x_a) > (y_b - y_a):
            contacts(canvas, x_a + width + 0.3, y_a, x_b - width - 0.3, y_b)
        else:
            contacts(canvas, x_a, y_a + 0.3, x_b, y_b - 0.3)
    return sides

