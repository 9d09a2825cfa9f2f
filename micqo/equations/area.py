import math

from micqo.coil.geometry import TAN
from micqo.equations.oscillator import EquationError
from micqo.layout.coil import GUARD_CLEARANCE, GUARD_WIDTH, MARKER_MARGIN

MU0 = 4e-7 * math.pi


def coil_side(geometry):
    """Side of a coil cell in um: winding, marker margin, guard clearance and ring on each side."""
    outer = geometry.d + 2 * geometry.nr_r * geometry.w + 2 * (geometry.nr_r - 1) * geometry.s
    return outer + 2 * (MARKER_MARGIN + GUARD_CLEARANCE + GUARD_WIDTH)


def floorplan(tank, couple, gap):
    """Width, height and area (um, um2) of the coil row: tank I, coupling coil, tank Q, gap between cells."""
    if gap < 0:
        raise EquationError(f"coil gap {gap} um must not be negative")
    tank_side = coil_side(tank)
    couple_side = coil_side(couple)
    width = 2 * tank_side + couple_side + 2 * gap
    height = max(tank_side, couple_side)
    return width, height, width * height


def tank_spacing(tank, couple, gap):
    """Centre-to-centre distance of the two tank coils in the row, in um."""
    return coil_side(tank) + coil_side(couple) + 2 * gap


def turn_area(geometry):
    """Sum of the areas enclosed by the turns' centre lines, in m2 (the coil's area-turns)."""
    total = 0.0
    for ring in range(geometry.nr_r):
        apothem = (geometry.d / 2 + ring * (geometry.w + geometry.s) + geometry.w / 2) * 1e-6
        total += 8 * apothem ** 2 * TAN
    return total


def dipole_coupling(geometry, inductance, spacing):
    """k of two like coplanar coils far apart: M = mu0 A^2 / (4 pi D^3), k = M / L, magnitude."""
    if spacing <= 0 or inductance <= 0:
        raise EquationError("coupling needs a positive spacing and inductance")
    area = turn_area(geometry)
    mutual = MU0 * area ** 2 / (4 * math.pi * (spacing * 1e-6) ** 3)
    return mutual / inductance


def mim_area(capacitance, per_area, per_perimeter=0.0):
    """Area of a square MIM of capacitance (F) with area and perimeter terms (F/um2, F/um), in um2."""
    if capacitance <= 0:
        return 0.0
    side = (-4 * per_perimeter + math.sqrt(16 * per_perimeter ** 2 + 4 * per_area * capacitance)) / (2 * per_area)
    return side ** 2
