import math
from collections import defaultdict, deque
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from micqo.coil.geometry import LEAD
from micqo.kit import CONDUCTORS, FILL, GRID, LAYERS, VIAS

# LIMITS
# One grid step along 50 um of a segment, counted in the coil and in its mirror image on both
# edges: 4 x 0.005 x 50 um2, about 13 aF of TopMetal2 plate.
XOR_LIMIT = 1.0  # um2
# Each half's centre line has some 15 corners on the 5 nm grid. Snapping moves a corner by up to
# 2.5 nm per axis, about 7 nm of path length, so the halves of a correct coil stay within 0.1 um.
PATH_LIMIT = 0.1  # um, |L_A - L_B|
GAP_LIMIT = 20.0  # um, widest break that still counts as a break, twice the drawn 10 um
# The generator holds the ring 25 um off a marker that sits 5 um outside the winding. The bound keeps
# those 25 um from the winding itself: a marker drawn tighter still passes, a ring moved in past the
# 5 um margin fails.
MIN_CLEARANCE = 25.0  # um, winding to ring
PORTS = ("LA", "LB", "LC")


class LayoutError(RuntimeError):
    pass


def _stack():
    order = []
    for via, (lowers, upper) in VIAS.items():
        for name in (*lowers, via, upper):
            if name not in order:
                order.append(name)
    return order


STACK = _stack()  # conductors and vias, bottom up


# FLAT LAYOUT
class _Flat:
    """Layers of a top cell, flattened and merged, in the top cell's frame."""

    def __init__(self, gds, top_cell):
        gds = Path(gds)
        if not gds.is_file():
            raise LayoutError(f"no layout at {gds}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise LayoutError(f"{gds} is not readable GDS: {error}") from None
        if not self.layout.has_cell(top_cell):
            raise LayoutError(f"{gds} holds no cell {top_cell}")
        self.gds = gds
        self.top = self.layout.cell(top_cell)
        self.dbu = self.layout.dbu
        self._cache = {}

    def region(self, name, datatypes=None):
        number, datatype = LAYERS[name]
        key = (name, datatypes)
        if key not in self._cache:
            region = db.Region()
            for each in datatypes or (datatype,):
                index = self.layout.find_layer(number, each)
                if index is not None:
                    region += db.Region(self.top.begin_shapes_rec(index))
            self._cache[key] = region.merged()
        return self._cache[key]

    def conductor(self, name):
        """Drawing and fill of a conductor; vias have no fill."""
        if name in CONDUCTORS:
            return self.region(name, (LAYERS[name][1], FILL))
        return self.region(name)

    def shapes(self, name):
        """Shapes of a layer with the cell that holds each and its transformation to the top."""
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return
        found = self.top.begin_shapes_rec(index)
        while not found.at_end():
            yield found.shape(), found.cell().name, found.trans()
            found.next()

    def um(self, value):
        return value * self.dbu


# COILS
@dataclass
class Coil:
    name: str
    cell: str
    marker: db.Polygon  # top frame
    trans: db.ICplxTrans  # marker's cell to top
    flat: _Flat = field(repr=False)

    @property
    def centre(self):
        return self.marker.bbox().center()


def find_coils(gds: Path, top_cell: str) -> list:
    """Every IND marker under the top cell that holds one each of the texts LA, LB and LC."""
    flat = _Flat(gds, top_cell)
    texts = []
    for shape, _, trans in flat.shapes("IND.text"):
        if shape.is_text():
            text = shape.text.transformed(trans)
            texts.append((text.string, text.position()))

    coils = []
    for shape, cell, trans in flat.shapes("IND"):
        if not (shape.is_box() or shape.is_polygon() or shape.is_path()):
            continue
        marker = shape.polygon.transformed(trans)
        inside = [string for string, point in texts if marker.inside(point)]
        wrong = [port for port in PORTS if inside.count(port) != 1]
        if wrong:
            centre = marker.bbox().center()
            raise LayoutError(
                f"IND marker of cell {cell} at ({flat.um(centre.x):.3f}, {flat.um(centre.y):.3f}) um "
                f"needs one each of {', '.join(PORTS)} on IND.text; {', '.join(wrong)} "
                f"{'is' if len(wrong) == 1 else 'are'} missing or repeated"
            )
        coils.append(Coil(cell, cell, marker, trans, flat))
    if not coils:
        raise LayoutError(f"{flat.gds} holds no coil under {top_cell}: no IND marker with the texts LA, LB, LC")

    coils.sort(key=lambda coil: (coil.cell, coil.centre.x, coil.centre.y))
    names = [coil.cell for coil in coils]
    for coil in coils:
        if names.count(coil.cell) > 1:
            centre = coil.centre
            coil.name = f"{coil.cell} at ({flat.um(centre.x):.1f}, {flat.um(centre.y):.1f})"
    return coils


# SYMMETRY
def symmetry_xor(coil: Coil) -> float:
    """Area in um2 by which the coil's top metals differ from their mirror image."""
    flat = coil.flat
    metal = (flat.conductor("TopMetal1") + flat.conductor("TopMetal2")) & db.Region(coil.marker)
    to_cell = coil.trans.inverted()
    local = metal.transformed(to_cell)
    box = coil.marker.transformed(to_cell).bbox()
    mirror = local.transformed(db.Trans(db.Trans.M90, box.left + box.right, 0))
    area = (local ^ mirror).area()
    return area * (flat.dbu * coil.trans.mag) ** 2


# PATH LENGTHS
def path_lengths(gds: Path, coil: Coil):
    """Plan lengths in um of the halves LA to tap and tap to LB; raises the trace's TraceError on an open winding."""
    from micqo.coil import trace

    reader = getattr(trace, "read_winding", None)
    if reader is None:
        raise LayoutError("micqo.coil.trace has no read_winding: the path-length check cannot run")
    lengths = reader(Path(gds), coil.cell).lengths()
    try:
        return float(lengths["A"]), float(lengths["B"])
    except (KeyError, TypeError, ValueError):
        raise LayoutError(f"the trace of {coil.cell} gave {lengths!r}, not lengths A and B") from None


def _trace_error():
    from micqo.coil import trace

    error = getattr(trace, "TraceError", None)
    if error is None:
        raise LayoutError("micqo.coil.trace has no TraceError: the path-length check cannot run")
    return error


# GUARD RING
@dataclass
class Ring:
    pieces: int = 0  # Activ under pSD that encloses the marker once its breaks are filled
    holes: int = 0
    breaks: int = None  # 0 closed, None when the pieces do not enclose the marker
    break_width: float = None  # um, with one break
    metal1_pieces: int = 0
    metal1_breaks: int = None  # holes in Metal1 away from the marker are left to the loop check
    metal1_aligned: bool = False  # Metal1 leaves the Activ break open
    clearance: float = None  # um, ring to winding


def _holes_around(region, marker):
    count = 0
    for polygon in region.each():
        for hole in range(polygon.holes()):
            if (marker - db.Region(db.Polygon(list(polygon.each_point_hole(hole))))).is_empty():
                count += 1
    return count


def _closed(region, size):
    return region.sized(size).sized(-size)


def _breaks(region, marker, size):
    if _holes_around(region, marker):
        return 0
    if _holes_around(_closed(region, size), marker):
        return region.count()
    return None


def _least_closing(region, marker, size):
    low, high = 0, size
    while high - low > 1:
        middle = (low + high) // 2
        if _holes_around(_closed(region, middle), marker):
            high = middle
        else:
            low = middle
    return high


def _edge_array(region):
    return np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()], dtype=float)


def _points_to_edges(points, edges):
    start, end = edges[None, :, :2], edges[None, :, 2:]
    span = end - start
    along = ((points[:, None, :] - start) * span).sum(axis=2) / np.maximum((span ** 2).sum(axis=2), 1e-12)
    nearest = start + np.clip(along, 0, 1)[:, :, None] * span
    return np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min()


def _distance(first, second):
    """Least distance in dbu between two regions, 0 where they touch."""
    if first.is_empty() or second.is_empty():
        return None
    if not first.interacting(second).is_empty():
        return 0.0
    one, other = _edge_array(first), _edge_array(second)
    return min(_points_to_edges(one[:, :2], other), _points_to_edges(one[:, 2:], other),
               _points_to_edges(other[:, :2], one), _points_to_edges(other[:, 2:], one))


def _winding(coil: Coil):
    """Top metal of the coil inside its marker, less the last LEAD of every feed."""
    flat = coil.flat
    marker = db.Region(coil.marker)
    metal = (flat.conductor("TopMetal1") + flat.conductor("TopMetal2")) & marker
    # The feeds cross the ring on their way out anyway; only the turns must keep clear of it.
    feeds = (marker.edges() & metal).extended_in(round(LEAD / flat.dbu * coil.trans.mag))
    return metal - feeds


def guard_ring(coil: Coil) -> Ring:
    flat = coil.flat
    marker = db.Region(coil.marker)
    size = round(GAP_LIMIT / 2 / flat.dbu)
    ring = Ring()

    ptap = (flat.region("Activ") & flat.region("pSD")).not_interacting(marker)
    innermost = None
    for polygon in _closed(ptap, size).each():
        for hole in range(polygon.holes()):
            opening = db.Polygon(list(polygon.each_point_hole(hole)))
            if (marker - db.Region(opening)).is_empty() and (innermost is None or opening.area() < innermost[0]):
                innermost = (opening.area(), polygon)
    if innermost is None:
        return ring

    # Keep the fewest pieces that still enclose the marker, trying the farthest first, so that a neighbour's
    # ring within the gap fill drops out and a second ring inside the clearance is the one kept.
    pieces = list(ptap.interacting(db.Region(innermost[1])).each())
    centre = db.Region(db.Box(coil.centre, coil.centre).enlarged(1, 1))
    pieces.sort(key=lambda polygon: -_distance(db.Region(polygon), centre))
    for polygon in list(pieces):
        rest = db.Region([other for other in pieces if other is not polygon])
        if _holes_around(_closed(rest, size), marker):
            pieces.remove(polygon)
    pieces = db.Region(pieces)
    ring.pieces = pieces.count()
    ring.holes = sum(polygon.holes() for polygon in pieces.each())
    ring.breaks = _breaks(pieces, marker, size)
    if ring.breaks == 1:
        ring.break_width = flat.um(2 * _least_closing(pieces, marker, size))
    clearance = _distance(pieces, _winding(coil))
    if clearance is not None:
        ring.clearance = flat.um(float(clearance))

    metal1 = flat.conductor("Metal1").interacting(pieces)
    ring.metal1_pieces = metal1.count()
    if ring.metal1_pieces:
        ring.metal1_breaks = _breaks(metal1, marker, size)
        gap = _closed(pieces, size) - pieces
        ring.metal1_aligned = ring.breaks == 1 and (metal1 & gap).is_empty()
    return ring


# LOOPS
# Every conductor and via is cut along a slit from the coil's centre to past the layout's right
# edge. The pieces outside the slit form nets through the vias as usual, and so do the slivers
# inside it. A sliver joins the pieces just below it at weight 0 and those just above at +1. A
# path that winds round the centre crosses the slit a non-zero net number of times, so a loop
# shows as a cycle of non-zero weight, found as a net with two integer potentials. A conductor
# over the centre itself holds such loops and fails too. The slit's edges lie between grid
# lines, so no drawn edge runs along them.
def _slit(flat, centre):
    step = round(GRID / flat.dbu)
    if step >= 4:
        bottom = math.floor(centre.y / step) * step + 1
        width = step - 2
    else:
        bottom, width = centre.y, 1
    right = max(flat.top.bbox().right, centre.x) + 10 * max(step, 1)
    return centre.x, bottom, right, width


def _net(l2n, layer, point, what):
    net = l2n.probe_net(layer, point)
    if net is None:
        raise LayoutError(f"the loop check cannot resolve the cut of {what} at {point}")
    return net.cluster_id


def _interior(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    return next(polygon.each_point_hull())


def _has_loop(flat, centre, names):
    left, bottom, right, width = _slit(flat, centre)
    slit = db.Region(db.Box(left, bottom, right, bottom + width))
    below = db.Region(db.Box(left, bottom - 1, right, bottom))
    above = db.Region(db.Box(left, bottom + width, right, bottom + width + 1))

    scratch = db.Layout()
    scratch.dbu = flat.dbu
    cell = scratch.create_cell("CUT")
    pieces, slivers, indices = {}, {}, {}
    for number, name in enumerate(names):
        region = flat.conductor(name)
        pieces[name] = region - slit
        slivers[name] = region & slit
        indices[name] = (scratch.layer(number, 0), scratch.layer(number, 1))
        cell.shapes(indices[name][0]).insert(pieces[name])
        cell.shapes(indices[name][1]).insert(slivers[name])

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(scratch, cell, []))
    piece_layers = {name: l2n.make_layer(indices[name][0], name) for name in names}
    sliver_layers = {name: l2n.make_layer(indices[name][1], name + ".cut") for name in names}
    for layers in (piece_layers, sliver_layers):
        for name in names:
            l2n.connect(layers[name])
        for via, (lowers, upper) in VIAS.items():
            if via in names:
                for other in (*lowers, upper):
                    if other in names:
                        l2n.connect(layers[via], layers[other])
    l2n.extract_netlist()

    # SLIT CROSSINGS
    edges = []
    for name in names:
        # Clip the pieces to the bands once: a full layout holds some 10^5 of them.
        near = {shift: pieces[name] & band for band, shift in ((below, -1), (above, 1))}
        for sliver in slivers[name].each():
            node = _net(l2n, sliver_layers[name], _interior(sliver), name)
            footprint = db.Region(sliver)
            for shift, weight, y in ((-1, 0, bottom - 1), (1, 1, bottom + width + 1)):
                for touch in (near[shift] & footprint.moved(0, shift)).each():
                    other = _net(l2n, piece_layers[name], db.Point(touch.bbox().center().x, y), name)
                    edges.append((other, node, weight))

    # POTENTIALS
    graph = defaultdict(list)
    for first, second, weight in edges:
        graph[first].append((second, weight))
        graph[second].append((first, -weight))
    potential = {}
    for start in graph:
        if start in potential:
            continue
        potential[start] = 0
        queue = deque([start])
        while queue:
            node = queue.popleft()
            for other, weight in graph[node]:
                if other not in potential:
                    potential[other] = potential[node] + weight
                    queue.append(other)
                elif potential[other] != potential[node] + weight:
                    return True
    return False


def _least_loop(flat, centre, names):
    if not _has_loop(flat, centre, names):
        return []
    for name in list(names):
        trial = [other for other in names if other != name]
        if _has_loop(flat, centre, trial):
            names = trial
    return names


def loop_layers(coil: Coil) -> list:
    """Layers, bottom up, of the loops round the coil's centre, each cut down to the fewest layers; empty if none."""
    flat = coil.flat
    names = [name for name in STACK if not flat.conductor(name).is_empty()]
    found = set(_least_loop(flat, coil.centre, names))
    # A second loop on other layers shows once a layer of the first is taken away.
    for name in list(found):
        found.update(_least_loop(flat, coil.centre, [other for other in names if other != name]))
    return [name for name in STACK if name in found]


# RESULTS
def _finite(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return None
    return float(value)


@dataclass
class CoilResult:
    name: str
    xor_area: float  # um2
    length_a: float = None  # um, LA to tap
    length_b: float = None  # um, tap to LB
    trace_error: str = None
    ring: Ring = field(default_factory=Ring)
    loop_layers: list = field(default_factory=list)

    @property
    def ring_breaks(self):
        return self.ring.breaks

    @property
    def clearance(self):
        return self.ring.clearance

    def _parts(self):
        """(phrase for the line, failure or None) per part of the check."""
        parts = []
        xor = _finite(self.xor_area)
        if xor is None:
            parts.append(("symmetry not measured", f"XOR area {self.xor_area!r} is not a number of um2"))
        elif xor > XOR_LIMIT:
            parts.append((f"asymmetric (xor {xor:.3f} um2)",
                          f"TopMetal1 and TopMetal2 differ from their mirror image by {xor:.3f} um2, "
                          f"over {XOR_LIMIT:.3f} um2"))
        else:
            parts.append((f"symmetric (xor {xor:.3f} um2)", None))

        a, b = _finite(self.length_a), _finite(self.length_b)
        if self.trace_error is not None:
            parts.append(("halves not traced", f"winding not traced: {self.trace_error}"))
        elif a is None or b is None:
            parts.append(("halves not measured", f"half lengths {self.length_a!r} and {self.length_b!r} are not "
                                                 f"numbers of um"))
        elif abs(a - b) > PATH_LIMIT:
            parts.append((f"halves {a:.3f} / {b:.3f} um",
                          f"halves LA {a:.3f} um and LB {b:.3f} um differ by {abs(a - b):.3f} um, "
                          f"over {PATH_LIMIT} um"))
        else:
            parts.append((f"halves {a:.3f} / {b:.3f} um", None))

        ring = self.ring
        if ring.pieces == 0:
            parts.append(("no ring", f"no guard ring: no Activ under pSD encloses the marker with breaks up to "
                                     f"{GAP_LIMIT:.1f} um closed"))
        else:
            if ring.breaks == 0:
                parts.append(("ring closed", "guard ring closed: its Activ has no break"))
            elif ring.breaks is None:
                parts.append(("ring open", f"guard ring does not enclose the marker with breaks up to "
                                           f"{GAP_LIMIT:.1f} um closed"))
            elif ring.breaks > 1:
                parts.append((f"ring {ring.breaks} breaks", f"guard ring has {ring.breaks} breaks, not one"))
            elif _finite(ring.break_width) is None:
                parts.append(("ring one break", None))
            else:
                parts.append((f"ring one break {ring.break_width:.1f} um", None))
            if ring.holes and ring.breaks != 0:
                parts.append((f"ring {ring.holes} holes",
                              f"guard ring Activ has {ring.holes} holes away from the coil"))

            if ring.metal1_pieces == 0:
                parts.append(("no Metal1 on ring", "no Metal1 over the guard ring"))
            elif ring.metal1_breaks == 0:
                parts.append(("Metal1 closed", "Metal1 over the guard ring is closed across the break"))
            elif ring.metal1_breaks is None:
                parts.append(("Metal1 open", "Metal1 over the guard ring does not follow it round the marker"))
            elif ring.metal1_breaks > 1:
                parts.append((f"Metal1 {ring.metal1_breaks} breaks",
                              f"Metal1 over the guard ring has {ring.metal1_breaks} breaks, not one"))
            elif not ring.metal1_aligned and ring.breaks == 1:
                parts.append(("Metal1 break elsewhere", "Metal1 over the guard ring is not broken at the ring's break"))

            clearance = _finite(ring.clearance)
            if clearance is None:
                parts.append(("clearance not measured",
                              f"no clearance measured ({ring.clearance!r}): no TopMetal1 or TopMetal2 winding "
                              f"in the marker"))
            elif clearance < MIN_CLEARANCE:
                parts.append((f"clearance {clearance:.1f} um",
                              f"guard ring {clearance:.3f} um from the winding, under {MIN_CLEARANCE:.1f} um"))
            else:
                parts.append((f"clearance {clearance:.1f} um", None))

        if self.loop_layers:
            layers = ", ".join(self.loop_layers)
            parts.append((f"loop through {layers}", f"closed loop round the coil through {layers}"))
        else:
            parts.append(("no loop", None))
        return parts

    @property
    def failures(self) -> list:
        return [failure for _, failure in self._parts() if failure]

    @property
    def passed(self) -> bool:
        return not self.failures

    def line(self) -> str:
        parts = self._parts()
        verdict = "PASS" if all(failure is None for _, failure in parts) else "FAIL"
        return f"{self.name}: {verdict} " + ", ".join(phrase for phrase, _ in parts)


def check_coil(gds: Path, coil: Coil, traced=None) -> CoilResult:
    """traced: lengths or trace error by cell, shared by the placements of one cell."""
    result = CoilResult(coil.name, symmetry_xor(coil))
    traced = {} if traced is None else traced
    # The halves are traced in the coil's own cell: a placement turns or mirrors them but keeps their lengths,
    # and metal added round a placement inside the marker shows in the symmetry and the loops.
    if coil.cell not in traced:
        trace_error = _trace_error()
        try:
            traced[coil.cell] = (path_lengths(gds, coil), None)
        except trace_error as error:
            traced[coil.cell] = ((None, None), str(error))
    (result.length_a, result.length_b), result.trace_error = traced[coil.cell]
    result.ring = guard_ring(coil)
    result.loop_layers = loop_layers(coil)
    return result


def check_layout(gds: Path, top_cell: str) -> list:
    """One result per coil under the top cell, by cell name and then position."""
    traced = {}
    return [check_coil(gds, coil, traced) for coil in find_coils(gds, top_cell)]
