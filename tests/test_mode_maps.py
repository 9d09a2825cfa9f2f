import json
import math
from pathlib import Path

import numpy as np
import pytest

from micqo.bench import mode
from micqo.equations import mode as equation
from micqo.equations.devices import Kit
from micqo.equations.limits import worst_by_name
from micqo.size import Evaluator, SizingError, Specification, point_of

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "tests" / "cases" / "mode" / "spec_pass7.toml"  # the allowances the fits were taken with
CASES = ROOT / "tests" / "cases" / "mode"
PASS5 = CASES / "pass5.json"  # the design the maps and fits varied, written by micqo size before this pass
COIL_LEVER = ("base", "d230", "d215", "d200", "d180", "d160", "d120")  # the coupling coil at w 12 um
LOCK_ACCURACY = 0.16  # the lock equation against the detuning fits, doc/sizing.md


@pytest.fixture(scope="module")
def evaluator():
    spec = Specification(SPEC)
    return Evaluator(spec, Kit(spec.tables_path))


@pytest.fixture(scope="module")
def pass5():
    return json.loads(PASS5.read_text())


@pytest.fixture(scope="module")
def maps():
    return json.loads((CASES / "start_maps.json").read_text())


def _angle(evaluator, data, changes, corner, vctrl):
    point = point_of(mode.variant(data, mode.parse_changes(changes)))
    op = evaluator.operate(point, corner, vctrl)
    return equation.mode_angle(*evaluator.emitter_paths(point, op, corner))


def _cases(maps):
    """(variant, corner, vctrl) -> (changes, escape rate per ns, modes), the slower start of the two."""
    cases = {}
    for key, entry in maps.items():
        variant, label = key.split(" ", 1)
        corner = label.split("_")[0]
        vctrl = float(label.split("_")[2])
        rate = 0.0 if entry["mode"] == "in phase" or math.isnan(entry["leave_ns"]) else 1 / entry["leave_ns"]
        changes, rates, modes = cases.get((variant, corner, vctrl), (entry["changes"], [], []))
        cases[(variant, corner, vctrl)] = (changes, rates + [rate], modes + [entry["mode"]])
    return {key: (changes, min(rates), modes) for key, (changes, rates, modes) in cases.items()}


# BOUNDARY
@pytest.mark.parametrize("corner", ["typ", "fast", "slow"])
def test_boundary_is_the_maps_own(evaluator, pass5, maps, corner):
    """The escape rate along the coupling coil falls on a line in the angle; the boundary is where it ends."""
    cases = _cases(maps)
    angles, rates = [], []
    for (variant, where, vctrl), (changes, rate, _) in sorted(cases.items()):
        if where == corner and variant in COIL_LEVER:
            angles.append(_angle(evaluator, pass5, changes, corner, vctrl))
            rates.append(rate)
    angles, rates = np.array(angles), np.array(rates)
    left = rates > 0
    slope, intercept = np.polyfit(angles[left], rates[left], 1)
    fitted = -intercept / slope
    boundary = evaluator.mode_boundary(corner)
    print(f"{corner}: rate {slope:.4f} per ns and degree, boundary {fitted:.1f} deg, specification {boundary:.1f}")
    assert slope > 0
    assert fitted - 0.5 <= boundary <= fitted + 1.0


def test_every_held_map_is_rejected(evaluator, pass5, maps):
    margin = evaluator.margins["in_phase_mode_deg"]
    for (variant, corner, vctrl), (changes, rate, modes) in _cases(maps).items():
        if "in phase" in modes:
            above = _angle(evaluator, pass5, changes, corner, vctrl) - evaluator.mode_boundary(corner)
            assert above < margin, (variant, corner, vctrl, above)


def test_every_accepted_map_leaves_within_eight_nanoseconds(evaluator, pass5, maps):
    margin = evaluator.margins["in_phase_mode_deg"]
    accepted = 0
    for (variant, corner, vctrl), (changes, rate, modes) in _cases(maps).items():
        above = _angle(evaluator, pass5, changes, corner, vctrl) - evaluator.mode_boundary(corner)
        if above >= margin:
            accepted += 1
            assert set(modes) == {"quadrature"} and rate >= 1 / 8, (variant, corner, vctrl, above, rate)
    assert accepted >= 10


def test_constraint_either_side_of_the_boundary(evaluator, pass5):
    """The 200 um coupling coil held in phase at slow in no run but sits under the margin there; the 160 um
    one sits over it at every corner and VCTRL end."""
    from micqo.search import judge

    results = {}
    for changes in ("couple_d=200", "couple_d=160"):
        point = point_of(mode.variant(pass5, mode.parse_changes(changes)))
        _, failure, constraints, _ = judge(point, evaluator)
        assert failure is None
        results[changes] = worst_by_name(constraints)["in_phase_mode"]
    assert not results["couple_d=200"].met and results["couple_d=200"].corner == "slow"
    assert results["couple_d=160"].met


def test_missing_boundary_fails(evaluator):
    saved = evaluator.allowances["mode_boundary_deg"]
    try:
        evaluator.allowances["mode_boundary_deg"] = {"typ": -78.0}
        with pytest.raises(SizingError, match="boundary at slow"):
            evaluator.mode_boundary("slow")
        del evaluator.allowances["mode_boundary_deg"]
        with pytest.raises(SizingError, match="mode_boundary_deg"):
            evaluator.mode_boundary("typ")
    finally:
        evaluator.allowances["mode_boundary_deg"] = saved


# LOCK RANGE
def test_lock_range_against_the_detuning_fits(evaluator):
    fits = json.loads((CASES / "lock_fits.json").read_text())
    designs = {name: json.loads((CASES / name).read_text()) for name in {fit["design"] for fit in fits.values()}}
    worst = 0.0
    for name, fit in fits.items():
        if name == "p5-base":
            continue  # its in-phase state is stable too, which pulls its lock range under the line
        point = point_of(mode.variant(designs[fit["design"]], mode.parse_changes(fit["changes"])))
        op = evaluator.operate(point, "typ", mode.LOCK_VCTRL)
        predicted = evaluator.lock_range(point, op, "typ")
        difference = predicted / fit["lock_range_hz"] - 1
        print(f"{name}: fit {fit['lock_range_hz'] / 1e6:.1f} MHz, equation {predicted / 1e6:.1f} MHz, {difference:+.1%}")
        worst = max(worst, abs(difference))
    assert len(designs) == 2 and len(fits) >= 17
    assert worst <= LOCK_ACCURACY


# TRACK
def _waves(phase_deg, cycles=60, frequency=4.17e9, points=40):
    time = np.arange(cycles * points) / (frequency * points)
    vi = np.sin(2 * np.pi * frequency * time)
    vq = np.sin(2 * np.pi * frequency * time - np.radians(phase_deg(time)))
    return time, vi, vq


def test_outcome_of_a_pair_leaving_the_in_phase_state():
    found = mode.outcome(*_waves(lambda t: 90 * np.clip(t / 5e-9, 0, 1)))
    assert found.mode == "quadrature" and found.final_deg == pytest.approx(90, abs=0.5)
    assert found.leave_ns == pytest.approx(20 / 90 * 5, abs=0.3)


def test_outcome_of_a_pair_held_in_phase_and_of_one_at_180():
    assert mode.outcome(*_waves(lambda t: 2 + 0 * t)).mode == "in phase"
    held = mode.outcome(*_waves(lambda t: 178 + 0 * t))
    assert held.mode == "in phase" and math.isnan(held.leave_ns)


def test_outcome_of_a_drifting_pair_is_no_lock():
    assert mode.outcome(*_waves(lambda t: 40 + 600 * t / 14e-9)).mode == "none"


def test_outcome_of_a_dead_tank():
    time = np.arange(400) / (4.17e9 * 40)
    assert mode.outcome(time, np.zeros(400), np.zeros(400)).mode == "none"


def test_unknown_lever_and_garbled_change_fail(pass5):
    with pytest.raises(mode.ModeError, match="not a lever"):
        mode.parse_changes("couple_d")
    with pytest.raises(mode.ModeError, match="not a lever"):
        mode.parse_changes("tank_d=200")
    with pytest.raises(mode.ModeError, match="no in_phase_mode"):
        mode.least_margin({"qvco": {"constraints": {}}})


def test_least_margin_picks_the_smaller_in_both_orders():
    first = {"typ": {"value": 20.0, "vctrl": 1.2}, "slow": {"value": 15.5, "vctrl": 0.0}}
    second = dict(reversed(list(first.items())))
    for entries in (first, second):
        assert mode.least_margin({"qvco": {"constraints": {"in_phase_mode": entries}}}) == ("slow", 0.0)


def test_hbt_levers_take_whole_counts_that_split(pass5):
    split = mode.variant(pass5, mode.parse_changes("hbt_instances=6"))
    assert split["qvco"]["parameters"]["hbt_instances"] == 6
    assert isinstance(split["qvco"]["parameters"]["hbt_instances"], int)
    assert pass5["qvco"]["parameters"]["hbt_instances"] == 1
    with pytest.raises(mode.ModeError, match="6 stripes do not split evenly into 4"):
        mode.variant(pass5, mode.parse_changes("hbt_instances=4"))
    with pytest.raises(mode.ModeError, match="whole count"):
        mode.variant(pass5, mode.parse_changes("hbt_instances=2.5"))
    with pytest.raises(mode.ModeError, match="whole count"):
        mode.variant(pass5, mode.parse_changes("hbt_nx=0"))
