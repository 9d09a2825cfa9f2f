"""K lines between the placed coils (micqo.coupling): an AC run through them against the filament sum, a K line
to a missing inductor, both argument orders of left_of, and a bad gap.

We take the coils and the gap of the netlister's fixed design, tests/cases/netlist/qvco.json. The filament sums
take about a second each, so one module fixture holds the placed mutuals and K lines for every test.
"""

import math
import re

import pytest

from conftest import ROOT
from micqo.characterise.spice import Corner, SimulationError, run
from micqo.coil.model import elements
from micqo.coil.neumann import drawn_halves
from micqo.coil.spice import write_library
from micqo.coupling import CouplingError, coupling_lines, inductor, left_of, mutuals, qvco_mutuals
from micqo.design import load
from micqo.equations.area import coil_side
from micqo.netlist import coil_texts

CASE = ROOT / "tests" / "cases" / "netlist" / "qvco.json"
LIBRARY = ROOT / "models" / "coils.spice"
FREQUENCY = 100e6  # Hz, far below the coils' self-resonance
TYP = Corner("typ", "tt", 27.0, "typ", "typ", "typ")
OPEN = ("qa", "qb", "qc", "ea", "eb", "ec")  # tank Q and the coupling coil, 1 GOhm to ground
MODEL = re.compile(r"abs\(w/(\S+?)-1\).*abs\(s/(\S+?)-1\).*abs\(d/(\S+?)-1\).*abs\(nr_r-(\d+)\)")
CONTROL = "\n".join([
    f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
    f"let m_q_ph = imag(v(qa) - v(qb)) / (2 * pi * {FREQUENCY:g}) * 1e12",
    f"let l_i_ph = imag(v(ia) - v(ib)) / (2 * pi * {FREQUENCY:g}) * 1e12",
    "print m_q_ph l_i_ph",
])


# PLACED COILS
@pytest.fixture(scope="module")
def placed():
    coils, data = load(CASE)
    tank, couple = coils["tank_coil"].geometry, coils["couple_coil"].geometry
    gap = float(data["qvco"]["parameters"]["coil_gap_um"])
    return {"coils": coils, "tank": tank, "couple": couple, "gap": gap,
            "mutuals": mutuals(tank, couple, gap), "placed": qvco_mutuals(tank, couple, gap),
            "lines": coupling_lines(tank, couple, gap)}


def _library(folder, geometries):
    """models/coils.spice where it holds a model of each coil, else the library micqo model writes for them."""
    held = [tuple(float(value) for value in entry) for entry in MODEL.findall(LIBRARY.read_text())]

    def holds(g):
        return any(all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip((g.w * 1e-6, g.s * 1e-6, g.d * 1e-6, g.nr_r), entry))
                   for entry in held)

    if all(holds(g) for g in geometries):
        return LIBRARY
    return write_library(folder / "coils.spice", list(geometries))


def _deck(placed, folder, body):
    texts = coil_texts(placed["coils"], CASE)
    return "\n".join([
        f".include {_library(folder, (placed['tank'], placed['couple']))}",
        texts["tank_coil"].rstrip(),
        texts["couple_coil"].rstrip(),
        "* the three coils of the qvco, nothing else",
        ".subckt coils3 IA IB IC QA QB QC EA EB EC",
        "XTANK_I IA IB IC 0 tank_coil",
        "XTANK_Q QA QB QC 0 tank_coil",
        "XCOUPLE EA EB EC 0 couple_coil",
        ".ends",
        "XDUT ia ib ic qa qb qc ea eb ec coils3",
        "* drive: 1 A from LB into LA of tank I, centre tap grounded",
        "idrive ib ia dc 0 ac 1",
        "vtap ic 0 dc 0",
        *[f"r{node} {node} 0 1e9" for node in OPEN],
        "* coupling",
        *body,
    ])


# AC THROUGH THE K LINES
def test_ac_mutual_matches_filament_sum(placed, tmp_path):
    _, body = placed["lines"]
    figures = run("tank I to tank Q through the K lines", TYP, _deck(placed, tmp_path, body), CONTROL,
                  tmp_path / "ac")
    # the K lines are those of the coils as placed in qvco
    expected = float(placed["placed"][("tank_i", "tank_q")].sum())
    measured = figures["m_q_ph"] * 1e-12
    print(f"M tank I to tank Q: {measured * 1e12:.4f} pH in ngspice, {expected * 1e12:.4f} pH filament sum")
    assert abs(measured) == pytest.approx(abs(expected), rel=0.01, abs=0)
    # sign too: the drive runs LA to LC to LB, the way each half's dot and each filament sum is taken
    assert math.copysign(1, measured) == math.copysign(1, expected)

    # the drive reached tank I: its own inductance at 100 MHz from the model's elements
    e = elements(placed["tank"])
    own = e.a.inductance + e.b.inductance + 2 * e.m + e.a.l_x + e.b.l_x
    assert figures["l_i_ph"] * 1e-12 == pytest.approx(own, rel=0.01)


def test_k_line_to_missing_inductor_fails(placed, tmp_path):
    _, body = placed["lines"]
    name, first, *rest = body[0].split()
    assert first == inductor("tank_i", 0) == "L.XDUT.XTANK_I.XL1.L_A"
    missing = "L.XDUT.XTANK_I.XL1.L_C"
    wrong = [" ".join([name, missing, *rest]), *body[1:]]
    with pytest.raises(SimulationError):
        run("a K line to no inductor", TYP, _deck(placed, tmp_path, wrong), CONTROL, tmp_path / "missing")
    # ngspice names the coupling as the cause
    log = (tmp_path / "missing" / "run.out").read_text().lower()
    cause = [line for line in log.splitlines() if missing.lower() in line]
    print("\n".join(cause))
    assert cause and any("coupling" in line and "inductor" in line for line in cause)


# BOTH ORDERS
def _plane(bars):
    """Corners of a half in the plane, from its first to its last point, straight runs merged."""
    points = [bars[0].start[:2]] + [bar.end[:2] for bar in bars]
    corners = [points[0]]
    for point, after in zip(points[1:-1], points[2:]):
        before = corners[-1]
        turn = (point[0] - before[0]) * (after[1] - point[1]) - (point[1] - before[1]) * (after[0] - point[0])
        if abs(turn) > 1e-9 and point != before:
            corners.append(point)
    return corners + [points[-1]]


def test_left_of_both_orders(placed):
    # left_of(A, B, s) is A at x = 0 and B at x = s; left_of(B, A, s) is B at 0 and A at s, the mirror image
    # of the first about x = s / 2. The mirror maps each coil onto itself with LA and LB exchanged: half A run
    # from LA to LC lands on half B run from LB to LC, that is half B backwards. A mutual inductance keeps its
    # value under a mirror of both paths, and reversing both paths keeps its sign, so
    #   M(A half i, B half j) in the first layout = M(A half 1-i, B half 1-j) in the second,
    # which left_of(B, A, s) lists at [1-j][1-i].
    tank, couple, gap = placed["tank"], placed["couple"], placed["gap"]

    # the premise: each drawn coil is its own mirror image with the halves exchanged, in the plane
    for geometry in (tank, couple):
        halves = drawn_halves(geometry)
        mirrored = [(-x, y) for x, y in reversed(_plane(halves["A"]))]
        corners = _plane(halves["B"])
        assert len(mirrored) == len(corners)
        for (x, y), (u, v) in zip(mirrored, corners):
            assert (x, y) == pytest.approx((u, v), abs=1e-6)

    spacing = (coil_side(tank) + coil_side(couple)) / 2 + gap
    forward, backward = left_of(tank, couple, spacing), left_of(couple, tank, spacing)
    for i in range(2):
        for j in range(2):
            assert abs(forward[i][j] - backward[1 - j][1 - i]) <= 1e-15
    # the placed row takes these two: tank I left of the coupling coil, the coupling coil left of tank Q
    assert (placed["mutuals"][("tank_i", "couple")] == forward).all()
    assert (placed["mutuals"][("couple", "tank_q")] == backward).all()

    # One coil's two halves differ only in which metal carries the crossing, so the mirror also holds for the
    # two tanks, whose filament sum is taken in one order: M(A, A) = M(B, B) up to the crossing's heights.
    tanks = placed["mutuals"][("tank_i", "tank_q")]
    assert tanks[0][0] == pytest.approx(tanks[1][1], rel=1e-4)


# BAD GAP
@pytest.mark.parametrize("gap", [-5.0, -1e-9, math.nan, math.inf, -math.inf])
def test_bad_gap_raises(placed, gap):
    with pytest.raises(CouplingError, match="coil gap"):
        mutuals(placed["tank"], placed["couple"], gap)
    with pytest.raises(CouplingError, match="coil gap"):
        coupling_lines(placed["tank"], placed["couple"], gap)
