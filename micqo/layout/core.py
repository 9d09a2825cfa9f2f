import klayout.db as db

from micqo.layout.draw import Canvas, DrawError, guard_ring, snap, substrate_tap
from micqo.layout.kit_cells import pcell

# FRAME
# Core I as drawn: tank side at x = 0, the P half below y = 0 and the N half its mirror image above.
# The cross-coupled pairs (C1, the fixed MIM) sit on y = 0, each pair point-symmetric about its own
# centre, so P and N see the same wiring. Core Q is placed as the mirror image of core I about x.
BUS_INNER, BUS_OUTER = 16.0, 24.0  # TopMetal2 tank buses, |y|
BUS_END = 80.0
STACK_LOW, STACK_HIGH = 21.3, 23.5  # landing of the stacks into a bus, |y|
HBT_ROW = 30.0  # |y| of the HBT and varactor rows
HBT_PITCH = 8.0
VARACTOR_PITCH = 2.4
VARACTOR_X = 4.0
VARACTOR_STACKS = (15.0, 29.5)
BASE_BAR = (34.2, 35.4)  # |y|, Metal2
EMITTER_BAR = (29.25, 30.8)  # |y|, Metal3
CE_SPINE = (78.0, 80.0)
VCTRL_SPINE = (1.0, 3.0)
VREF_SPINE = (33.9, 35.6)
COUPLE_TAB = (100.0, 104.0)
RING = (-2.0, -48.0, 121.0, 48.0)  # inner edge of the core's guard ring
PORT_EDGE = 52.0  # |y| of the bottom ports, outside the ring
BUS_START = -6.0  # x of the P and N ports, outside the ring
# slots of the drawn sizes, um
FIXED_X, C1_X, C_E_X, R_E_X = 6.0, 40.0, 84.0, 113.0
PAIR_GAP = {"c_fixed": 3.695, "c1": 4.445}  # plate to plate inside a cross-coupled pair


def _check_slots(sizes):
    limits = {"c_fixed": 13.0, "c1": 16.0, "c_e": 26.5, "c2": 5.0}
    for name, limit in limits.items():
        if sizes[name] > limit:
            raise DrawError(f"vco_core: the {name} MIM of {sizes[name]} um exceeds its {limit} um slot")
    if sizes["hbt"]["nx"] != 1 or not 1 <= sizes["hbt"]["instances"] <= 5:
        raise DrawError("vco_core: the generator draws one to five one-stripe HBT instances per side")
    varactor = sizes["varactor"]
    if varactor["instances"] != 11 or varactor["ng"] != 2 or varactor["l"] != 0.25:
        raise DrawError("vco_core: the generator draws eleven two-finger varactors of 0.25 um per side")
    if not 1.0 <= varactor["w"] / varactor["ng"] <= 2.5:
        raise DrawError(f"vco_core: varactor fingers of {varactor['w'] / varactor['ng']} um are outside 1 to 2.5 um")


class CoreCells:
    """The kit's PCell variants that vco_core places."""

    def __init__(self, layout, sizes):
        varactor = sizes["varactor"]
        self.hbt = pcell(layout, "npn13G2", Nx=sizes["hbt"]["nx"])
        self.varactor = pcell(layout, "nmos", w=f"{varactor['w']}u", l=f"{varactor['l']}u", ng=varactor["ng"])
        self.c1 = pcell(layout, "cmim", w=f"{sizes['c1']}u", l=f"{sizes['c1']}u")
        self.c2 = pcell(layout, "cmim", w=f"{sizes['c2']}u", l=f"{sizes['c2']}u")
        self.c_e = pcell(layout, "cmim", w=f"{sizes['c_e']}u", l=f"{sizes['c_e']}u")
        self.c_fixed = pcell(layout, "cmim", w=f"{sizes['c_fixed']}u", l=f"{sizes['c_fixed']}u")
        self.r_b = pcell(layout, "rppd", w=f"{sizes['r_b']['w']}u", l=f"{sizes['r_b']['l']}u")
        self.r_e = pcell(layout, "rppd", w=f"{sizes['r_e']['w']}u", l=f"{sizes['r_e']['l']}u")
        self.sizes = sizes


# P HALF
def _varactors(canvas, cells):
    """Eleven varactors, gates to the bus above, sources and drains to VCTRL below."""
    y0 = -HBT_ROW
    finger = snap(cells.sizes["varactor"]["w"] / cells.sizes["varactor"]["ng"])
    xs = [VARACTOR_X + VARACTOR_PITCH * index for index in range(11)]
    for x in xs:
        canvas.place(cells.varactor, x, y0)
        canvas.box("GatPoly", x + 0.34, y0 + finger + 0.1, x + 1.22, y0 + finger + 0.58)
        canvas.box("Cont", x + 0.70, y0 + finger + 0.30, x + 0.86, y0 + finger + 0.46)
        canvas.box("Metal1", x + 0.58, y0 + finger + 0.24, x + 0.98, y0 + finger + 0.64)
        canvas.box("Via1", x + 0.685, y0 + finger + 0.345, x + 0.875, y0 + finger + 0.535)
        for strip in (0.07, 0.70, 1.33):
            canvas.box("Metal1", x + strip, y0 - 1.0, x + strip + 0.16, y0 + 0.1)

    # gate bar and stacks into the bus
    right = max(VARACTOR_STACKS) + 2.2
    canvas.box("Metal2", xs[0] - 0.3, y0 + finger + 0.2, right, y0 + finger + 0.7)
    for x in VARACTOR_STACKS:
        canvas.box("Metal2", x, y0 + finger + 0.2, x + 2.2, -STACK_LOW)
        canvas.stack("Metal2", "TopMetal2", x, -STACK_HIGH, x + 2.2, -STACK_LOW)

    # VCTRL bar to the spine
    canvas.box("Metal1", VCTRL_SPINE[0], y0 - 1.4, xs[-1] + 1.56, y0 - 0.9)
    canvas.stack("Metal1", "Metal3", VCTRL_SPINE[0], y0 - 1.6, VCTRL_SPINE[1], y0 - 0.5)


def _hbts(canvas, cells):
    """The HBT row, collectors up to the bus, bases down to the base bar, emitters to the emitter bar."""
    y0 = -HBT_ROW
    centres = [snap(C1_X + 1.78 + HBT_PITCH * index) for index in range(cells.sizes["hbt"]["instances"])]
    for x in centres:
        canvas.place(cells.hbt, x, y0)
        # collector
        canvas.box("Metal1", x - 0.925, y0 + 1.01, x + 0.925, -STACK_LOW)
        canvas.stack("Metal1", "TopMetal2", x - 1.1, -STACK_HIGH, x + 1.1, -STACK_LOW)
        # base
        canvas.box("Metal1", x - 0.975, -BASE_BAR[1], x + 0.975, y0 - 1.02)
        canvas.vias("Via1", x - 0.975, -BASE_BAR[1], x + 0.975, -BASE_BAR[0])
        # emitter
        canvas.vias("Via2", x - 0.8, y0 - 0.7, x + 0.8, y0 + 0.65)
    canvas.box("Metal2", VREF_SPINE[1] + 1.3, -BASE_BAR[1], max(centres[-1] + 1.2, C1_X + 32.8), -BASE_BAR[0])
    canvas.box("Metal3", centres[0] - 1.0, -EMITTER_BAR[1], CE_SPINE[1], -EMITTER_BAR[0])
    canvas.box("Metal3", CE_SPINE[0], -EMITTER_BAR[1], CE_SPINE[1], 0.0)
    return centres


def _base_network(canvas, cells):
    """R_B from VREF to the base bar, C2 from the base bar to the ring."""
    x_r = VREF_SPINE[1] + 1.4
    y_r = -41.0
    length = cells.sizes["r_b"]["l"]
    canvas.place(cells.r_b, x_r, y_r)
    top = y_r + length + 0.13
    canvas.box("Metal1", x_r + 0.02, top, x_r + 1.98, -BASE_BAR[0])
    canvas.vias("Via1", x_r + 0.02, -BASE_BAR[1], x_r + 1.98, -BASE_BAR[0])
    canvas.box("Metal1", VREF_SPINE[0], y_r - 0.43, x_r + 1.98, y_r - 0.13)
    canvas.stack("Metal1", "Metal3", VREF_SPINE[0], y_r - 1.0, VREF_SPINE[1], y_r + 0.4)
    canvas.box("Metal3", VREF_SPINE[0], -PORT_EDGE, VREF_SPINE[1], y_r + 0.4)

    side = cells.sizes["c2"]
    x_c, y_c = 50.0, -42.5
    canvas.place(cells.c2, x_c, y_c)
    # top plate up to the base bar, bottom plate down to the ring
    middle = x_c + side / 2
    canvas.box("TopMetal1", middle - 1.0, y_c + side / 2, middle + 1.0, -33.6)
    canvas.stack("Metal2", "TopMetal1", middle - 1.5, -36.6, middle + 1.5, -33.6)
    canvas.box("Metal5", middle - 1.5, RING[1], middle + 1.5, y_c)
    canvas.stack("Metal1", "Metal5", middle - 1.5, RING[1] - 2.0, middle + 1.5, RING[1])


def _half(canvas, cells):
    _varactors(canvas, cells)
    _hbts(canvas, cells)
    _base_network(canvas, cells)
    substrate_tap(canvas, VARACTOR_X, -HBT_ROW - 4.0, VARACTOR_X + 26.0, -HBT_ROW - 3.0)
    canvas.box("Metal1", VARACTOR_X + 12.0, RING[1], VARACTOR_X + 14.0, -HBT_ROW - 3.0)


# CROSS-COUPLED PAIRS
def _pair(canvas, cell, x, side, top_tab, bottom_stack):
    """The P element of a pair at x on y = 0: its top plate to the P bus, its bottom plate to bottom_to.

    The N element is the same drawing turned 180 degrees about the pair's centre.
    """
    y = -snap(side / 2)
    canvas.place(cell, x, y)
    low, high = top_tab
    canvas.box("TopMetal1", x + low, -STACK_HIGH, x + high, y + 0.5)
    # the varactor stacks share this part of the bus, so the vias stop short of theirs
    canvas.vias("TopVia2", x + low, -STACK_LOW + 0.3, x + high, -BUS_INNER)
    # bottom plate across y = 0 into the N bus
    low, high = bottom_stack
    canvas.box("Metal5", x + low, -y - 0.5, x + high, STACK_HIGH)
    canvas.stack("Metal5", "TopMetal2", x + low, BUS_INNER + 1.0, x + high, STACK_LOW - 0.3)
    canvas.box("TopMetal1", x + low, BUS_INNER + 1.0, x + high, STACK_HIGH)
    return y


def _cross_pairs(canvas, cells):
    sizes = cells.sizes
    for name, x, cell in (("c_fixed", FIXED_X, cells.c_fixed), ("c1", C1_X, cells.c1)):
        side = sizes[name]
        centre = x + side + PAIR_GAP[name] / 2
        turned = canvas.moved(db.DCplxTrans(1, 180, False, 2 * centre, 0))
        for half in (canvas, turned):
            if name == "c_fixed":
                # top plate P, bottom plate N
                _pair(half, cell, x, side, (1.0, 6.0), (9.0, 11.2))
            else:
                # top plate N, bottom plate the P base: C1p is drawn with its top plate to the N bus
                _c1(half, cell, x, side)


def _c1(canvas, cell, x, side):
    """C1p: top plate to the N bus, bottom plate down to the P base bar between the first two HBTs."""
    y = -snap(side / 2)
    canvas.place(cell, x, y)
    canvas.box("TopMetal1", x + 4.6, -y - 0.5, x + 6.96, STACK_HIGH)
    canvas.vias("TopVia2", x + 4.6, BUS_INNER, x + 6.96, STACK_HIGH)
    lane = C1_X + 1.78 + HBT_PITCH / 2
    canvas.box("Metal5", lane - 0.5, -BASE_BAR[1] - 0.9, lane + 0.5, y + 0.5)
    canvas.stack("Metal2", "Metal5", lane - 1.0, -BASE_BAR[1] - 0.9, lane + 1.0, -BASE_BAR[0] + 0.3)


# EMITTER NETWORK
def _emitter_network(canvas, cells):
    sizes = cells.sizes
    side = sizes["c_e"]
    y = -snap(side / 2)
    canvas.place(cells.c_e, C_E_X, y)
    # top plate to the emitter spine
    canvas.box("TopMetal1", CE_SPINE[0] - 0.5, -1.5, C_E_X + 1.0, 1.5)
    canvas.stack("Metal3", "TopMetal1", CE_SPINE[0] - 0.5, -1.5, CE_SPINE[1] + 0.5, 1.5)
    # bottom plate to the coupling port
    canvas.box("Metal5", COUPLE_TAB[0], -PORT_EDGE, COUPLE_TAB[1], y)

    # R_E from the emitter spine to the bottom plate
    length = sizes["r_e"]["l"]
    y_r = -snap(length / 2)
    canvas.place(cells.r_e, R_E_X, y_r)
    canvas.box("Metal1", R_E_X + 0.02, y_r - 4.0, R_E_X + 3.98, y_r - 0.13)
    canvas.stack("Metal1", "Metal3", R_E_X, y_r - 5.5, R_E_X + 4.0, y_r - 3.5)
    canvas.box("Metal3", CE_SPINE[0], y_r - 5.5, R_E_X + 4.0, y_r - 3.5)
    canvas.box("Metal1", R_E_X + 0.02, y_r + length + 0.13, R_E_X + 3.98, -y_r + 4.0)
    canvas.stack("Metal1", "Metal5", R_E_X, -y_r + 3.5, R_E_X + 4.0, -y_r + 5.5)
    canvas.box("Metal5", C_E_X + side, -y_r + 3.5, R_E_X + 4.0, -y_r + 5.5)


# CELL
def draw_core(layout, cell, sizes):
    _check_slots(sizes)
    cells = CoreCells(layout, sizes)
    canvas = Canvas(layout, cell)
    mirror = canvas.moved(db.DCplxTrans(1, 0, True, 0, 0))
    for half in (canvas, mirror):
        _half(half, cells)
    _cross_pairs(canvas, cells)
    _emitter_network(canvas, cells)

    # tank buses and spines
    for half in (canvas, mirror):
        half.box("TopMetal2", BUS_START, -BUS_OUTER, BUS_END, -BUS_INNER)
        half.box("Metal3", VCTRL_SPINE[0], -HBT_ROW - 1.6, VCTRL_SPINE[1], 0.0)
        half.box("Metal3", VREF_SPINE[0], -41.0, VREF_SPINE[1], 0.0)
    canvas.box("Metal3", VCTRL_SPINE[0], -PORT_EDGE, VCTRL_SPINE[1], -HBT_ROW)

    guard_ring(canvas, *RING)

    # PORTS
    canvas.pin("TopMetal2", "P", BUS_START, -BUS_OUTER, BUS_START + 2.0, -BUS_INNER)
    canvas.pin("TopMetal2", "N", BUS_START, BUS_INNER, BUS_START + 2.0, BUS_OUTER)
    canvas.pin("Metal3", "VCTRL", VCTRL_SPINE[0], -PORT_EDGE, VCTRL_SPINE[1], -PORT_EDGE + 1.0)
    canvas.pin("Metal3", "VREF", VREF_SPINE[0], -PORT_EDGE, VREF_SPINE[1], -PORT_EDGE + 1.0)
    canvas.pin("Metal5", "COUPLE", COUPLE_TAB[0], -PORT_EDGE, COUPLE_TAB[1], -PORT_EDGE + 1.0)
    canvas.pin("Metal1", "GND", RING[0] + 10.0, RING[1] - 2.0, RING[0] + 12.0, RING[1])
    return cells


def core_ports():
    """Port places of vco_core in its own frame (um): name to (metal, x, y)."""
    return {
        "P": ("TopMetal2", BUS_START, -(BUS_INNER + BUS_OUTER) / 2),
        "N": ("TopMetal2", BUS_START, (BUS_INNER + BUS_OUTER) / 2),
        "VCTRL": ("Metal3", sum(VCTRL_SPINE) / 2, -PORT_EDGE),
        "VREF": ("Metal3", sum(VREF_SPINE) / 2, -PORT_EDGE),
        "COUPLE": ("Metal5", sum(COUPLE_TAB) / 2, -PORT_EDGE),
    }
