import math
from dataclasses import dataclass, asdict

from micqo.kit import GRID

TAN = math.tan(math.pi / 8)

# DESIGN RULES
TM_WIDTH_MIN = 2.0  # TM2.a, wider than TM1.a
TM_SPACE_MIN = 2.1  # TM2.b is 2.0 um; we keep the kit PCell's 2.1 um for the 45 degree edges
VIA_SIZE = 0.9  # TV2.a
VIA_SPACE = 1.06  # TV2.b
VIA_ENCLOSURE = 0.5  # TV2.c, TV2.d
LEAD = 12.0  # feed length from the outer turn to the marker edge
PORT = 2.0  # port pin depth, half inside the marker


class GeometryError(ValueError):
    pass


def snap(value):
    return round(value / GRID) * GRID


@dataclass(frozen=True)
class CoilGeometry:
    """Symmetric centre-tapped octagonal coil; d is the inner opening as the kit's LVS deck measures it."""

    w: float  # um, turn width
    s: float  # um, turn spacing
    d: float  # um, inner opening, flat to flat
    nr_r: int = 2  # turns

    def __post_init__(self):
        for name in ("w", "s", "d"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise GeometryError(f"coil {name} must be a positive number of um, not {value!r}")
            if abs(value / 0.01 - round(value / 0.01)) > 1e-6:
                raise GeometryError(f"coil {name} = {value} um is not on the 0.01 um grid")
        if not isinstance(self.nr_r, int) or isinstance(self.nr_r, bool) or self.nr_r < 1:
            raise GeometryError(f"coil nr_r must be a whole number of turns, not {self.nr_r!r}")
        if self.nr_r != 2:
            raise GeometryError(f"coil nr_r = {self.nr_r}: only two-turn coils are drawn, with the tap inside the outer gap")
        if self.w < TM_WIDTH_MIN:
            raise GeometryError(f"coil w = {self.w} um is under the TopMetal2 minimum width of {TM_WIDTH_MIN} um")
        if self.s < TM_SPACE_MIN:
            raise GeometryError(f"coil s = {self.s} um is under the {TM_SPACE_MIN} um turn spacing")
        if self.via_rows < 1:
            raise GeometryError(f"coil w = {self.w} um holds no TopVia2 with its enclosure")
        # The cross-under landing may reach half a turn width past the inner flat.
        if self.d / 2 * TAN + self.w / 2 < self.cross_outer:
            need = 2 * (self.cross_outer - self.w / 2) / TAN
            raise GeometryError(
                f"coil d = {self.d} um is too small for {self.nr_r} turns of w = {self.w} um, s = {self.s} um: "
                f"the crossing needs an inner opening of at least {need:.2f} um"
            )

    # DERIVED
    @property
    def pitch(self):
        return self.w + self.s

    @property
    def outer(self):
        """Outer extent of the winding, flat to flat."""
        return self.d + 2 * self.nr_r * self.w + 2 * (self.nr_r - 1) * self.s

    @property
    def via_rows(self):
        return int((self.w - 2 * VIA_ENCLOSURE + VIA_SPACE) // (VIA_SIZE + VIA_SPACE))

    @property
    def cross_inner(self):
        """Half length of the crossing: where the turns leave their own track."""
        # The lane left behind must keep s from the diagonal of the bar above it.
        need = math.sqrt(2) * self.s - self.pitch / 2 + self.w * (1 + math.sqrt(2)) / 2
        return snap(max(need, self.pitch / 2 + self.w / 2) + GRID)

    @property
    def cross_outer(self):
        """Outer end of the TopMetal1 landing of the cross-under."""
        return snap(self.cross_inner + self.w)

    @property
    def tap_gap(self):
        """Half width of the gap in the outer turn that the centre tap passes."""
        return self.w / 2 + self.s

    def ring_inner(self, ring):
        """Inner opening of ring 0 (innermost) to nr_r - 1."""
        return self.d + 2 * ring * self.pitch

    def as_dict(self):
        return asdict(self)


def octagon(apothem):
    """Vertices of a regular octagon with flats on the axes, counter-clockwise, in um."""
    a = snap(apothem)
    half = snap(apothem * TAN)
    return [(half, -a), (a, -half), (a, half), (half, a), (-half, a), (-a, half), (-a, -half), (-half, -a)]
