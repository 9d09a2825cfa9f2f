from dataclasses import dataclass
from functools import cached_property
from itertools import combinations
from pathlib import Path

import klayout.db as db
import numpy as np

from micqo.coil.model import TOP_METAL1, TOP_METAL2
from micqo.kit import LAYERS
from micqo.layout.gds import read_cell


@dataclass(frozen=True)
class Bar:
    """Straight piece of a winding's centre line read from a layout, in um; z is the middle of the metal."""

    start: tuple  # (x, y, z)
    end: tuple  # (x, y, z)
    width: float
    thickness: float
    layer: str


class TraceError(RuntimeError):
    pass


PORTS = ("LA", "LB", "LC")
METALS = {metal.name: metal for metal in (TOP_METAL1, TOP_METAL2)}
TOLERANCE = 0.01  # um; 45 degree edges on the 1 nm grid sit up to a few nm off the strip width


def _at(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


def _cross(u, v):
    return u[0] * v[1] - u[1] * v[0]


class _Nodes:
    """Centre-line nodes; a via joint makes two of them one."""

    def __init__(self):
        self.positions = []
        self.parent = []

    def add(self, position):
        self.positions.append(np.asarray(position, dtype=float))
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second, position):
        first, second = self.find(first), self.find(second)
        self.parent[second] = first
        self.positions[first] = np.asarray(position, dtype=float)

    def position(self, node):
        return self.positions[self.find(node)]


# SHAPES
class _Shape:
    """One merged polygon of a metal layer, edges in um with the metal on their left."""

    def __init__(self, layer, polygon, dbu):
        self.layer = layer
        self.polygon = polygon
        self.box = polygon.bbox()
        self.grid_edges = []
        rings = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(h)) for h in range(polygon.holes())]
        for ring, points in enumerate(rings):
            xy = [(point.x, point.y) for point in points]
            area = sum(_cross(xy[k], xy[(k + 1) % len(xy)]) for k in range(len(xy)))
            if (area > 0) != (ring == 0):
                xy.reverse()
            self.grid_edges += [(xy[k], xy[(k + 1) % len(xy)]) for k in range(len(xy))]
        self.starts = np.array([a for a, _ in self.grid_edges], dtype=float) * dbu
        self.spans = np.array([b for _, b in self.grid_edges], dtype=float) * dbu - self.starts
        self.lengths = np.hypot(self.spans[:, 0], self.spans[:, 1])
        self.directions = self.spans / self.lengths[:, None]
        self.normals = np.stack([-self.directions[:, 1], self.directions[:, 0]], axis=1)
        self.centre = np.array([self.box.center().x, self.box.center().y]) * dbu

    @cached_property
    def facing(self):
        return _facing(self)

    def edge(self, index):
        a = self.starts[index]
        return a, a + self.spans[index]

    def antiparallel(self, first, second):
        return float(self.directions[first] @ self.directions[second]) < -1 + 1e-9


def _facing(shape):
    """Stretches of each edge with the edge first met straight across the metal: (edge, t0, t1, other, distance)."""
    starts, spans = shape.starts, shape.spans
    denominator = shape.normals[:, None, 0] * spans[None, :, 1] - shape.normals[:, None, 1] * spans[None, :, 0]
    stretches = []
    for i in range(len(starts)):
        u, n, length = shape.directions[i], shape.normals[i], shape.lengths[i]
        along = (starts - starts[i]) @ u
        cuts = np.unique(np.concatenate(([0.0, length], along[(along > 1e-6) & (along < length - 1e-6)])))
        cuts = cuts[np.concatenate(([True], np.diff(cuts) > 1e-6))]
        cuts[-1] = length
        middles = (cuts[:-1] + cuts[1:]) / 2
        offsets = starts[None, :, :] - (starts[i] + middles[:, None] * u)[:, None, :]

        # rays along the inner normal against every edge
        with np.errstate(divide="ignore", invalid="ignore"):
            reach = (offsets[..., 0] * spans[None, :, 1] - offsets[..., 1] * spans[None, :, 0]) / denominator[i]
            where = (offsets[..., 0] * n[1] - offsets[..., 1] * n[0]) / denominator[i]
        hit = (np.abs(denominator[i]) > 1e-12)[None, :] & (reach > 1e-9) & (where >= 0) & (where <= 1)
        hit[:, i] = False
        reach = np.where(hit, reach, np.inf)
        first = np.argmin(reach, axis=1)
        distance = reach[np.arange(len(middles)), first]
        if not np.all(np.isfinite(distance)):
            raise TraceError(f"{shape.layer} edge {_at(starts[i])} looks out of the metal: the polygon is not closed")

        start = 0
        for k in range(1, len(middles) + 1):
            if k == len(middles) or first[k] != first[start] or abs(distance[k] - distance[start]) > 1e-6:
                stretches.append((i, cuts[start], cuts[k], int(first[start]), float(distance[start])))
                start = k
    return stretches


def _strip_width(shapes):
    """Distance between antiparallel facing edges that the most edge length shows, rounded to 1 nm."""
    totals = {}
    for shape in shapes:
        for i, t0, t1, j, distance in shape.facing:
            if shape.antiparallel(i, j):
                key = round(distance, 3)
                totals[key] = totals.get(key, 0.0) + t1 - t0
    if not totals:
        raise TraceError("no metal edges face each other: there is no strip width to measure")
    return max(totals, key=totals.get)


# READING
def read_winding(gds, cell):
    path = Path(gds)
    layout, top = read_cell(path, cell, TraceError)
    dbu = layout.dbu

    def shapes_on(name):
        index = layout.find_layer(*LAYERS[name])
        return None if index is None else top.begin_shapes_rec(index)

    def region(name):
        found = shapes_on(name)
        return db.Region() if found is None else db.Region(found)

    # MARKER
    marker = region("IND").merged()
    if marker.is_empty():
        raise TraceError(f"cell {cell} in {path} has no inductor marker on IND (27/0)")
    if marker.count() > 1:
        raise TraceError(f"cell {cell} in {path} has {marker.count()} separate IND markers; the trace reads one coil")

    # PORT TEXTS
    places = {name: [] for name in PORTS}
    found = shapes_on("IND.text")
    if found is not None:
        for text in db.Texts(found).each():
            if text.string in places:
                places[text.string].append(db.Point(text.x, text.y))
    for name, points in places.items():
        if len(points) != 1:
            count = "no" if not points else f"{len(points)}"
            raise TraceError(f"cell {cell} in {path} has {count} {name} texts on IND.text (27/25), not one")

    # METAL AND VIAS
    shapes = []
    for name in METALS:
        for polygon in region(name).merged().interacting(marker).each():
            shapes.append(_Shape(name, polygon, dbu))
    vias = region("TopVia2")
    hits = {}
    for index, shape in enumerate(shapes):
        for via in vias.overlapping(db.Region(shape.polygon)).each():
            box = via.bbox()
            hits.setdefault((box.left, box.bottom, box.right, box.top), set()).add(index)
    joins = []
    for (left, bottom, right, top_edge), members in sorted(hits.items()):
        if len({shapes[k].layer for k in members}) == 2:
            joins.append((np.array([left + right, bottom + top_edge]) * dbu / 2, sorted(members)))

    return Winding(cell, marker.bbox(), places, shapes, joins, dbu)


class Winding:
    """Coil cell read back from its layout: merged metal, TopVia2 joints and the port texts."""

    def __init__(self, name, marker, places, shapes, joins, dbu):
        self.name = name
        self.ports = {port: (point.x * dbu, point.y * dbu) for port, (point,) in places.items()}
        self._marker = marker
        self._shapes = shapes
        self._joins = joins
        self._dbu = dbu
        self._width = None
        self._halves = None

        # CONNECTIVITY
        self._group = list(range(len(shapes)))
        for _, members in joins:
            for other in members[1:]:
                self._group[self._root(other)] = self._root(members[0])

        self._port_shapes = {}
        for port, (point,) in places.items():
            under = [k for k, shape in enumerate(shapes) if shape.polygon.inside(point)]
            if not under:
                raise TraceError(f"{name}: {port} text at {_at(self.ports[port])} sits on no TopMetal1 or TopMetal2")
            if len({self._root(k) for k in under}) > 1:
                raise TraceError(f"{name}: {port} text at {_at(self.ports[port])} sits on two metals that no via joins")
            self._port_shapes[port] = under[0]

        # A shape joined to no port is not part of the coil the model describes, and a turn count would take it in.
        reached = {self._root(k) for k in self._port_shapes.values()}
        for k, shape in enumerate(shapes):
            if self._root(k) not in reached:
                raise TraceError(f"{name}: {shape.layer} island at {_at(shape.centre)} joins none of LA, LB, LC")

    def _root(self, index):
        while self._group[index] != index:
            index = self._group[index]
        return index

    def open_halves(self):
        """Halves whose ports the drawn metal does not join: A is LA to LC, B is LC to LB."""
        root = {port: self._root(k) for port, k in self._port_shapes.items()}
        result = set()
        if root["LA"] != root["LC"]:
            result.add("A")
        if root["LC"] != root["LB"]:
            result.add("B")
        return result

    @property
    def _strip(self):
        if self._width is None:
            self._width = _strip_width(self._shapes)
        return self._width

    # GEOMETRY
    def geometry(self):
        """w, s, d and nr_r of the drawn metal in um, d flat to flat as the kit's LVS deck defines it."""
        w = self._strip
        turns = db.Region([shape.polygon for shape in self._shapes if shape.layer == "TopMetal2"])
        if turns.is_empty():
            raise TraceError(f"{self.name}: no TopMetal2 under the marker")
        box = self._marker
        middle = db.Point(box.center().x, box.center().y)
        line = db.Edges([db.Edge(db.Point(box.left, middle.y), middle)])
        crossed = sorted((min(edge.x1, edge.x2), max(edge.x1, edge.x2)) for edge in (line & turns).merged().each())
        nr_r = len(crossed)
        if nr_r < 2:
            raise TraceError(f"{self.name}: the line from the marker centre to its left edge crosses {nr_r} turn(s); "
                             f"the turn spacing needs two")
        gaps = [(crossed[k + 1][0] - crossed[k][1]) * self._dbu for k in range(nr_r - 1)]
        if max(gaps) - min(gaps) > TOLERANCE:
            raise TraceError(f"{self.name}: turn spacing varies from {min(gaps):.3f} to {max(gaps):.3f} um")
        s = sum(gaps) / len(gaps)
        extent = turns.bbox().width() * self._dbu
        d = extent - 2 * (nr_r - 1) * s - 2 * nr_r * w
        return {"w": round(w, 3), "s": round(s, 3), "d": round(d, 3), "nr_r": nr_r}

    # CENTRE LINES
    def halves(self):
        """Centre line of half A (LA to the tap junction) and half B (tap junction to LB) as bars."""
        broken = self.open_halves()
        if broken:
            names = " and ".join(f"half {half}" for half in sorted(broken))
            raise TraceError(f"{self.name}: {names} open: the metal does not join its ports")
        if self._halves is None:
            self._halves = _Tracer(self).halves()
        return {half: list(bars) for half, bars in self._halves.items()}

    def lengths(self):
        """Plan length of each half's centre line, in um."""
        total = {}
        for half, bars in self.halves().items():
            total[half] = sum(float(np.hypot(bar.end[0] - bar.start[0], bar.end[1] - bar.start[1])) for bar in bars)
        return total


# CENTRE-LINE GRAPH
class _Piece:
    """Centre line of one stretch of strip, ends grown to the corners and junctions it meets."""

    def __init__(self, layer, shape, start, end, sides):
        self.layer = layer
        self.shape = shape
        self.ends = [np.asarray(start), np.asarray(end)]
        self.axis = (self.ends[1] - self.ends[0]) / np.hypot(*(self.ends[1] - self.ends[0]))
        self.sides = sides  # the strip's cross-section at each end
        self.nodes = [None, None]
        self.free = [False, False]
        self.splits = []

    @property
    def direction(self):
        span = self.ends[1] - self.ends[0]
        return span / np.hypot(*span)

    @property
    def length(self):
        return float(np.hypot(*(self.ends[1] - self.ends[0])))

    def holds(self, point, width):
        """Whether point lies on the strip of this piece."""
        along = float((point - self.ends[0]) @ self.direction)
        across = abs(_cross(self.direction, point - self.ends[0]))
        return -TOLERANCE <= along <= self.length + TOLERANCE and across <= width / 2 + TOLERANCE


def _point_segment(point, a, b):
    span = b - a
    t = np.clip((point - a) @ span / (span @ span), 0.0, 1.0)
    return float(np.hypot(*(point - a - t * span)))


def _segments_apart(first, second):
    (a, b), (c, d) = first, second
    if (_cross(b - a, c - a) * _cross(b - a, d - a) < 0) and (_cross(d - c, a - c) * _cross(d - c, b - c) < 0):
        return 0.0
    return min(_point_segment(a, c, d), _point_segment(b, c, d), _point_segment(c, a, b), _point_segment(d, a, b))


def _junction(lines):
    """Point where the centre lines meeting in a corner or a tee cross, from (point, direction) pairs."""
    crossings = []
    for (p, u), (q, v) in combinations(lines, 2):
        turn = _cross(u, v)
        if abs(turn) > 1e-6:
            crossings.append(p + u * _cross(q - p, v) / turn)
    if not crossings:
        return np.mean([p for p, _ in lines], axis=0)
    centre = np.mean(crossings, axis=0)
    if max(float(np.hypot(*(c - centre))) for c in crossings) > TOLERANCE:
        raise TraceError(f"centre lines meeting near {_at(centre)} do not cross at one point")
    return centre


class _Tracer:
    def __init__(self, winding):
        self.winding = winding
        self.width = winding._strip
        self.nodes = _Nodes()
        self.pieces = []
        for index, shape in enumerate(winding._shapes):
            self._strips(index, shape)
        self._join_layers()

    # STRIPS OF ONE SHAPE
    def _strips(self, index, shape):
        w = self.width
        for i, ((x1, y1), (x2, y2)) in enumerate(shape.grid_edges):
            if x1 != x2 and y1 != y2 and abs(x2 - x1) != abs(y2 - y1):
                a, b = shape.edge(i)
                raise TraceError(f"{shape.layer} edge {_at(a)}-{_at(b)} is not at 0, 45 or 90 degrees")

        paired = [[] for _ in shape.grid_edges]
        pieces = []
        for i, t0, t1, j, distance in shape.facing:
            if not shape.antiparallel(i, j) or abs(distance - w) > TOLERANCE:
                continue
            paired[i].append((t0, t1))
            if i < j and t1 - t0 > TOLERANCE:
                a, u, n = shape.starts[i], shape.directions[i], shape.normals[i]
                feet = (a + u * t0, a + u * t1)
                sides = [(foot, foot + n * distance) for foot in feet]
                pieces.append(_Piece(shape.layer, index, *(foot + n * distance / 2 for foot in feet), sides))

        # every edge pairs but for the caps that close a strip
        for i in range(len(shape.grid_edges)):
            if shape.lengths[i] > TOLERANCE and sum(t1 - t0 for t0, t1 in paired[i]) <= TOLERANCE:
                if not any(self._cap(shape, piece.sides[side]) == i for piece in pieces for side in (0, 1)):
                    a, b = shape.edge(i)
                    raise TraceError(f"{shape.layer} edge {_at(a)}-{_at(b)} has no partner at the strip width "
                                     f"{w:.3f} um")

        # ends that touch share a corner or a tee
        ends = [(k, side) for k in range(len(pieces)) for side in (0, 1)]
        group = list(range(len(ends)))

        def root(e):
            while group[e] != e:
                e = group[e]
            return e

        for e, f in combinations(range(len(ends)), 2):
            if _segments_apart(pieces[ends[e][0]].sides[ends[e][1]], pieces[ends[f][0]].sides[ends[f][1]]) <= TOLERANCE:
                group[root(f)] = root(e)
        zones = {}
        for e in range(len(ends)):
            zones.setdefault(root(e), []).append(ends[e])

        caps = set()
        junctions = []
        for members in zones.values():
            if len(members) == 1:
                k, side = members[0]
                cap = self._cap(shape, pieces[k].sides[side])
                if cap is None:
                    raise TraceError(f"{shape.layer} strip end at {_at(pieces[k].ends[side])} is neither a free end "
                                     f"nor a corner or junction")
                caps.add(cap)
                pieces[k].free[side] = True
                pieces[k].nodes[side] = self.nodes.add(pieces[k].ends[side])
                continue
            point = _junction([(pieces[k].ends[side], pieces[k].axis) for k, side in members])
            node = self.nodes.add(point)
            junctions.append(point)
            for k, side in members:
                piece = pieces[k]
                outward = piece.axis if side == 1 else -piece.axis
                grow = float((point - piece.ends[side]) @ outward)
                off = abs(_cross(piece.axis, point - piece.ends[side]))
                if off > TOLERANCE or not -TOLERANCE <= grow <= w:
                    raise TraceError(f"{shape.layer} strip end at {_at(piece.ends[side])} does not run into the "
                                     f"junction at {_at(point)}")
                piece.nodes[side] = node
            for k, side in members:
                pieces[k].ends[side] = point

        # what is left over of an edge lies in a corner or junction
        for i in range(len(shape.grid_edges)):
            if shape.lengths[i] <= TOLERANCE or i in caps:
                continue
            a, b = shape.edge(i)
            cover = sorted(paired[i])
            bare, reached = [], 0.0
            for t0, t1 in cover + [(shape.lengths[i], shape.lengths[i])]:
                if t0 - reached > TOLERANCE:
                    bare.append((reached, t0))
                reached = max(reached, t1)
            for t0, t1 in bare:
                ends_of = [a + shape.directions[i] * t for t in (t0, t1)]
                if not any(all(np.hypot(*(p - point)) <= w for p in ends_of) for point in junctions):
                    raise TraceError(f"{shape.layer} edge {_at(a)}-{_at(b)} has no partner at the strip width "
                                     f"{w:.3f} um from {_at(ends_of[0])} to {_at(ends_of[1])}")
        self.pieces += pieces

    def _cap(self, shape, side):
        """Edge that closes the strip at this cross-section, if any."""
        for i in range(len(shape.grid_edges)):
            a, b = shape.edge(i)
            for p, q in ((a, b), (b, a)):
                if np.hypot(*(p - side[0])) <= TOLERANCE and np.hypot(*(q - side[1])) <= TOLERANCE:
                    return i
        return None

    # VIA JOINTS
    def _join_layers(self):
        pairs = {}
        for centre, members in self.winding._joins:
            chosen = {"TopMetal1": [], "TopMetal2": []}
            for k in members:
                layer = self.winding._shapes[k].layer
                under = [p for p in self.pieces if p.shape == k and p.holds(centre, self.width)]
                if not under:
                    raise TraceError(f"TopVia2 at {_at(centre)} sits on no {layer} strip")
                chosen[layer] += under
            candidates = [(low, high) for low in chosen["TopMetal1"] for high in chosen["TopMetal2"]]
            # A via in the corner where a landing meets a bend sits on two strips of one layer; the strip
            # in line with the landing on the other layer is the one the current changes layer on.
            if len(candidates) > 1:
                candidates = [(low, high) for low, high in candidates if abs(_cross(low.axis, high.axis)) <= 1e-6]
            if len(candidates) != 1:
                raise TraceError(f"TopVia2 at {_at(centre)} sits in a corner or junction of strips on both layers")
            low, high = candidates[0]
            pairs[(id(low), id(high))] = (low, high)

        for low, high in pairs.values():
            point = self._layer_change(low, high)
            self.nodes.join(self._node_at(high, point), self._node_at(low, point), point)

    def _layer_change(self, low, high):
        u, v = low.axis, high.axis
        turn = _cross(u, v)
        if abs(turn) > 1e-6:
            point = low.ends[0] + u * _cross(high.ends[0] - low.ends[0], v) / turn
            if not (low.holds(point, 0.0) and high.holds(point, 0.0)):
                raise TraceError(f"a TopVia2 array joins strips whose centre lines cross off both strips, at {_at(point)}")
            return point

        # Collinear strips: the thicker TopMetal2 carries the shared length and TopMetal1 takes over where it ends.
        if abs(_cross(u, high.ends[0] - low.ends[0])) > TOLERANCE:
            raise TraceError(f"a TopVia2 array near {_at(high.ends[0])} joins parallel strips that are not in line")
        inside = [end for end in high.ends if low.holds(end, 0.0)]
        if len(inside) != 1:
            raise TraceError(f"a TopVia2 array near {_at(high.ends[0])} joins strips that overlap without "
                             f"one TopMetal2 end to change layer at")
        return inside[0]

    def _node_at(self, piece, point):
        along = float((point - piece.ends[0]) @ piece.direction)
        if along <= TOLERANCE:
            return piece.nodes[0]
        if along >= piece.length - TOLERANCE:
            return piece.nodes[1]
        node = self.nodes.add(point)
        piece.splits.append((along, node))
        return node

    # HALVES
    def halves(self):
        nodes = self.nodes
        edges = []
        for piece in self.pieces:
            stops = [(0.0, piece.nodes[0])] + sorted(piece.splits, key=lambda stop: stop[0])
            stops.append((piece.length, piece.nodes[1]))
            for (t0, first), (t1, second) in zip(stops, stops[1:]):
                if t1 - t0 > TOLERANCE:
                    edges.append((nodes.find(first), nodes.find(second), piece.layer))

        ports = {port: nodes.find(self._port_node(port)) for port in PORTS}
        adjacent = {}
        for e, (a, b, _) in enumerate(edges):
            adjacent.setdefault(a, []).append(e)
            adjacent.setdefault(b, []).append(e)
        alive = set(range(len(edges)))

        def degree(node):
            return sum(1 for e in adjacent.get(node, []) if e in alive)

        # stubs beyond the feeds and the via landings
        leaves = [node for node in adjacent if degree(node) == 1 and node not in ports.values()]
        while leaves:
            node = leaves.pop()
            for e in adjacent[node]:
                if e in alive:
                    alive.remove(e)
                    a, b, _ = edges[e]
                    other = b if a == node else a
                    if degree(other) == 1 and other not in ports.values():
                        leaves.append(other)

        # what is left must be one tree of three legs
        group = {}

        def root(node):
            group.setdefault(node, node)
            while group[node] != node:
                node = group[node]
            return node

        for e in alive:
            a, b, _ = edges[e]
            group[root(b)] = root(a)
        members, links = {}, {}
        for node in adjacent:
            if degree(node):
                members.setdefault(root(node), set()).add(node)
        for e in alive:
            links[root(edges[e][0])] = links.get(root(edges[e][0]), 0) + 1
        for tree, count in links.items():
            if count >= len(members[tree]):
                raise TraceError(f"{self.winding.name}: the centre lines joined at {_at(nodes.position(tree))} "
                                 f"close a loop")
        if len({root(node) for node in ports.values()}) > 1:
            raise TraceError(f"{self.winding.name}: the centre lines do not join LA, LB and LC")
        for port, node in ports.items():
            if degree(node) != 1:
                raise TraceError(f"{self.winding.name}: {port} is not the end of a strip")
        # A tree with three leaves branches once, at the tap junction, and every walk from a port ends there.
        def walk(start):
            route, node, came = [], start, None
            while node == start or degree(node) == 2:
                onward = [e for e in adjacent[node] if e in alive and e != came]
                a, b, layer = edges[onward[0]]
                following = b if a == node else a
                route.append((node, following, layer))
                node, came = following, onward[0]
            return route

        backward = [(b, a, layer) for a, b, layer in reversed(walk(ports["LB"]))]
        return {"A": self._bars(walk(ports["LA"])), "B": self._bars(backward)}

    def _port_node(self, port):
        point = np.array(self.winding.ports[port])
        shape = self.winding._port_shapes[port]
        under = [p for p in self.pieces if p.shape == shape and p.holds(point, self.width)]
        if len(under) != 1:
            raise TraceError(f"{self.winding.name}: {port} text at {_at(point)} sits on {len(under)} strips, not one")
        piece = under[0]
        free = [(float(np.hypot(*(point - piece.ends[side]))), side) for side in (0, 1) if piece.free[side]]
        if not free:
            raise TraceError(f"{self.winding.name}: the strip under {port} has no free end")
        return piece.nodes[min(free)[1]]

    def _bars(self, route):
        runs = []
        for a, b, layer in route:
            start, end = self.nodes.position(a), self.nodes.position(b)
            if runs and runs[-1][2] == layer:
                previous = runs[-1][1] - runs[-1][0]
                span = end - start
                if abs(_cross(previous, span)) <= 1e-9 * np.hypot(*previous) * np.hypot(*span) and previous @ span > 0:
                    runs[-1][1] = end
                    continue
            runs.append([start, end, layer])
        bars = []
        for start, end, layer in runs:
            metal = METALS[layer]
            z = round(metal.height + metal.thickness / 2, 6)
            bars.append(Bar((round(float(start[0]), 6), round(float(start[1]), 6), z),
                            (round(float(end[0]), 6), round(float(end[1]), 6), z), self.width, metal.thickness, layer))
        return bars
