import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import dblquad, quad

from micqo.coil import model, trace
from micqo.coil.geometry import CoilGeometry, GeometryError
from micqo.coil.neumann import (NeumannError, coil_coupling, coil_inductances, drawn_halves, mutual_inductance,
                                pair_integrals, path_inductance, rectangle_gmd, split)
from micqo.coil.trace import Bar
from micqo.layout.coil import CoilShapes, write_coil

CASES_FILE = Path(__file__).parent / "cases" / "coils" / "coils.toml"
PORTS = {"LA": "LA", "LB": "LB", "LC": "LC", "GND": "GND"}
TM2 = 12.73  # um, middle of TopMetal2 above the substrate


def load_cases():
    entries = tomllib.loads(CASES_FILE.read_text())["coil"]
    return {entry["name"]: CoilGeometry(entry["w"], entry["s"], entry["d"], entry["nr_r"]) for entry in entries}


CASES = load_cases()
TANK = CASES["tank"]
COUPLE = CASES["couple"]
# a tank coil of larger inductance beside a narrower coupling coil, the design of commit 3d26b41
TANK_WIDE = CASES["tank_3d26b41"]
COUPLE_NARROW = CASES["couple_3d26b41"]


def grover_parallel(length, distance):
    """Two equal parallel filaments side by side, lengths in um, result in H."""
    l, d = length * 1e-4, distance * 1e-4
    return 2 * l * (math.log(l / d + math.sqrt(1 + l * l / (d * d))) - math.sqrt(1 + d * d / (l * l)) + d / l) * 1e-9


def flat(points, width=10.0, thickness=3.0, z=TM2):
    return [Bar((*points[i], z), (*points[i + 1], z), width, thickness, "TopMetal2") for i in range(len(points) - 1)]


def edge_to_edge(first, second):
    return CoilShapes(first).bbox()[2] - CoilShapes(second).bbox()[0]


# HAND CASES
def test_square_loop_against_grover():
    side, width, thickness = 200.0, 10.0, 3.0
    loop = flat([(0, 0), (side, 0), (side, side), (0, side), (0, 0)], width, thickness)
    summed = path_inductance(loop)

    # Grover's square of rectangular wire, side a in cm: L = 8 a [ln(a/(w+t)) + 0.2235 (w+t)/a + 0.726] nH
    a, section = side * 1e-4, (width + thickness) * 1e-4
    textbook = 8 * a * (math.log(a / section) + 0.2235 * section / a + 0.726) * 1e-9
    print(f"square loop: filaments {summed * 1e12:.2f} pH, Grover {textbook * 1e12:.2f} pH")
    assert summed == pytest.approx(textbook, rel=0.01)


def test_parallel_bars_against_grover():
    length, distance = 200.0, 50.0
    first = flat([(0, 0), (length, 0)])
    second = flat([(0, distance), (length, distance)])
    reverse = flat([(length, distance), (0, distance)])
    expected = grover_parallel(length, distance)
    assert mutual_inductance(first, second) == pytest.approx(expected, rel=0.01)
    assert mutual_inductance(second, first) == pytest.approx(expected, rel=0.01)
    assert mutual_inductance(first, reverse) == pytest.approx(-expected, rel=0.01)
    assert mutual_inductance(reverse, first) == pytest.approx(-expected, rel=0.01)


def nested_quadrature(a1, b1, a2, b2):
    a1, b1, a2, b2 = (np.array(point, dtype=float) for point in (a1, b1, a2, b2))
    l1, l2 = np.linalg.norm(b1 - a1), np.linalg.norm(b2 - a2)
    u1, u2 = (b1 - a1) / l1, (b2 - a2) / l2

    def inner(s):
        point = a1 + s * u1
        return quad(lambda t: 1 / np.linalg.norm(point - a2 - t * u2), 0, l2, epsabs=0, epsrel=1e-12, limit=200)[0]

    return float(u1 @ u2) * quad(inner, 0, l1, epsabs=0, epsrel=1e-11, limit=400)[0]


@pytest.mark.parametrize("pair", [
    ((0, 0, 0), (100, 0, 0), (100, 0, 0), (170, 70, 0)),  # corner, touching
    ((0, 0, 0), (100, 0, 0), (0, 1, 0), (100, 1, 0)),  # close parallel
    ((0, 0, 0), (100, 0, 0), (3, 0.2, 0.5), (80, 0.2, 0.5)),  # closer, staggered
    ((0, 0, 0), (100, 0, 0), (50, -30, 5.3), (90, 10, 5.3)),  # crossing above
    ((0, 0, 0), (10, 0, 0), (10.5, 0, 0), (200, 0.3, 0)),  # short against long, end on
    ((0, 0, 0), (100, 0, 0), (0, 99.9, 0), (150, 99.9, 0)),  # just near
    ((0, 0, 0), (100, 0, 0), (0, 100.1, 0), (150, 100.1, 0)),  # just far
], ids=["corner", "parallel", "staggered", "crossing", "end-on", "near", "far"])
def test_pair_integral_against_nested_quadrature(pair):
    value = pair_integrals(*(np.array([point], dtype=float) for point in pair))[0]
    assert value == pytest.approx(nested_quadrature(*pair), rel=1e-6)
    swapped = pair_integrals(*(np.array([point], dtype=float) for point in pair[2:] + pair[:2]))[0]
    assert swapped == pytest.approx(value, rel=1e-12)


def test_perpendicular_pair_is_zero():
    value = pair_integrals([(0, 0, 0)], [(100, 0, 0)], [(100, 0, 0)], [(100, 80, 0)])
    assert value[0] == 0.0


def test_overlapping_filaments_fail():
    with pytest.raises(NeumannError, match="overlap"):
        pair_integrals([(0, 0, 0)], [(100, 0, 0)], [(50, 0, 0)], [(150, 0, 0)])


@pytest.mark.parametrize("width, thickness", [(12.0, 3.0), (3.0, 12.0), (1.0, 1.0), (5.0, 0.01)])
def test_rectangle_gmd_against_integral(width, thickness):
    # ln g = 4 / (a^2 b^2) * integral over 0..a, 0..b of (a - x) (b - y) ln sqrt(x^2 + y^2)
    a, b = width, thickness
    mean_log = dblquad(lambda y, x: (a - x) * (b - y) * 0.5 * math.log(x * x + y * y), 0, a, 0, b,
                       epsabs=0, epsrel=1e-11)[0] * 4 / (a * a * b * b)
    assert rectangle_gmd(width, thickness) == pytest.approx(math.exp(mean_log), rel=1e-9)
    assert rectangle_gmd(width, thickness) == pytest.approx(rectangle_gmd(thickness, width), rel=1e-12)


def test_rectangle_gmd_limits():
    assert rectangle_gmd(1.0, 1.0) == pytest.approx(0.44705, abs=1e-5)
    assert rectangle_gmd(1.0, 1e-6) == pytest.approx(math.exp(-1.5), rel=1e-5)


# FILAMENTS
def test_filaments_are_mitred_and_join():
    path = flat([(0, 0), (100, 0), (150, 50), (150, 120)], width=12.0)
    filaments = split(path, 4, 2)
    per_bar = 8
    lengths = filaments.length.reshape(3, per_bar)

    # The path turns left twice, so the filaments grow shorter towards its left side.
    for bar in range(3):
        assert np.all(np.diff(lengths[bar].reshape(4, 2).mean(axis=1)) < 0)
    assert lengths[1].mean() == pytest.approx(math.hypot(50, 50), rel=1e-12)
    assert lengths[0].mean() == pytest.approx(100, rel=1e-12)

    for bar in range(2):
        ends = filaments.end[bar * per_bar:(bar + 1) * per_bar]
        starts = filaments.start[(bar + 1) * per_bar:(bar + 2) * per_bar]
        assert np.allclose(ends, starts, atol=1e-9)


def test_layer_change_keeps_plan_mitre_and_heights():
    low = Bar((0, -50, 7.43), (0, 0, 7.43), 12.0, 2.0, "TopMetal1")
    high = Bar((0, 0, TM2), (-80, 0, TM2), 12.0, 3.0, "TopMetal2")
    filaments = split([low, high], 4, 2)
    ends, starts = filaments.end[:8], filaments.start[8:]
    assert np.allclose(ends[:, :2], starts[:, :2], atol=1e-9)
    assert np.allclose(ends[:, 2], 7.43 + np.tile([-0.5, 0.5], 4), atol=1e-9)
    assert np.allclose(starts[:, 2], TM2 + np.tile([-0.75, 0.75], 4), atol=1e-9)


def test_vertical_bar_joins_both_layers():
    low = Bar((0, -50, 7.43), (0, 0, 7.43), 12.0, 2.0, "TopMetal1")
    via = Bar((0, 0, 7.43), (0, 0, TM2), 12.0, 1.0, "TopVia2")
    high = Bar((0, 0, TM2), (-80, 0, TM2), 12.0, 3.0, "TopMetal2")
    filaments = split([low, via, high], 4, 2)
    assert np.allclose(filaments.end[:16], filaments.start[8:], atol=1e-9)
    assert np.all(filaments.length[8:16] > 0)
    assert 0 < path_inductance([low, via, high]) - path_inductance([low, high]) < 5e-12


def test_bars_join_within_the_tolerance():
    path = flat([(0, 0), (10, 0)]) + flat([(10.0005, 0), (10.0005, 10)])
    filaments = split(path, 2, 1)
    assert np.allclose(filaments.end[:2], filaments.start[2:], atol=1e-12)


def test_filament_self_term_is_two_lines_at_the_gmd():
    length, width, thickness = 80.0, 3.0, 1.5
    g = rectangle_gmd(width, thickness)
    expected = 2e-13 * (length * math.asinh(length / g) - math.hypot(length, g) + g)
    assert path_inductance(flat([(0, 0), (length, 0)], width, thickness), 1, 1) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("bars, words", [
    ([], "empty"),
    ("bars", "list of bars"),
    ([((0, 0, 0), (10, 0, 0))], "not a Bar"),
    ([Bar((0, 0, 0), (float("nan"), 0, 0), 2.0, 3.0, "TopMetal2")], "finite"),
    ([Bar((0, 0), (10, 0), 2.0, 3.0, "TopMetal2")], "point"),
    ([Bar((0, 0, 0), (10, 0, 0), 0.0, 3.0, "TopMetal2")], "width"),
    ([Bar((0, 0, 0), (10, 0, 0), 2.0, -3.0, "TopMetal2")], "thickness"),
    ([Bar((0, 0, 0), (0, 0, 0), 2.0, 3.0, "TopMetal2")], "no length"),
    (flat([(0, 0), (10, 0)]) + flat([(10.01, 0), (10.01, 10)]), "not where bar 0 ends"),
    (flat([(0, 0), (100, 0), (100, 3), (0, 3)], width=10.0), "too short"),
    ([Bar((0, 0, 7.43), (10, 0, 7.43), 2.0, 2.0, "TopMetal1"), Bar((10, 0, TM2), (20, 0, 20.0), 2.0, 3.0, "TopMetal2")],
     "changes height"),
])
def test_garbled_paths_fail(bars, words):
    with pytest.raises(NeumannError, match=words):
        path_inductance(bars)


@pytest.mark.parametrize("across, through", [(0, 2), (4, 0), (2.5, 2), (4, True)])
def test_garbled_filament_counts_fail(across, through):
    with pytest.raises(NeumannError, match="whole number"):
        split(flat([(0, 0), (10, 0)]), across, through)


# CASES
def test_cases_hold_the_design_coils(design_data):
    assert len(CASES) >= 6
    assert all(geometry.nr_r == 2 for geometry in CASES.values())
    for name, cell in (("tank", "tank_coil"), ("couple", "couple_coil")):
        entry = design_data["cells"][cell]
        assert CASES[name] == CoilGeometry(entry["w"], entry["s"], entry["d"], entry["nr_r"])


@pytest.mark.parametrize("values", [(14.0, 2.1, 20.0), (6.0, 2.0, 60.0), (6.0, 2.1, 60.0, 3), (1.5, 2.1, 60.0)])
def test_impossible_case_geometry_raises(values):
    with pytest.raises(GeometryError):
        CoilGeometry(*values)


@pytest.fixture(scope="module")
def gds_sums(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coils")
    sums = {}

    def get(name):
        if name not in sums:
            gds = write_coil(folder / f"{name}.gds", name, CASES[name], PORTS)
            sums[name] = coil_inductances(gds, name)
        return sums[name]

    return get


@pytest.mark.parametrize("name", list(CASES))
@pytest.mark.parametrize("quantity", ["l_a", "l_b", "k", "l_diff"])
def test_case_against_model(gds_sums, name, quantity):
    geometry = CASES[name]
    summed = gds_sums(name)
    values = model.inductances(geometry)
    closed = model.mohan(geometry)
    figures = " ".join(f"{key} {getattr(values, key) * 1e12:.2f}/{summed[key] * 1e12:.2f} pH" if key != "k" else
                       f"k {values.k:.4f}/{summed['k']:.4f}" for key in ("l_a", "l_b", "k", "l_diff"))
    mohan = " ".join(f"{key} {value * 1e12:.1f} pH ({(value - summed['l_diff']) / summed['l_diff'] * 100:+.1f} %)"
                     for key, value in closed.items())
    print(f"{name} {geometry}: model/GDS {figures}; Mohan {mohan}")

    expected = getattr(values, quantity)
    if quantity == "k":
        assert summed["k"] == pytest.approx(expected, abs=0.02)
    else:
        assert summed[quantity] == pytest.approx(expected, rel=0.02)


def test_filament_count_settles(tmp_path):
    gds = write_coil(tmp_path / "tank.gds", "tank", TANK, PORTS)
    coarse = coil_inductances(gds, "tank")
    fine = coil_inductances(gds, "tank", across=8, through=4)
    change = fine["l_diff"] / coarse["l_diff"] - 1
    print(f"tank L_diff 4 x 2: {coarse['l_diff'] * 1e12:.2f} pH, 8 x 4: {fine['l_diff'] * 1e12:.2f} pH, "
          f"{change * 100:+.3f} %")
    assert abs(change) < 0.003


def test_missing_and_garbled_gds_fail(tmp_path):
    absent = tmp_path / "absent.gds"
    with pytest.raises(trace.TraceError, match=re.escape(absent.name)):
        coil_inductances(absent, "tank")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(trace.TraceError, match=re.escape(garbled.name)):
        coil_inductances(garbled, "tank")
    gds = write_coil(tmp_path / "tank.gds", "tank", TANK, PORTS)
    with pytest.raises(trace.TraceError, match="no cell couple"):
        coil_inductances(gds, "couple")


def test_missing_trace_fails(tmp_path, monkeypatch):
    gds = write_coil(tmp_path / "tank.gds", "tank", TANK, PORTS)
    monkeypatch.delattr(trace, "read_winding")
    with pytest.raises(NeumannError, match="no read_winding"):
        coil_inductances(gds, "tank")


# COUPLING
def test_coupling_falls_with_spacing():
    touching = edge_to_edge(TANK, COUPLE)
    results = [coil_coupling(TANK, COUPLE, touching + gap) for gap in (0.0, 50.0, 200.0)]
    sizes = [abs(result["m_diff"]) for result in results]
    print("tank-couple |M_diff|:", [f"{size * 1e12:.3f} pH" for size in sizes])
    assert sizes[0] > sizes[1] > sizes[2] > 0
    for result in results:
        # The bars that close the loops across the ports add little next to the coils.
        assert result["m_diff"] == pytest.approx(result["halves"].sum(), rel=0.1, abs=0)
        assert abs(result["k_diff"]) < 0.05


def test_coupling_is_symmetric_in_the_coil_order():
    spacing = edge_to_edge(TANK_WIDE, COUPLE_NARROW) + 20.0
    forward = coil_coupling(TANK_WIDE, COUPLE_NARROW, spacing)
    backward = coil_coupling(COUPLE_NARROW, TANK_WIDE, spacing)
    assert abs(forward["halves"][0, 1] - forward["halves"][1, 0]) > 0.1 * abs(forward["halves"][0, 1])
    assert np.allclose(forward["halves"], backward["halves"].T, rtol=1e-12, atol=0)
    assert forward["m_diff"] == pytest.approx(backward["m_diff"], rel=1e-12, abs=0)
    assert forward["k_diff"] == pytest.approx(backward["k_diff"], rel=1e-12, abs=0)
    assert forward["l_diff"] == pytest.approx(backward["l_diff"][::-1], rel=1e-12, abs=0)
    assert forward["l_diff"][0] > forward["l_diff"][1]


def test_mirrored_layout_couples_alike():
    # coil_coupling puts the coupling coil on the left; here it sits on the right of the tank coil.
    spacing = edge_to_edge(TANK_WIDE, COUPLE_NARROW) + 20.0
    placed = coil_coupling(TANK_WIDE, COUPLE_NARROW, spacing)
    tank = drawn_halves(TANK_WIDE)
    couple = {name: [Bar((b.start[0] + spacing, *b.start[1:]), (b.end[0] + spacing, *b.end[1:]), b.width, b.thickness,
                         b.layer) for b in bars] for name, bars in drawn_halves(COUPLE_NARROW).items()}
    mirrored = np.array([[mutual_inductance(tank[one], couple[other]) for other in "AB"] for one in "AB"])

    # The mirror image swaps the halves of both coils; only the crossing layers tell them apart.
    assert mirrored.sum() == pytest.approx(placed["halves"].sum(), rel=1e-3, abs=0)
    assert np.allclose(mirrored[::-1, ::-1], placed["halves"], rtol=1e-3, atol=0)


@pytest.mark.parametrize("first, second", [(TANK, TANK), (TANK, COUPLE), (COUPLE, TANK)])
def test_overlapping_cells_fail(first, second):
    touching = edge_to_edge(first, second)
    assert coil_coupling(first, second, touching)["m_diff"] < 0
    with pytest.raises(NeumannError, match="overlap"):
        coil_coupling(first, second, touching - 0.01)


@pytest.mark.parametrize("spacing", [float("nan"), float("inf"), "far", None, -400.0])
def test_garbled_spacing_fails(spacing):
    with pytest.raises(NeumannError, match="spacing|overlap"):
        coil_coupling(TANK, COUPLE, spacing)


def test_coupling_needs_two_geometries():
    with pytest.raises(NeumannError, match="CoilGeometry"):
        coil_coupling(TANK, {"w": 8.0, "s": 2.1, "d": 123.8}, 500.0)


def test_far_coupling_against_two_dipoles():
    """Far apart, two coplanar loops couple as magnetic dipoles: M = -mu0 (N A)_1 (N A)_2 / (4 pi r^3)."""
    from micqo.coil.geometry import TAN

    def area_turns(g):
        first = g.d / 2 + g.w / 2
        return sum(8 * apothem * apothem * TAN for apothem in (first, first + g.pitch)) * 1e-12

    spacing = 2000.0
    result = coil_coupling(TANK, COUPLE, spacing)
    dipoles = -1e-7 * area_turns(TANK) * area_turns(COUPLE) / (spacing * 1e-6) ** 3
    print(f"tank to couple at {spacing} um: {result['m_diff'] * 1e15:.3f} fH, dipoles {dipoles * 1e15:.3f} fH")
    assert result["m_diff"] == pytest.approx(dipoles, rel=0.05, abs=0)


def test_coupling_command_prints_both_pairs(project, capsys):
    from micqo.cli import main

    assert main(["coupling", "--gaps", "0,50"]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| tank")]
    assert len(rows) == 4
    near, far = (abs(float(row.split("|")[4])) for row in rows[:2])
    assert near > far > 0


def test_coupling_command_refuses_garbled_gaps(project):
    from micqo.cli import main

    with pytest.raises(SystemExit):
        main(["coupling", "--gaps", "0,wide"])
