import math
from dataclasses import dataclass, replace
from functools import cached_property, lru_cache

import numpy as np
from scipy.optimize import brentq

from micqo.coil.geometry import LEAD, PORT, TAN, CoilGeometry
from micqo.coil.section import Layer, Strip, capacitance_matrix, log_mean_distance, resistance_ratio

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
TNOM = 27.0  # C, reference of every resistance and temperature coefficient
FREQUENCIES = (4.17e9, 8.34e9)  # Hz, the two tanks the coils serve


class ModelError(ValueError):
    pass


# PROCESS
# SG13G2 Process Specification: sheet resistance and its temperature coefficient from section 2.13,
# TopVia2 from section 2.14, thicknesses (passivation included) from section 2.16, CATOPMET2 from
# section 2.17, and the permittivities of the isolator and the nitride from Fig. 1.1.1.
STACK = (  # um, from the silicon surface up
    ("TSTI", 0.40),
    ("TILD0", 0.64),
    ("TMET1", 0.42),
    ("TILD1", 0.54),
    ("TMET2", 0.49),
    ("TILD2", 0.54),
    ("TMET3", 0.49),
    ("TILD3", 0.54),
    ("TMET4", 0.49),
    ("TILD4", 0.54),
    ("TMET5", 0.49),
    ("TILDTM1", 0.85),
    ("TTM1", 2.00),
    ("TILTM2", 2.80),
)
EPS_OXIDE = 4.1
EPS_NITRIDE = 6.6
EPS_SILICON = 11.9
PASSIVATION = (1.5, 0.4)  # um, TPASS1 oxide and TPASS2 nitride over TopMetal2
VIA_RESISTANCE = 1.1  # Ohm per TopVia2, RTV2
CATOPMET2 = 13e-18  # F/um2
SUBSTRATE_RESISTIVITY = 0.5  # Ohm m, RSBLK 50 Ohm cm

# Yue-Wong substrate elements per metal area, G_sub = 1/(rho h) and C_sub = eps_si eps0 / h over an
# effective depth h; 100 um gives 2e-8 S/um2 and 1.05e-3 fF/um2 at 50 Ohm cm.
SUBSTRATE_DEPTH = 100e-6  # m
G_SUB = 1 / (SUBSTRATE_RESISTIVITY * SUBSTRATE_DEPTH) * 1e-12  # S/um2
C_SUB = EPS_SILICON * EPS0 / SUBSTRATE_DEPTH * 1e-12  # F/um2


def _height(below):
    """Distance from the substrate to the bottom of a layer, including the trench oxide."""
    total = 0.0
    for name, thickness in STACK:
        if name == below:
            return total
        total += thickness
    return total


@dataclass(frozen=True)
class Metal:
    name: str
    sheet: float  # Ohm/sq
    thickness: float  # um
    tc1: float  # 1/K
    height: float  # um, oxide below the layer

    @property
    def resistivity(self):
        return self.sheet * self.thickness * 1e-6  # Ohm m


TOP_METAL1 = Metal("TopMetal1", 0.018, 2.0, 3700e-6, _height("TTM1"))
TOP_METAL2 = Metal("TopMetal2", 0.011, 3.0, 3800e-6, _height(None))
METALS = {metal.name: metal for metal in (TOP_METAL1, TOP_METAL2)}  # 6.43 um and 11.23 um of oxide below

# Sheet resistance spread, minimum and maximum of RSTM1 and RSTM2 (Process Specification, section 2.13).
# The locked corners carry no metal parameter. The sizer takes "max" at the slow corner, where Q limits the
# amplitude and the start-up, and "target" elsewhere, as the benches do at every corner.
SHEETS = {
    "min": {"TopMetal1": 0.015, "TopMetal2": 0.0075},
    "target": {"TopMetal1": 0.018, "TopMetal2": 0.011},
    "max": {"TopMetal1": 0.021, "TopMetal2": 0.0145},
}


def metals(sheet="target"):
    if sheet not in SHEETS:
        raise ModelError(f"unknown sheet resistance '{sheet}': use one of {', '.join(SHEETS)}")
    return {name: replace(metal, sheet=SHEETS[sheet][name]) for name, metal in METALS.items()}


# WINDING
@dataclass(frozen=True)
class Segment:
    start: tuple  # um
    end: tuple  # um
    layer: str
    width: float  # um
    thickness: float = None  # um, the layer's when not given

    @cached_property
    def section(self):
        """Width and thickness of the bar, in um."""
        if self.thickness is not None:
            return (self.width, self.thickness)
        if self.layer not in METALS:
            raise ModelError(f"no thickness for a {self.layer} segment; give it one")
        return (self.width, METALS[self.layer].thickness)

    @cached_property
    def length(self):
        return math.dist(self.start, self.end)

    @cached_property
    def direction(self):
        return ((self.end[0] - self.start[0]) / self.length, (self.end[1] - self.start[1]) / self.length)

    def mirrored(self):
        """Mirror image in x = 0, traversed the other way."""
        return Segment((-self.end[0], self.end[1]), (-self.start[0], self.start[1]), self.layer, self.width,
                       self.thickness)


def feed_length(geometry: CoilGeometry):
    """TopMetal1 feed from the end of the port pin up to the outer turn's centre line."""
    return LEAD + 2 * PORT + geometry.w / 2


def _path(points, layer, width):
    return [Segment(points[i], points[i + 1], layer, width) for i in range(len(points) - 1)]


def _winding(geometry: CoilGeometry, crossing):
    """Centre line from the LA feed round the outer then the inner turn to the tap, crossing bar on the given layer."""
    g = geometry
    w, p = g.w, g.pitch
    r0 = g.d / 2 + w / 2
    r1 = r0 + p
    h0, h1 = r0 * TAN, r1 * TAN
    feed_x = -(w + g.s)
    cross = g.cross_inner

    segments = _path([(feed_x, -r1 - feed_length(g)), (feed_x, -r1)], "TopMetal1", w)
    segments += _path([(feed_x, -r1), (-h1, -r1), (-r1, -h1), (-r1, h1), (-h1, r1), (-cross, r1)], "TopMetal2", w)
    segments += _path([(-cross, r1), (-p / 2, r1), (p / 2, r0), (cross, r0)], crossing, w)
    segments += _path([(cross, r0), (h0, r0), (r0, h0), (r0, -h0), (h0, -r0), (0.0, -r0)], "TopMetal2", w)
    return segments


def half_a(geometry: CoilGeometry):
    """Centre line of half A, LA to LC."""
    return _winding(geometry, "TopMetal2")


def half_b(geometry: CoilGeometry):
    """Centre line of half B, LC to LB: half A mirrored and reversed, with the crossing on TopMetal1."""
    return [segment.mirrored() for segment in reversed(_winding(geometry, "TopMetal1"))]


VIA_ARRAYS = {"A": 1, "B": 3}  # the feeds, and the two cross-under landings in half B


# INDUCTANCE
def self_inductance(length, width, thickness):
    """Grover's straight bar of rectangular section, lengths in um, result in H."""
    l_cm = length * 1e-4
    section = (width + thickness) * 1e-4
    return 2 * l_cm * (math.log(2 * l_cm / section) + 0.50049 + section / (3 * l_cm)) * 1e-9


@lru_cache(maxsize=4096)
def bar_gmd(distance, first, second):
    """Geometric mean distance of two parallel bars side by side in one plane, centres distance apart.

    first and second are (width, thickness) of the two sections, in um.
    """
    size = max(first + second)
    # Far apart the closed form cancels to noise while the correction falls below 1e-7.
    if distance > 20 * size:
        return distance
    left = np.array([-first[0] / 2, first[0] / 2, -first[1] / 2, first[1] / 2])
    right = np.array([distance - second[0] / 2, distance + second[0] / 2, -second[1] / 2, second[1] / 2])
    return math.exp(float(log_mean_distance(left, right)))


def _parallel_integral(a1, a2, b1, b2, distance):
    """Neumann double integral of two parallel filaments over [a1, a2] and [b1, b2], distance apart."""
    if distance > 0:
        def primitive(u):
            return u * math.asinh(u / distance) - math.hypot(u, distance)
    else:
        if min(a2, b2) - max(a1, b1) > 1e-9:
            raise ModelError("overlapping collinear segments")

        def primitive(u):
            u = abs(u)
            return u * math.log(u) - u if u > 0 else 0.0

    return primitive(b2 - a1) - primitive(b2 - a2) - primitive(b1 - a1) + primitive(b1 - a2)


def _log_plus(a, rest, radius):
    """ln(a + radius) with radius**2 = a**2 + rest, rationalised when a is negative to keep the digits."""
    if a >= 0:
        return math.log(a + radius)
    return math.log(rest / (radius - a))


def _inclined_integral(x1, x2, y1, y2, cosine):
    """Neumann double integral of two coplanar filaments on lines that meet at the origin.

    x and y run along each filament from the meeting point; the primitive is
    x ln(y - x c + R) + y ln(x - y c + R) with R**2 = x**2 + y**2 - 2 x y c.
    """
    sine2 = 1 - cosine * cosine

    def primitive(x, y):
        radius = math.sqrt(max(x * x + y * y - 2 * x * y * cosine, 0.0))
        value = 0.0
        if x != 0:
            value += x * _log_plus(y - x * cosine, x * x * sine2, radius)
        if y != 0:
            value += y * _log_plus(x - y * cosine, y * y * sine2, radius)
        return value

    return primitive(x2, y2) - primitive(x1, y2) - primitive(x2, y1) + primitive(x1, y1)


def mutual_inductance(first: Segment, second: Segment):
    """Partial mutual inductance of two segments in one plane, in H, signed by their current directions.

    Parallel bars are taken at the geometric mean distance of their rectangular sections; all other
    pairs as centre-line filaments.
    """
    u = first.direction
    v = second.direction
    cosine = u[0] * v[0] + u[1] * v[1]
    cross = u[0] * v[1] - u[1] * v[0]
    if abs(cosine) < 1e-12:
        return 0.0

    if abs(cross) < 1e-9:
        normal = (-u[1], u[0])
        offset = (second.start[0] - first.start[0], second.start[1] - first.start[1])
        distance = abs(offset[0] * normal[0] + offset[1] * normal[1])
        along = [offset[0] * u[0] + offset[1] * u[1]]
        along.append(along[0] + second.length * (1 if cosine > 0 else -1))
        gmd = bar_gmd(round(distance, 9), first.section, second.section) if distance > 0 else 0.0
        integral = _parallel_integral(0.0, first.length, min(along), max(along), gmd)
        return math.copysign(1.0, cosine) * integral * 1e-13

    # meeting point of the lines
    offset = (second.start[0] - first.start[0], second.start[1] - first.start[1])
    t = (offset[0] * v[1] - offset[1] * v[0]) / cross
    meet = (first.start[0] + t * u[0], first.start[1] + t * u[1])
    x1 = (first.start[0] - meet[0]) * u[0] + (first.start[1] - meet[1]) * u[1]
    y1 = (second.start[0] - meet[0]) * v[0] + (second.start[1] - meet[1]) * v[1]
    integral = _inclined_integral(x1, x1 + first.length, y1, y1 + second.length, cosine)
    return cosine * integral * 1e-13


def loop_inductance(segments):
    """Greenhouse sum: self terms plus every ordered pair of mutual terms."""
    total = 0.0
    for index, segment in enumerate(segments):
        total += self_inductance(segment.length, *segment.section)
        for other in segments[index + 1:]:
            total += 2 * mutual_inductance(segment, other)
    return total


def mutual_sum(first, second):
    return sum(mutual_inductance(a, b) for a in first for b in second)


@dataclass(frozen=True)
class Inductances:
    l_a: float  # H
    l_b: float
    m: float
    k: float
    l_diff: float


STRANDS = 4  # across each strip in the Greenhouse sum


def _meet(first, second, offset):
    """Where the two segments' lines, each moved offset to its left, cross; None when they are in line."""
    u, v = first.direction, second.direction
    cross = u[0] * v[1] - u[1] * v[0]
    if abs(cross) < 1e-12:
        return None
    p = (first.end[0] - u[1] * offset, first.end[1] + u[0] * offset)
    q = (second.start[0] - v[1] * offset, second.start[1] + v[0] * offset)
    t = ((q[0] - p[0]) * v[1] - (q[1] - p[1]) * v[0]) / cross
    return (p[0] + t * u[0], p[1] + t * u[1])


def strands(segments, count=STRANDS):
    """A path split across its width into count strands of equal current, mitred where it turns."""
    result = []
    for k in range(count):
        offset_of = [segment.width * ((k + 0.5) / count - 0.5) for segment in segments]
        for i, segment in enumerate(segments):
            u = segment.direction
            offset = offset_of[i]
            start = (segment.start[0] - u[1] * offset, segment.start[1] + u[0] * offset)
            end = (segment.end[0] - u[1] * offset, segment.end[1] + u[0] * offset)
            if i > 0:
                start = _meet(segments[i - 1], segment, offset) or start
            if i < len(segments) - 1:
                end = _meet(segment, segments[i + 1], offset) or end
            result.append(Segment(start, end, segment.layer, segment.width / count, segment.section[1]))
    return result


@lru_cache(maxsize=4096)
def inductances(geometry: CoilGeometry, count=STRANDS):
    # The LC tap lead carries no differential current and is left out of both halves. Centre lines
    # alone overrate the coupling of the two pieces at each bend, so each strip is split into strands.
    a = strands(half_a(geometry), count)
    b = strands(half_b(geometry), count)
    share = 1 / count ** 2
    l_a = loop_inductance(a) * share
    l_b = loop_inductance(b) * share
    m = mutual_sum(a, b) * share
    return Inductances(l_a, l_b, m, m / math.sqrt(l_a * l_b), l_a + l_b + 2 * m)


# RESISTANCE
@dataclass(frozen=True)
class Run:
    """Stretch where two segments of one layer and current sense run side by side one pitch apart."""

    first: int  # segment indices, first < second
    second: int
    start: float  # um along the first segment
    stop: float
    shift: float  # um; the point t of the first faces t - shift of the second


def runs(segments, pitch):
    found = []
    for i, segment in enumerate(segments):
        u = segment.direction
        normal = (-u[1], u[0])
        for j in range(i + 1, len(segments)):
            other = segments[j]
            if other.layer != segment.layer:
                continue
            v = other.direction
            if u[0] * v[0] + u[1] * v[1] < 1 - 1e-9:
                continue
            offset = (other.start[0] - segment.start[0], other.start[1] - segment.start[1])
            if abs(abs(offset[0] * normal[0] + offset[1] * normal[1]) - pitch) > 1e-6:
                continue
            shift = offset[0] * u[0] + offset[1] * u[1]
            start = max(0.0, shift)
            stop = min(segment.length, shift + other.length)
            if stop > start:
                found.append(Run(i, j, start, stop, shift))
    return found


def paired_lengths(segments, pitch):
    """Length of each segment that runs beside another one pitch away."""
    paired = [0.0] * len(segments)
    for run in runs(segments, pitch):
        paired[run.first] += run.stop - run.start
        paired[run.second] += run.stop - run.start
    return [min(value, segment.length) for value, segment in zip(paired, segments)]


@lru_cache(maxsize=1024)
def crowding(metal: Metal, width, space, frequency, temp=TNOM):
    """R_ac / R_dc of a strip alone and of one beside a neighbour that carries the same current."""
    resistivity = metal.resistivity * (1 + metal.tc1 * (temp - TNOM))
    strip = Strip(0.0, width, 0.0, metal.thickness)
    neighbour = Strip(width + space, width, 0.0, metal.thickness)
    alone = resistance_ratio((strip,), resistivity, frequency)[0]
    beside = resistance_ratio((strip, neighbour), resistivity, frequency)[0]
    return alone, beside


def layer_squares(segments):
    squares = {}
    for segment in segments:
        squares[segment.layer] = squares.get(segment.layer, 0.0) + segment.length / segment.width
    return squares


def layer_areas(segments):
    areas = {}
    for segment in segments:
        areas[segment.layer] = areas.get(segment.layer, 0.0) + segment.length * segment.width
    return areas


def metal_resistance(segments, paired, geometry: CoilGeometry, frequency, temp=TNOM, sheet="target"):
    """Series resistance of the metal of one half, crowding included, in Ohm."""
    layers = metals(sheet)
    total = 0.0
    for segment, beside in zip(segments, paired):
        metal = layers[segment.layer]
        alone, neighbour = crowding(metal, segment.width, geometry.s, frequency, temp)
        per_square = metal.sheet * (1 + metal.tc1 * (temp - TNOM))
        total += per_square / segment.width * (beside * neighbour + (segment.length - beside) * alone)
    return total


def half_resistances(geometry: CoilGeometry, frequency, temp=TNOM, sheet="target"):
    """Series resistance of halves A and B at frequency, vias included, in Ohm."""
    halves = {"A": half_a(geometry), "B": half_b(geometry)}
    paired = _paired(geometry)
    vias = {name: VIA_RESISTANCE / geometry.via_rows ** 2 * VIA_ARRAYS[name] for name in halves}
    return {name: metal_resistance(halves[name], paired[name], geometry, frequency, temp, sheet) + vias[name]
            for name in halves}


@lru_cache(maxsize=64)
def _paired(geometry: CoilGeometry):
    a = half_a(geometry)
    b = half_b(geometry)
    paired = paired_lengths(a + b, geometry.pitch)
    return {"A": paired[:len(a)], "B": paired[len(a):]}


def fit_ladder(excess_low, excess_high, frequency):
    """R_x parallel L_x whose real part is excess_low at frequency and excess_high at twice it."""
    # With x = (omega L_x / R_x)**2 the real part is R_x x / (1 + x); the ratio of the two fixes x.
    ratio = excess_high / excess_low
    if not 1 < ratio < 4:
        raise ModelError(f"skin resistance rises by {ratio:.3f} over the octave; a single R || L ladder needs 1 to 4")
    x = (4 - ratio) / (4 * (ratio - 1))
    r_x = excess_low * (1 + x) / x
    l_x = r_x * math.sqrt(x) / (2 * math.pi * frequency)
    return r_x, l_x


# CAPACITANCE
def dielectric_stack():
    """Oxide from the silicon up to the passivation, its nitride, then air."""
    top = TOP_METAL2.height + TOP_METAL2.thickness + PASSIVATION[0]
    return (Layer(0.0, EPS_OXIDE), Layer(top, EPS_NITRIDE), Layer(top + PASSIVATION[1], 1.0))


@lru_cache(maxsize=64)
def line_capacitances(width, space):
    """Per um: TopMetal2 turn to turn, TopMetal2 turn to substrate beside a turn, and each strip alone."""
    stack = dielectric_stack()
    top = TOP_METAL2
    pair = capacitance_matrix((Strip(0.0, width, top.height, top.thickness),
                               Strip(width + space, width, top.height, top.thickness)), stack)
    alone = {metal.name: capacitance_matrix((Strip(0.0, width, metal.height, metal.thickness),), stack)[0, 0]
             for metal in METALS.values()}
    return {
        "turns": -pair[0, 1] * 1e-6,
        "ground_beside": (pair[0, 0] + pair[0, 1]) * 1e-6,
        "ground_alone": {name: value * 1e-6 for name, value in alone.items()},
    }


def _uncovered(length, intervals):
    """Parts of [0, length] outside the given intervals."""
    parts = []
    position = 0.0
    for low, high in sorted(intervals):
        if low > position:
            parts.append((position, low))
        position = max(position, high)
    if position < length:
        parts.append((position, length))
    return parts


def _simpson(function, low, high):
    """Exact for the quadratic forms integrated here."""
    return (high - low) / 6 * (function(low) + 4 * function((low + high) / 2) + function(high))


@lru_cache(maxsize=64)
def terminal_capacitance(geometry: CoilGeometry):
    """Maxwell capacitance matrix of LA, LC, LB against the silicon surface under the coil, in F.

    The voltage is taken to fall evenly along each half, so the energy of the distributed turn to
    turn and turn to silicon capacitance is a quadratic form in the three terminal voltages.
    """
    halves = {"A": half_a(geometry), "B": half_b(geometry)}
    segments = halves["A"] + halves["B"]
    owner = ["A"] * len(halves["A"]) + ["B"] * len(halves["B"])
    lengths = {name: sum(segment.length for segment in parts) for name, parts in halves.items()}
    offsets = []
    for name, parts in halves.items():
        position = 0.0
        for segment in parts:
            offsets.append(position)
            position += segment.length

    def weights(index, t):
        fraction = (offsets[index] + t) / lengths[owner[index]]
        if owner[index] == "A":
            return np.array([1 - fraction, fraction, 0.0])
        return np.array([0.0, 1 - fraction, fraction])

    values = line_capacitances(geometry.w, geometry.s)
    matrix = np.zeros((3, 3))
    covered = [[] for _ in segments]
    for run in runs(segments, geometry.pitch):
        if segments[run.first].layer != "TopMetal2":
            raise ModelError(f"{geometry}: turns run side by side on {segments[run.first].layer}, "
                             "for which no pair capacitance is solved")
        covered[run.first].append((run.start, run.stop))
        covered[run.second].append((run.start - run.shift, run.stop - run.shift))

        def local(t, run=run):
            near = weights(run.first, t)
            far = weights(run.second, t - run.shift)
            difference = near - far
            return (values["turns"] * np.outer(difference, difference)
                    + values["ground_beside"] * (np.outer(near, near) + np.outer(far, far)))

        matrix += _simpson(local, run.start, run.stop)

    for index, segment in enumerate(segments):
        alone = values["ground_alone"][segment.layer]
        for low, high in _uncovered(segment.length, covered[index]):
            matrix += _simpson(lambda t: alone * np.outer(weights(index, t), weights(index, t)), low, high)

    # The TopMetal2 and TopMetal1 diagonals cross at right angles at x = 0.
    crossing = []
    for index, segment in enumerate(segments):
        if segment.start[1] > 0 and segment.start[0] * segment.end[0] < 0:
            crossing.append(weights(index, abs(segment.start[0]) / abs(segment.end[0] - segment.start[0])
                                    * segment.length))
    if len(crossing) != 2:
        raise ModelError(f"{geometry}: expected one crossing in each half, found {len(crossing)} diagonals")
    difference = crossing[0] - crossing[1]
    matrix += CATOPMET2 * geometry.w * geometry.w * np.outer(difference, difference)
    return matrix


def capacitances(geometry: CoilGeometry):
    """Lumped capacitors, in F: between terminals (ab, ac, bc) and from each terminal to the silicon.

    A terminal pair whose coupling and ground parts leave a negative capacitance is clamped at zero;
    the amount clamped is returned as well.
    """
    matrix = terminal_capacitance(geometry)
    a, c, b = 0, 1, 2
    between = {"ab": -matrix[a, b], "ac": -matrix[a, c], "bc": -matrix[c, b]}
    clamped = {name: -min(value, 0.0) for name, value in between.items()}
    between = {name: max(value, 0.0) for name, value in between.items()}
    to_silicon = {"LA": matrix[a].sum(), "LC": matrix[c].sum(), "LB": matrix[b].sum()}
    if min(to_silicon.values()) <= 0:
        raise ModelError(f"{geometry}: capacitance to the silicon {to_silicon} is not positive")
    return {**between, **to_silicon, "clamped": clamped}


# ELEMENTS
HOT = 125.0  # C, where the ladder's temperature coefficient is fitted


@dataclass(frozen=True)
class Half:
    inductance: float  # H, as placed, less the ladder's share
    r_dc: float  # Ohm at 27 C, metal and vias
    tc_dc: float  # 1/K
    r_x: float  # Ohm, skin ladder
    l_x: float  # H
    tc_x: float  # 1/K, of both ladder elements
    area: float  # um2 of metal over the substrate


@dataclass(frozen=True)
class Elements:
    a: Half
    b: Half
    m: float  # H, dots at LA and at the LC end of half B
    k: float  # of the two inductors as placed
    c_ab: float  # F, LA to LB
    c_ac: float  # F, LA to LC
    c_bc: float  # F, LC to LB
    substrate: dict  # c_la, c_lc, c_lb to the silicon node; r_sub, c_si from it to sub


def _half(name, geometry, inductance, sheet):
    segments = half_a(geometry) if name == "A" else half_b(geometry)
    paired = _paired(geometry)[name]
    squares = layer_squares(segments)
    layers = metals(sheet)
    metal = {layer: layers[layer].sheet * count for layer, count in squares.items()}
    via = VIA_RESISTANCE / geometry.via_rows ** 2 * VIA_ARRAYS[name]
    r_dc = sum(metal.values()) + via
    # No temperature coefficient is given for TopVia2; the via share is held constant.
    tc_dc = sum(value * METALS[layer].tc1 for layer, value in metal.items()) / r_dc

    low, high = FREQUENCIES
    excess_low = metal_resistance(segments, paired, geometry, low, TNOM, sheet) + via - r_dc
    excess_high = metal_resistance(segments, paired, geometry, high, TNOM, sheet) + via - r_dc
    r_x, l_x = fit_ladder(excess_low, excess_high, low)

    # The ladder adds its own inductance in series. Take its share at 4.17 GHz off the half so that the
    # path keeps the Greenhouse value at the tank frequency; above it the ladder lowers the inductance a
    # little, as the skin effect does, and below it raises it.
    omega = 2 * math.pi * low
    ladder = l_x / (1 + (omega * l_x / r_x) ** 2)

    # A hotter metal has a deeper skin, so its excess grows more slowly than its resistivity. Both ladder
    # elements take one coefficient, which scales the ladder's impedance and keeps its frequency shape,
    # so that it gives the solved excess at 4.17 GHz at the hot corner too.
    excess_hot = (metal_resistance(segments, paired, geometry, low, HOT, sheet) + via
                  - r_dc * (1 + tc_dc * (HOT - TNOM)))
    tc_x = (excess_hot / excess_low - 1) / (HOT - TNOM)

    area = sum(layer_areas(segments).values())
    return Half(inductance - ladder, r_dc, tc_dc, r_x, l_x, tc_x, area)


@lru_cache(maxsize=4096)
def elements(geometry: CoilGeometry, sheet="target"):
    values = inductances(geometry)
    a = _half("A", geometry, values.l_a, sheet)
    b = _half("B", geometry, values.l_b, sheet)
    k = values.m / math.sqrt(a.inductance * b.inductance)
    lumped = capacitances(geometry)

    # One silicon node under the whole coil: adjacent turns also couple through the silicon below them,
    # which separate substrate nodes per terminal would put behind two substrate resistances.
    area = a.area + b.area
    substrate = {"c_la": lumped["LA"], "c_lc": lumped["LC"], "c_lb": lumped["LB"],
                 "r_sub": 1 / (G_SUB * area), "c_si": C_SUB * area}
    return Elements(a, b, values.m, k, lumped["ab"], lumped["ac"], lumped["bc"], substrate)


def substrate_network(geometry: CoilGeometry):
    """c_la, c_lc and c_lb to the silicon node under the coil, and r_sub and c_si from it, in F and Ohm."""
    return dict(elements(geometry).substrate)


# NETWORK
PORTS = ("LA", "LC", "LB")
_NODES = ("LA", "LC", "LB", "A1", "A2", "B1", "B2", "SIL")
_OUTER = [_NODES.index(port) for port in PORTS]
_HIDDEN = [i for i in range(len(_NODES)) if i not in _OUTER]
_KRON = {"oo": np.ix_(_OUTER, _OUTER), "oh": np.ix_(_OUTER, _HIDDEN), "ho": np.ix_(_HIDDEN, _OUTER),
         "hh": np.ix_(_HIDDEN, _HIDDEN)}  # index blocks of the Kron reduction


def admittance(geometry: CoilGeometry, frequency, temp=TNOM, csub=True, sheet="target"):
    """Nodal admittance of LA, LC, LB against sub, as the SPICE library wires it; shape (..., 3, 3)."""
    e = elements(geometry, sheet)
    frequencies = np.atleast_1d(np.asarray(frequency, dtype=float))
    if np.any(frequencies <= 0):
        raise ModelError("frequencies must be positive")
    delta = temp - TNOM
    index = {name: i for i, name in enumerate(_NODES)}
    size = len(_NODES)
    result = np.empty((len(frequencies), 3, 3), dtype=complex)
    inverse = np.linalg.inv(np.array([[e.a.inductance, e.m], [e.m, e.b.inductance]]))

    for n, f in enumerate(frequencies):
        s = 2j * math.pi * f
        y = np.zeros((size, size), dtype=complex)

        def stamp(node1, node2, value):
            i = index.get(node1)
            j = index.get(node2)
            if i is not None:
                y[i, i] += value
            if j is not None:
                y[j, j] += value
            if i is not None and j is not None:
                y[i, j] -= value
                y[j, i] -= value

        # series path
        for half, (start, inner, middle) in ((e.a, ("LA", "A1", "A2")), (e.b, ("LC", "B1", "B2"))):
            stamp(start, inner, 1 / (half.r_dc * (1 + half.tc_dc * delta)))
            scale = 1 + half.tc_x * delta
            stamp(inner, middle, 1 / (half.r_x * scale) + 1 / (s * half.l_x * scale))

        # coupled halves
        branches = [("A2", "LC"), ("B2", "LB")]
        for i, (p1, n1) in enumerate(branches):
            for j, (p2, n2) in enumerate(branches):
                value = inverse[i, j] / s
                y[index[p1], index[p2]] += value
                y[index[n1], index[n2]] += value
                y[index[p1], index[n2]] -= value
                y[index[n1], index[p2]] -= value

        # substrate, sub is the reference
        network = e.substrate
        if csub:
            for port in PORTS:
                stamp(port, "SIL", s * network["c_" + port.lower()])
        stamp("SIL", None, 1 / network["r_sub"] + s * network["c_si"])

        stamp("LA", "LB", s * e.c_ab)
        stamp("LA", "LC", s * e.c_ac)
        stamp("LC", "LB", s * e.c_bc)

        # Kron reduction onto the ports
        yoo = y[_KRON["oo"]]
        yoh = y[_KRON["oh"]]
        yho = y[_KRON["ho"]]
        yhh = y[_KRON["hh"]]
        result[n] = yoo - yoh @ np.linalg.solve(yhh, yho)

    return result if np.ndim(frequency) else result[0]


def impedance(geometry: CoilGeometry, frequency, temp=TNOM, csub=True, sheet="target"):
    """Impedance matrix of LA, LC, LB against sub; shape (..., 3, 3)."""
    if not csub:
        raise ModelError("without the oxide capacitance the ports float against sub; use admittance()")
    return np.linalg.inv(admittance(geometry, frequency, temp, csub, sheet))


def differential_impedance(geometry: CoilGeometry, frequency, temp=TNOM, csub=True, sheet="target"):
    """LA to LB with LC at AC ground and sub grounded."""
    y = admittance(geometry, frequency, temp, csub, sheet)
    drive = [PORTS.index("LA"), PORTS.index("LB")]
    z = np.linalg.inv(y[..., drive, :][..., :, drive])
    return z[..., 0, 0] + z[..., 1, 1] - z[..., 0, 1] - z[..., 1, 0]


def differential(geometry: CoilGeometry, frequency, temp=TNOM, csub=True, sheet="target"):
    """L = Im(Z)/omega in H, R = Re(Z) in Ohm and Q = Im/Re of the differential drive."""
    z = differential_impedance(geometry, frequency, temp, csub, sheet)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return {"l": z.imag / omega, "r": z.real, "q": z.imag / z.real}


def end_impedances(geometry: CoilGeometry, frequency, centre, temp=TNOM, csub=True, sheet="target"):
    """In-phase and anti-phase impedance at LA and LB, with admittance centre (S) from LC to sub, in Ohm.

    Each is the voltage at one end per unit current into each end, the currents equal (in-phase) or
    opposite (anti-phase): the paths that in-phase and anti-phase second harmonics of the cores see.
    """
    y = np.array(admittance(geometry, frequency, temp, csub, sheet), dtype=complex)
    if y.ndim != 2:
        raise ModelError("end_impedances takes one frequency")
    centre_index = PORTS.index("LC")
    y[centre_index, centre_index] += centre
    ends = [PORTS.index("LA"), PORTS.index("LB")]
    z = np.linalg.inv(y)[np.ix_(ends, ends)]
    in_phase = (z[0, 0] + z[0, 1] + z[1, 0] + z[1, 1]) / 2
    anti_phase = (z[0, 0] - z[0, 1] - z[1, 0] + z[1, 1]) / 2
    return complex(in_phase), complex(anti_phase)


SCAN = 16  # grid points solved at a time while looking for the self-resonance


def self_resonance(geometry: CoilGeometry, temp=TNOM, csub=True, low=1e8, high=1e12, points=1200, sheet="target"):
    """First frequency where Im(Z_diff) falls through zero, in Hz, or None if it stays positive up to high."""
    grid = np.geomspace(low, high, points)
    # The grid is solved from the low end a block at a time, since only the points up to the first fall count.
    reactance = np.empty(len(grid))
    solved = 0
    for i in range(len(grid) - 1):
        if solved < i + 2:
            stop = min(solved + SCAN, len(grid))
            reactance[solved:stop] = differential_impedance(geometry, grid[solved:stop], temp, csub, sheet).imag
            solved = stop
        if reactance[i] > 0 and reactance[i + 1] <= 0:
            return brentq(lambda f: differential_impedance(geometry, f, temp, csub, sheet).imag, grid[i], grid[i + 1],
                          xtol=1.0, rtol=1e-10)
    return None


# CLOSED FORMS
def mohan(geometry: CoilGeometry):
    """Current-sheet and modified Wheeler inductance of the whole winding, octagonal coefficients, in H.

    Mohan, Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances".
    """
    turns = geometry.nr_r
    d_out = geometry.outer * 1e-6
    d_in = geometry.d * 1e-6
    average = (d_out + d_in) / 2
    fill = (d_out - d_in) / (d_out + d_in)
    wheeler = 2.25 * MU0 * turns ** 2 * average / (1 + 3.55 * fill)
    sheet = MU0 * turns ** 2 * average * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2)
    return {"current_sheet": sheet, "wheeler": wheeler}
