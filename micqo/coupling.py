"""Top-level K lines between the placed coils of the qvco cell, for the QVCO bench include.

signoff refuses a K element inside either netlist, and a K line inside a subcircuit cannot reach into an
instance, so the QVCO bench decks include this file. Each line couples one half of one coil to one half of
another through the full instance path of the inductor in the coil library (L_a is half A, LA to LC; L_b is
half B, LC to LB). The mutual inductances are the filament sum of the drawn coils (micqo.coil.neumann) at
the design's spacing, until the qvco layout exists.

Placement assumed: one row along x, tank I, the coupling coil, tank Q, each in the coil generator's
orientation (ports at the bottom), cell edges the design's gap apart.
"""

import math

from micqo.coil.model import elements
from micqo.coil.neumann import coil_coupling
from micqo.equations.area import coil_side

DUT = "XDUT"
INSTANCES = {"tank_i": "XTANK_I", "tank_q": "XTANK_Q", "couple": "XCOUPLE"}
INDUCTORS = ("L_A", "L_B")  # halves A and B of inductor3, instance XL1 of each coil cell


class CouplingError(ValueError):
    pass


def inductor(coil, half):
    return f"L.{DUT}.{INSTANCES[coil]}.XL1.{INDUCTORS[half]}"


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
    """Half-to-half mutual inductances in H between the placed coils, {(coil, coil): 2x2}."""
    if not math.isfinite(gap) or gap < 0:
        raise CouplingError(f"coil gap {gap} um must be a finite number of at least 0")
    beside = (coil_side(tank) + coil_side(couple)) / 2 + gap
    across = coil_side(tank) + coil_side(couple) + 2 * gap
    tanks = left_of(tank, tank, across)
    right = left_of(couple, tank, beside)
    left = left_of(tank, couple, beside)
    return {("tank_i", "tank_q"): tanks, ("couple", "tank_q"): right, ("tank_i", "couple"): left}


def _half_inductance(geometry, half):
    e = elements(geometry)
    return (e.a if half == 0 else e.b).inductance


def coupling_lines(tank, couple, gap):
    """Comment table and K lines, one for each pair of halves of each pair of placed coils."""
    geometries = {"tank_i": tank, "tank_q": tank, "couple": couple}
    table = ["*  first half            second half           M/pH        k"]
    body = []
    for (first, second), matrix in mutuals(tank, couple, gap).items():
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
