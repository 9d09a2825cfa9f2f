import hashlib
import math
import tempfile
from dataclasses import replace
from itertools import combinations
from pathlib import Path

import klayout.db as db
import numpy as np

from micqo.coil import trace
from micqo.coil.model import elements
from micqo.coil.neumann import PORT_NAMES, NeumannError, coil_coupling, mutual_inductance
from micqo.equations.area import coil_side
from micqo.layout.coil import write_coil
from micqo.layout.floorplan import coil_placements
from micqo.layout.gds import read_cell

# K LINES BETWEEN THE PLACED COILS
# signoff refuses a K element inside either netlist, and a K line inside a subcircuit cannot reach into an
# instance, so the QVCO bench decks include these lines at the top level. Each couples one half of one coil
# to one half of another through the full path of the inductor in the coil library: L_A is half A (LA to
# LC), L_B is half B (LC to LB).

DUT = "XDUT"
INSTANCES = {"tank_i": "XTANK_I", "tank_q": "XTANK_Q", "couple": "XCOUPLE"}
INDUCTORS = ("L_A", "L_B")  # halves A and B of inductor3, instance XL1 of each coil cell
PLACED = ("tank_i", "couple", "tank_q")
PAIRS = (("tank_i", "tank_q"), ("couple", "tank_q"), ("tank_i", "couple"))
DRAWN_TOLERANCE = 0.01  # um, drawn w, s, d against the design


class CouplingError(ValueError):
    pass


def inductor(coil, half):
    return f"L.{DUT}.{INSTANCES[coil]}.XL1.{INDUCTORS[half]}"


def _checked_gap(gap):
    try:
        gap = float(gap)
    except (TypeError, ValueError):
        raise CouplingError(f"coil gap {gap!r} is not a number of um") from None
    if not math.isfinite(gap) or gap < 0:
        raise CouplingError(f"coil gap {gap} um must be a finite number of at least 0")
    return gap


# ONE ROW, UNTURNED
def left_of(first, second, spacing):
    """Half-to-half mutuals in H of coil first placed spacing um left of coil second, [half of first][half of second].

    coil_coupling puts whichever coil's (w, s, d, nr_r) sorts first at x = 0. Where that is the second coil,
    its layout is the mirror image of ours. Mirroring both coils about the row's normal maps each half A onto
    the same coil's half B run backwards, so the two signs cancel and both halves swap.
    """
    matrix = coil_coupling(first, second, spacing)["halves"]
    order = (first.w, first.s, first.d, first.nr_r) <= (second.w, second.s, second.d, second.nr_r)
    return matrix if order else matrix[::-1, ::-1]


def mutuals(tank, couple, gap):
    """Half-to-half mutuals in H of tank I, the coupling coil and tank Q in one row, all with their ports
    down, cell edges gap um apart: {(coil, coil): 2x2}. The qvco does not place them so; drawn_mutuals does."""
    gap = _checked_gap(gap)
    beside = (coil_side(tank) + coil_side(couple)) / 2 + gap
    across = coil_side(tank) + coil_side(couple) + 2 * gap
    tanks = left_of(tank, tank, across)
    right = left_of(couple, tank, beside)
    left = left_of(tank, couple, beside)
    return {("tank_i", "tank_q"): tanks, ("couple", "tank_q"): right, ("tank_i", "couple"): left}


# DRAWN WINDINGS
_windings = {}  # (digest of the GDS, cell): traced halves, cell box and drawn geometry


def _winding(path, cell):
    """Halves, cell box and w, s, d, nr_r of the coil drawn in cell of the GDS at path, memoised by content."""
    if not path.is_file():
        raise CouplingError(f"no coil layout at {path}: run micqo layout")
    key = (hashlib.sha1(path.read_bytes()).hexdigest(), cell)
    if key not in _windings:
        layout, top = read_cell(path, cell, CouplingError, "coil layout", ": run micqo layout")
        box = top.dbbox()
        try:
            winding = trace.read_winding(path, cell)
            halves = {name: tuple(bars) for name, bars in winding.halves().items()}
            geometry = winding.geometry()
        except (trace.TraceError, NeumannError) as error:
            raise CouplingError(f"the winding of {cell} in {path} cannot be traced: {error}") from None
        _windings[key] = (halves, box, geometry)
    return _windings[key]


def _moved(bars, trans):
    """Bars in the qvco frame; a mirror moves the points but leaves each bar's direction of current."""
    def point(p):
        q = trans * db.DPoint(p[0], p[1])
        return (q.x, q.y, p[2])

    return [replace(bar, start=point(bar.start), end=point(bar.end)) for bar in bars]


def _outline(box, trans):
    """The cell's box in the qvco frame as a region on a 1 nm grid."""
    corners = [trans * db.DPoint(x, y) for x, y in ((box.left, box.bottom), (box.right, box.bottom),
                                                    (box.right, box.top), (box.left, box.top))]
    return db.Region(db.Polygon([db.Point(round(p.x * 1000), round(p.y * 1000)) for p in corners]))


def _placement_of(placements, key):
    if not isinstance(placements, dict):
        raise CouplingError(f"placements must map {', '.join(PLACED)} to a cell and a transformation, "
                            f"not {type(placements).__name__}")
    if key not in placements:
        raise CouplingError(f"no placement for {key}: placements hold {', '.join(sorted(map(str, placements)))}")
    placement = placements[key]
    cell, trans = getattr(placement, "cell", None), getattr(placement, "trans", None)
    if not isinstance(cell, str) or not cell:
        raise CouplingError(f"placement of {key} names no cell: {placement!r}")
    if not isinstance(trans, db.DCplxTrans):
        raise CouplingError(f"placement of {key} has no DCplxTrans: {trans!r}")
    if abs(trans.mag - 1) > 1e-9:
        raise CouplingError(f"placement of {key} scales its cell by {trans.mag}; a placement only turns, "
                            f"mirrors and moves it")
    return cell, trans


def drawn_mutuals(gds, placements):
    """Half-to-half mutuals in H of the coils drawn in gds/<cell>.gds, each placed by the DCplxTrans of its
    placement: {(coil, coil): 2x2} for the pairs of PAIRS, [half of first][half of second]."""
    folder = Path(gds)
    placed, outlines = {}, {}
    for key in PLACED:
        cell, trans = _placement_of(placements, key)
        halves, box, _ = _winding(folder / f"{cell}.gds", cell)
        placed[key] = {name: _moved(bars, trans) for name, bars in halves.items()}
        outlines[key] = _outline(box, trans)

    for first, second in combinations(PLACED, 2):
        if not (outlines[first] & outlines[second]).is_empty():
            raise CouplingError(f"the cells of {first} and {second} overlap where they are placed")

    result = {}
    for first, second in PAIRS:
        try:
            result[(first, second)] = np.array([[mutual_inductance(placed[first][a], placed[second][b])
                                                 for b in "AB"] for a in "AB"])
        except NeumannError as error:
            raise CouplingError(f"filament sum of {first} with {second}: {error}") from None
    return result


def _check_drawn(folder, cell, geometry):
    """The coil in the GDS is the design's coil, so that a layout left over from another design fails."""
    _, _, drawn = _winding(folder / f"{cell}.gds", cell)
    wanted = {"w": geometry.w, "s": geometry.s, "d": geometry.d, "nr_r": geometry.nr_r}
    if drawn["nr_r"] != geometry.nr_r or any(abs(drawn[k] - wanted[k]) > DRAWN_TOLERANCE for k in ("w", "s", "d")):
        raise CouplingError(f"{folder / f'{cell}.gds'} holds a coil of {drawn}, the design one of {wanted}: "
                            f"run micqo layout")


def qvco_mutuals(tank, couple, gap, gds=None):
    """Half-to-half mutuals in H of the coils as the qvco places them, summed over their drawn windings.

    gds is the folder holding tank_coil.gds and couple_coil.gds; without it the coil generator draws both
    into a scratch folder first.
    """
    placements = coil_placements(tank, couple, _checked_gap(gap))
    geometries = {"tank_i": tank, "tank_q": tank, "couple": couple}
    cells = {placements[key].cell: geometries[key] for key in PLACED}
    if gds is not None:
        for cell, geometry in cells.items():
            _check_drawn(Path(gds), cell, geometry)
        return drawn_mutuals(gds, placements)
    with tempfile.TemporaryDirectory(prefix="micqo-coupling") as folder:
        for cell, geometry in cells.items():
            write_coil(Path(folder) / f"{cell}.gds", cell, geometry, PORT_NAMES)
        return drawn_mutuals(folder, placements)


# K LINES
def _half_inductance(geometry, half):
    e = elements(geometry)
    return (e.a if half == 0 else e.b).inductance


def coupling_lines(tank, couple, gap, gds=None):
    """Comment table and K lines, one for each pair of halves of each pair of coils as the qvco places them."""
    geometries = {"tank_i": tank, "tank_q": tank, "couple": couple}
    table = ["*  first half            second half           M/pH        k"]
    body = []
    for (first, second), matrix in qvco_mutuals(tank, couple, gap, gds).items():
        for i in range(2):
            for j in range(2):
                m = float(matrix[i][j])
                k = m / math.sqrt(_half_inductance(geometries[first], i) * _half_inductance(geometries[second], j))
                if abs(k) >= 1:
                    raise CouplingError(f"k {k} between {first} and {second} is not a coupling")
                name = f"K_{first}_{'ab'[i]}_{second}_{'ab'[j]}"
                table.append(f"*  {first}.{'AB'[i]:<18}{second}.{'AB'[j]:<18}{m * 1e12:9.3f} {k:10.3e}")
                body.append(f"{name} {inductor(first, i)} {inductor(second, j)} {k:.6e}")
    return table, body
