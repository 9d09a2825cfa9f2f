import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest
from scipy.integrate import dblquad

from micqo.coil import model
from micqo.coil.geometry import CoilGeometry, GeometryError
from micqo.coil.model import Segment
from micqo.coil.spice import LibraryError, substrate_network, write_library

TANK = CoilGeometry(10, 2.1, 150)
COUPLE = CoilGeometry(6, 2.1, 60)
NGSPICE = shutil.which("ngspice")


def grover_parallel(length, distance):
    """Two equal parallel filaments side by side, lengths in um, result in H."""
    l, d = length * 1e-4, distance * 1e-4
    return 2 * l * (math.log(l / d + math.sqrt(1 + l * l / (d * d))) - math.sqrt(1 + d * d / (l * l)) + d / l) * 1e-9


# CLOSED FORMS
def test_square_loop_against_grover():
    side, width, thickness = 200.0, 10.0, 3.0
    corners = [(0.0, 0.0), (side, 0.0), (side, side), (0.0, side), (0.0, 0.0)]
    loop = [Segment(corners[i], corners[i + 1], "TopMetal2", width) for i in range(4)]
    summed = model.loop_inductance(loop)

    # Grover's square of rectangular wire, side a in cm: L = 8 a [ln(a/(w+t)) + 0.2235 (w+t)/a + 0.726] nH
    a, section = side * 1e-4, (width + thickness) * 1e-4
    textbook = 8 * a * (math.log(a / section) + 0.2235 * section / a + 0.726) * 1e-9
    print(f"square loop: summed {summed * 1e12:.2f} pH, Grover {textbook * 1e12:.2f} pH")
    assert summed == pytest.approx(textbook, rel=0.01)


def test_parallel_bars_against_grover():
    length, distance, width = 200.0, 50.0, 10.0
    first = Segment((0.0, 0.0), (length, 0.0), "TopMetal2", width)
    second = Segment((0.0, distance), (length, distance), "TopMetal2", width)
    assert model.mutual_inductance(first, second) == pytest.approx(grover_parallel(length, distance), rel=0.01)

    reverse = Segment((length, distance), (0.0, distance), "TopMetal2", width)
    assert model.mutual_inductance(first, reverse) == pytest.approx(-grover_parallel(length, distance), rel=0.01)

    # Grover's offset filaments: 2 M = M(l + m + gap) + M(gap) - M(l + gap) - M(m + gap)
    short, gap = 120.0, 30.0
    offset = Segment((length + gap, distance), (length + gap + short, distance), "TopMetal2", width)
    expected = (grover_parallel(length + short + gap, distance) + grover_parallel(gap, distance)
                - grover_parallel(length + gap, distance) - grover_parallel(short + gap, distance)) / 2
    assert model.mutual_inductance(first, offset) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("end", [(60.0, 60.0), (-40.0, 80.0), (0.0, 70.0)])
def test_inclined_filaments_against_neumann_integral(end):
    first = Segment((0.0, 0.0), (100.0, 0.0), "TopMetal2", 2.0)
    second = Segment((20.0, 15.0), (20.0 + end[0], 15.0 + end[1]), "TopMetal2", 2.0)
    u, v = first.direction, second.direction
    cosine = u[0] * v[0] + u[1] * v[1]

    def kernel(t, s):
        return 1 / math.hypot(s - second.start[0] - t * v[0], -second.start[1] - t * v[1])

    integral = dblquad(kernel, 0, first.length, 0, second.length, epsrel=1e-10)[0]
    assert model.mutual_inductance(first, second) == pytest.approx(cosine * integral * 1e-13, rel=1e-6, abs=1e-20)


# WINDING
def test_halves_equal_and_coupled():
    for geometry in (TANK, COUPLE):
        values = model.inductances(geometry)
        print(f"{geometry}: L_A {values.l_a * 1e12:.1f} pH, L_B {values.l_b * 1e12:.1f} pH, "
              f"M {values.m * 1e12:.1f} pH, k {values.k:.3f}, L_diff {values.l_diff * 1e9:.4f} nH")
        # The halves are mirror images; only the crossing layer's thickness tells them apart.
        assert values.l_a == pytest.approx(values.l_b, rel=0.005)
        assert 0 < values.k < 1
        assert values.l_diff == pytest.approx(values.l_a + values.l_b + 2 * values.m)


def test_tank_magnitude():
    values = model.inductances(TANK)
    point = model.differential(TANK, 4.17e9)
    mohan = model.mohan(TANK)
    print(f"tank L_diff {values.l_diff * 1e9:.4f} nH, at 4.17 GHz L {point['l'] * 1e9:.4f} nH R {point['r']:.3f} Ohm "
          f"Q {point['q']:.2f}; Mohan current sheet {mohan['current_sheet'] * 1e9:.4f} nH, "
          f"Wheeler {mohan['wheeler'] * 1e9:.4f} nH")
    assert 1.0e-9 < values.l_diff < 2.5e-9
    assert point["q"] > 0


def test_ladder_matches_solved_resistance_at_both_frequencies():
    values = model.elements(TANK)
    for temp in (model.TNOM, model.HOT):
        delta = temp - model.TNOM
        solved = {frequency: model.half_resistances(TANK, frequency, temp) for frequency in model.FREQUENCIES}
        for name, half in (("A", values.a), ("B", values.b)):
            scale = 1 + half.tc_x * delta
            for frequency in model.FREQUENCIES:
                ladder = 1 / (1 / (half.r_x * scale) + 1 / (2j * math.pi * frequency * half.l_x * scale))
                total = half.r_dc * (1 + half.tc_dc * delta) + ladder.real
                # The ladder's coefficient is fitted at 4.17 GHz; at 8.34 GHz and hot it is held within 1 %.
                exact = temp == model.TNOM or frequency == model.FREQUENCIES[0]
                assert total == pytest.approx(solved[frequency][name], rel=1e-9 if exact else 0.01)


def test_series_path_keeps_greenhouse_inductance_at_the_tank():
    values = model.elements(TANK)
    omega = 2 * math.pi * model.FREQUENCIES[0]
    reactance = 2 * omega * values.m
    for half in (values.a, values.b):
        ladder = 1 / (1 / half.r_x + 1 / (1j * omega * half.l_x))
        reactance += omega * half.inductance + ladder.imag
    assert reactance / omega == pytest.approx(model.inductances(TANK).l_diff, rel=1e-9)
    assert values.m == pytest.approx(values.k * math.sqrt(values.a.inductance * values.b.inductance))


def test_self_resonance_above_the_tank():
    resonance = model.self_resonance(TANK)
    assert resonance is not None and resonance > 2 * model.FREQUENCIES[1]
    assert model.differential_impedance(TANK, resonance * 0.99).imag > 0
    assert model.differential_impedance(TANK, resonance * 1.01).imag < 0


def test_substrate_network_ports():
    network = substrate_network(TANK)
    assert set(network) == {"c_la", "c_lc", "c_lb", "r_sub", "c_si"}
    assert all(value > 0 for value in network.values())
    matrix = model.terminal_capacitance(TANK)
    assert network["c_la"] + network["c_lc"] + network["c_lb"] == pytest.approx(matrix.sum())


# SPICE
def _run_ngspice(deck, folder):
    path = folder / "deck.spice"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.run([NGSPICE, "-b", str(path)], cwd=folder, capture_output=True, text=True, env=environment)


def test_library_against_python_model(tmp_path):
    library = write_library(tmp_path / "inductor3.spice", [(TANK, 4.17e9), (COUPLE, 8.34e9)])
    text = library.read_text()
    assert text.startswith("* inductor3 coil library, generated by micqo from micqo/coil/model.py")
    assert text.count(".subckt inductor3 ") == 1

    # Geometry as the kit's LVS deck reports it, in metres and a few nm off the drawing grid.
    deck = "\n".join([
        "* inductor3 against the python model",
        f".include {library}",
        "Xtank la 0 lb 0 inductor3 w=9.998u s=2.1u d=150.002u nr_r=2",
        "Itank lb la dc 0 ac 1",
        "Xcouple ca 0 cb 0 inductor3 w=6.003u s=2.1u d=59.998u nr_r=2",
        "Icouple cb ca dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 4.17e9 4.17e9",
        "let ztank = v(la)-v(lb)",
        "let zcouple = v(ca)-v(cb)",
        "print real(ztank) imag(ztank) real(zcouple) imag(zcouple)",
        ".endc",
        ".end",
        "",
    ])
    result = _run_ngspice(deck, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"^(\w+\(\w+\))\s*=\s*(\S+)", result.stdout, re.MULTILINE))

    omega = 2 * math.pi * 4.17e9
    for name, geometry in (("tank", TANK), ("couple", COUPLE)):
        expected = model.differential(geometry, 4.17e9)
        resistance = float(printed[f"real(z{name})"])
        inductance = float(printed[f"imag(z{name})"]) / omega
        print(f"{name}: ngspice L {inductance * 1e9:.4f} nH R {resistance:.4f} Ohm, "
              f"model L {expected['l'] * 1e9:.4f} nH R {expected['r']:.4f} Ohm")
        assert inductance == pytest.approx(expected["l"], rel=0.01)
        assert resistance == pytest.approx(expected["r"], rel=0.01)


def _one_point(library, instance, title):
    return "\n".join([
        f"* {title}",
        f".include {library}",
        f"XL la 0 lb 0 inductor3 {instance}",
        "I1 lb la dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 4.17e9 4.17e9",
        "print v(la)",
        ".endc",
        ".end",
        "",
    ])


def test_unknown_geometry_stops_ngspice(tmp_path):
    library = write_library(tmp_path / "inductor3.spice", [TANK, COUPLE])
    deck = _one_point(library, "w=8u s=2.1u d=150u nr_r=2", "inductor3 outside the library")
    result = _run_ngspice(deck, tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert "unknown parameter (-nan)" in output


# BAD INPUT
def test_library_refuses_entries_within_window(tmp_path):
    with pytest.raises(LibraryError, match="within"):
        write_library(tmp_path / "lib.spice", [TANK, CoilGeometry(10.05, 2.1, 150)])
    assert not (tmp_path / "lib.spice").exists()


@pytest.mark.parametrize("entries", [[], ["w=10u s=2.1u d=150u"], [(TANK, "4.17 GHz")], [(TANK, -1.0)], TANK, None])
def test_library_refuses_garbled_entries(tmp_path, entries):
    with pytest.raises(LibraryError):
        write_library(tmp_path / "lib.spice", entries)


@pytest.mark.parametrize("values", [(10, 2.1, -150), (10, 2.1, float("nan")), (10, 2.1, 150.001), (10, 2.1, 150, 3)])
def test_garbled_geometry_raises(values):
    with pytest.raises(GeometryError):
        CoilGeometry(*values)


def test_impedance_needs_the_substrate_branch():
    assert model.impedance(TANK, 4.17e9).shape == (3, 3)
    assert model.admittance(TANK, np.array([4.17e9, 8.34e9]), csub=False).shape == (2, 3, 3)
    with pytest.raises(model.ModelError):
        model.impedance(TANK, 4.17e9, csub=False)



@pytest.mark.parametrize("opening, runs", [("151.35u", True), ("151.65u", False), ("148.65u", True), ("148.35u", False)])
def test_library_window_is_one_percent(tmp_path, opening, runs):
    library = write_library(tmp_path / "inductor3.spice", [TANK])
    deck = _one_point(library, f"w=10u s=2.1u d={opening} nr_r=2", "inductor3 at the edge of the library window")
    result = _run_ngspice(deck, tmp_path)
    assert (result.returncode == 0) == runs


# SHEET RESISTANCE SPREAD
def test_sheet_spread_moves_resistance_and_q():
    from micqo.coil.model import METALS, SHEETS, ModelError, elements

    for name, metal in METALS.items():
        assert SHEETS["target"][name] == metal.sheet
    geometry = TANK
    low, target, high = (model.differential(geometry, 4.17e9, 125.0, True, sheet) for sheet in ("min", "target", "max"))
    assert float(low["q"]) > float(target["q"]) > float(high["q"])
    assert float(high["l"]) == pytest.approx(float(target["l"]), rel=2e-3)
    # the metal part of the DC resistance scales with the sheet, the vias stay
    dc = {sheet: elements(geometry, sheet).a.r_dc for sheet in ("target", "max")}
    assert 1.17 < dc["max"] / dc["target"] < 1.32
    with pytest.raises(ModelError, match="unknown sheet"):
        model.differential(geometry, 4.17e9, 27.0, True, "highest")
