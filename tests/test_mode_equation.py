import json
import math
import shutil
import subprocess

import pytest

from conftest import DESIGN, ROOT
from micqo.bench import emitter
from micqo.equations import mode
from micqo.equations.devices import Kit, TableError
from micqo.equations.oscillator import EquationError
from micqo.size import Evaluator, Specification, point_of

SPEC = ROOT / "specs" / "qvco_c_band.toml"
TABLES = ROOT / "models" / "kit_tables.json"
AGREEMENT = 0.10  # relative, AC run against the equation


# HAND CASES
FREQUENCY = 1e9  # Hz
C_E = 1 / (2 * math.pi * FREQUENCY * 100)  # -j100 Ohm at FREQUENCY


def test_emitter_impedances_by_hand():
    # 100 || -j100 = -j10000 / (100 - j100) = 50 - j50
    z_in, z_anti = mode.emitter_impedances(10 - 20j, 5 + 60j, 100.0, C_E, FREQUENCY)
    assert z_in == pytest.approx(60 - 70j)
    assert z_anti == pytest.approx(55 + 10j)
    swapped = mode.emitter_impedances(5 + 60j, 10 - 20j, 100.0, C_E, FREQUENCY)
    assert swapped == pytest.approx((55 + 10j, 60 - 70j))

    # twice the frequency halves the reactance: 100 || -j50 = 20 - j40
    assert mode.emitter_impedances(0j, 0j, 100.0, C_E, 2 * FREQUENCY)[0] == pytest.approx(20 - 40j)


@pytest.mark.parametrize("r_e, c_e, frequency", [(0.0, C_E, FREQUENCY), (-100.0, C_E, FREQUENCY),
                                                 (100.0, 0.0, FREQUENCY), (100.0, -C_E, FREQUENCY),
                                                 (100.0, C_E, 0.0), (100.0, C_E, -FREQUENCY)])
def test_emitter_impedances_bad_input(r_e, c_e, frequency):
    with pytest.raises(EquationError, match="positive R_E, C_E and frequency"):
        mode.emitter_impedances(0j, 0j, r_e, c_e, frequency)


def test_emitter_load_by_hand():
    # 25 mV / 1 mA + 5 Ohm
    assert mode.emitter_load(0.025, 1e-3, 5.0) == pytest.approx(30 + 0j)
    assert mode.emitter_load(0.025, 1e-3, 0.0) == pytest.approx(25 + 0j)
    for vt, current, resistance in ((0.025, 0.0, 5.0), (0.025, -1e-3, 5.0), (0.0, 1e-3, 5.0), (0.025, 1e-3, -1.0)):
        with pytest.raises(EquationError):
            mode.emitter_load(vt, current, resistance)


def test_transfer_and_mode_angle_by_hand():
    # load 50: 150 || 50 = 37.5 and j50 || 50 = 25 + j25, so the transfer is (12.5 - j25) / 2
    assert mode.transfer(150 + 0j, 50j, 50 + 0j) == pytest.approx(6.25 - 12.5j)
    assert mode.mode_angle(150 + 0j, 50j, 50 + 0j) == pytest.approx(math.degrees(math.atan2(-12.5, 6.25)))
    assert mode.mode_angle(150 + 0j, 50j, 50 + 0j) == pytest.approx(-63.4349, abs=1e-4)

    # the other order turns the transfer over
    assert mode.transfer(50j, 150 + 0j, 50 + 0j) == pytest.approx(-6.25 + 12.5j)
    assert mode.mode_angle(50j, 150 + 0j, 50 + 0j) == pytest.approx(180 - 63.4349, abs=1e-4)

    # 50 || 50 = 25 against 25 + j25: a transfer of -j12.5
    assert mode.mode_angle(50 + 0j, 50j, 50 + 0j) == pytest.approx(-90.0)


def test_uncoupled_emitters_fail():
    with pytest.raises(EquationError, match="not coupled"):
        mode.mode_angle(40 - 30j, 40 - 30j, 25 + 0j)


# AC RUN AGAINST THE EQUATION
def _equation_at(evaluator, point, op, corner, frequency):
    r_e = point.r_e * evaluator.scale_r(corner, "rppd")
    c_e = point.c_e * evaluator.scale_c(corner)
    ends_in, ends_anti = evaluator.coupling_paths(point, op, corner, frequency)
    return mode.emitter_impedances(ends_in, ends_anti, r_e, c_e, frequency)


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    spec = Specification(SPEC)
    evaluator = Evaluator(spec, Kit(spec.tables_path))
    point = point_of(json.loads(DESIGN.read_text()))
    op, simulated = emitter.design_study(evaluator, point, "typ", 0.0, tmp_path_factory.mktemp("emitter"))
    z_in, z_anti, load = evaluator.emitter_paths(point, op, "typ")
    in_phase, second = emitter.frequencies(evaluator, op)

    print(f"\ntail {op.v_tail:.4f} V, gate {op.mirror['reference_gate']:.4f} V, {simulated.outputs} outputs drawing "
          f"{simulated.tail_current * 1e3:.4f} mA (sizer {op.tail * 1e3:.4f} mA), AC run {simulated.seconds:.2f} s")
    for frequency in (in_phase, second):
        equation = _equation_at(evaluator, point, op, "typ", frequency)
        print(f"{frequency / 1e9:.4f} GHz: in-phase AC {simulated.in_phase[frequency]:.2f}, "
              f"equation {equation[0]:.2f}; anti-phase AC {simulated.anti_phase[frequency]:.2f}, equation {equation[1]:.2f} Ohm")
    return {"in": (z_in, simulated.in_phase[in_phase]), "anti": (z_anti, simulated.anti_phase[second]),
            "load": load}


@pytest.mark.parametrize("sense", ["in", "anti"])
def test_emitter_paths_against_ac(compared, sense):
    equation, simulated = compared[sense]
    difference = abs(equation) / abs(simulated) - 1
    print(f"{sense}-phase |Z|: equation {abs(equation):.2f} Ohm, AC {abs(simulated):.2f} Ohm, {difference:+.1%}")
    assert abs(difference) < AGREEMENT


def test_in_phase_phasor_against_ac(compared):
    equation, simulated = compared["in"]
    anti_equation, anti_simulated = compared["anti"]
    angles = (mode.mode_angle(equation, anti_equation, compared["load"]),
              mode.mode_angle(simulated, anti_simulated, compared["load"]))
    apart = abs(equation - simulated) / abs(simulated)
    print(f"in-phase: equation {equation:.2f}, AC {simulated:.2f} Ohm, {apart:.1%} apart; mode angle {angles[0]:.1f} deg, {angles[1]:.1f} deg from the AC run")
    assert abs(equation - simulated) < AGREEMENT * abs(simulated)


@pytest.mark.parametrize("log, message", [
    ("tail_current = 0.0026\ntail_voltage = 0.25\n", "printed no"),
    ("tail_current = 0.0026\ntail_voltage = nan\n", "is nan"),
    ("tail_current = 0.0026\ntail_voltage = 0.25,0\n", "unreadable"),
    ("Error: no such vector v(xcore_i_ce)\n", "reported"),
], ids=["missing", "nan", "complex", "error"])
def test_bad_ngspice_output_fails(tmp_path, monkeypatch, log, message):
    def fake(command, **options):
        return subprocess.CompletedProcess(command, 0, log, "")

    monkeypatch.setattr(subprocess, "run", fake)
    with pytest.raises(emitter.EmitterError, match=message):
        emitter.simulate("typ", 0.25, 0.43, 20e-15, (8.36e9, 8.08e9), tmp_path)


def test_unknown_corner_and_cell_fail(tmp_path):
    with pytest.raises(emitter.EmitterError, match="no locked corner nokit"):
        emitter.simulate("nokit", 0.25, 0.43, 20e-15, (8.36e9,), tmp_path)
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\nr1 A B 1k\n.ends\n")
    with pytest.raises(emitter.EmitterError, match="no subcircuit vco_core"):
        emitter.subcircuit(netlist, "vco_core")


# MIRROR TABLE
def _tables_with(tmp_path, key, value):
    data = json.loads(TABLES.read_text())
    for scale in data["mirror"]["noise"].values():
        for entry in scale["none"].values():
            if value is None:
                entry.pop(key)
            else:
                entry[key] = value(entry[key])
    path = tmp_path / "kit_tables.json"
    path.write_text(json.dumps(data))
    return Kit(path)


@pytest.mark.parametrize("key", ["g_out_s", "c_out_f"])
@pytest.mark.parametrize("garble, message", [
    (None, "has no"),
    (lambda grid: "garbled", "is not a grid of numbers"),
    (lambda grid: [[0.1, "x"] for _ in grid], "is not a grid of numbers"),
    (lambda grid: grid[1:], "not 5 x 7"),
    (lambda grid: [row[:-1] for row in grid], "not 5 x 7"),
    (lambda grid: [grid[0][:3] + [math.nan] + grid[0][4:]] + grid[1:], "not finite"),
    (lambda grid: grid[:-1] + [[math.inf] * len(grid[-1])], "not finite"),
], ids=["missing", "string", "strings", "short", "narrow", "nan", "inf"])
def test_garbled_drain_admittance_fails(tmp_path, key, garble, message):
    kit = _tables_with(tmp_path, key, garble)
    with pytest.raises(TableError) as error:
        kit.mirror("typ", "w2l1", "none", 3e-3, 0.25)
    text = str(error.value)
    print(text)
    assert key in text and message in text and "mirror noise table" in text and str(kit.path) in text
    assert error.value.__cause__ is None


def test_copied_tables_read_as_the_kit(tmp_path):
    path = tmp_path / "kit_tables.json"
    shutil.copy(TABLES, path)
    assert Kit(path).mirror("typ", "w2l1", "none", 3e-3, 0.25) == Kit(TABLES).mirror("typ", "w2l1", "none", 3e-3, 0.25)
