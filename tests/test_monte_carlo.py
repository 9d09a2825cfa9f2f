import json
import math
from dataclasses import replace

import numpy as np
import pytest

from micqo.bench.spread import SpreadError, spread_of, spread_runs
from micqo.equations import mismatch
from micqo.equations.devices import Kit
from micqo.equations.oscillator import EquationError
from micqo.size import Evaluator, Specification, point_of

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "monte_carlo"
SPEC = ROOT / "tests" / "cases" / "mode" / "spec_pass7.toml"  # the allowances the fits were taken with
SIGMA_ACCURACY = 0.30  # the equation's stated accuracy on the sigma of the error
WORST_ACCURACY = 0.15  # and on the worst of 40
LOCK_ACCURACY = 0.12  # the lock range over VCTRL against the detuning fits


@pytest.fixture(scope="module")
def evaluator():
    spec = Specification(SPEC)
    return Evaluator(spec, Kit(spec.tables_path))


@pytest.fixture(scope="module")
def pass6(evaluator):
    point = point_of(json.loads((CASES / "pass6.json").read_text()))
    _, figures = evaluator.evaluate(point)
    ends = {vctrl: evaluator.operate(point, "typ", vctrl) for vctrl in figures["typ"]["lock_range_mhz"]}
    return point, figures["typ"], ends


def _samples(design="pass6"):
    return json.loads((CASES / f"signoff_samples_{design}.json").read_text())


# KIT MISMATCH BY HAND
def test_threshold_sigma_of_the_varactor_unit():
    # 3.9 mV um over sqrt(5 um x 0.25 um)
    assert mismatch.threshold_sigma(5e-6, 0.25e-6) == pytest.approx(3.488e-3, rel=1e-3)


def test_gate_sigma_is_mostly_the_length_draw():
    assert mismatch.gate_sigma(5e-6, 0.25e-6) == pytest.approx(math.hypot(0.0008, 0.008), rel=1e-9)


def test_cmim_sigma_of_half_the_fixed_capacitance():
    assert mismatch.cmim_sigma((12.795e-6) ** 2) == pytest.approx(0.01 / 12.795, rel=1e-9)


@pytest.mark.parametrize("call", [lambda: mismatch.threshold_sigma(0, 1e-6), lambda: mismatch.gate_sigma(5e-6, -1),
                                  lambda: mismatch.cmim_sigma(math.nan), lambda: mismatch.phase_sigma(1e6, 0),
                                  lambda: mismatch.slope_offset(1e9, 1e-3, 0)])
def test_bad_inputs_fail(call):
    with pytest.raises(EquationError):
        call()


# SLOPE TERM
def test_slope_term_by_hand():
    # 0.4 GHz/V, 3.49 mV per instance, 24 instances on one tank
    assert mismatch.slope_offset(0.4e9, 3.49e-3, 24) == pytest.approx(0.4e9 * 3.49e-3 / math.sqrt(24), rel=1e-12)


def test_doubling_the_slope_doubles_the_offset():
    once = mismatch.slope_offset(0.3e9, 3.49e-3, 24)
    assert mismatch.slope_offset(0.6e9, 3.49e-3, 24) == pytest.approx(2 * once, rel=1e-12)
    assert mismatch.slope_offset(-0.6e9, 3.49e-3, 24) == pytest.approx(2 * once, rel=1e-12)


def test_phase_sigma_by_hand():
    # one core 1 MHz, I to Q sqrt(2) MHz, e = df / (2 f_L) at 100 MHz
    assert mismatch.phase_sigma(1e6, 100e6) == pytest.approx(math.degrees(math.sqrt(2) / 200), rel=1e-12)


def test_worst_of_40():
    assert mismatch.worst_of_40(-1.0, 0.5) == pytest.approx(1.0 + 2.2 * 0.5)
    with pytest.raises(EquationError):
        mismatch.worst_of_40(1.0, -0.1)


# WORST CONTROL VOLTAGE
@pytest.mark.parametrize("values, expected", [({0.6: 4.0, 0.9: 6.5}, 0.9), ({0.6: 6.5, 0.9: 4.0}, 0.6),
                                              ({0.9: 4.0, 0.6: 6.5}, 0.6), ({0.9: 6.5, 0.6: 4.0}, 0.9)])
def test_worst_point_either_order(values, expected):
    assert mismatch.worst_point(values) == (expected, max(values.values()))


@pytest.mark.parametrize("values", [{}, {0.6: 4.0, 0.9: math.nan}, {0.6: math.inf}])
def test_worst_point_without_a_figure_fails(values):
    with pytest.raises(EquationError):
        mismatch.worst_point(values)


def test_pushing_factor():
    assert mismatch.pushing_factor(0.2, 0.2, 0.74) == 1.0
    assert mismatch.pushing_factor(-0.4, 0.2, 0.74) == pytest.approx((1 - 0.296) / (1 + 0.148))
    with pytest.raises(EquationError, match="no lock range"):
        mismatch.pushing_factor(-2.0, 0.2, 0.74)


# SPREAD STATISTICS
def test_spread_statistics():
    figures = [{"phase_deg": 91.0, "locked": 1, "sense": 1}, {"phase_deg": 93.0, "locked": 1, "sense": 1},
               {"phase_deg": 87.0, "locked": 1, "sense": 1}, {"phase_deg": -92.0, "locked": 1, "sense": -1}]
    found = spread_of(figures)
    errors = np.array([1.0, 3.0, -3.0, 2.0])
    assert found.mean_deg == pytest.approx(errors.mean())
    assert found.sigma_deg == pytest.approx(errors.std(ddof=1))
    assert found.worst_deg == 3.0 and found.over == 0
    assert spread_of(figures[:2] + [{"phase_deg": 93.01, "locked": 1, "sense": 1}]).over == 1


@pytest.mark.parametrize("bad", [{"locked": 1, "sense": 1}, {"phase_deg": "x", "locked": 1, "sense": 1},
                                 {"phase_deg": 91.0, "locked": 0, "sense": 1},
                                 {"phase_deg": 91.0, "locked": 1, "sense": 0}, None])
def test_spread_with_a_missing_or_garbled_figure_fails(bad):
    with pytest.raises(SpreadError):
        spread_of([{"phase_deg": 91.0, "locked": 1, "sense": 1}, bad])


def test_spread_runs():
    runs = spread_runs([0.6, 0.9], 3, ("hbt",))
    assert [run.seed for run in runs] == [101, 102, 103] * 2
    assert {run.devices for run in runs} == {("hbt",)}
    with pytest.raises(SpreadError):
        spread_runs([0.6], 1)
    with pytest.raises(SpreadError):
        spread_runs([0.6], 5, ("bjt",))


# EQUATION AGAINST THE LOCKED SAMPLES
@pytest.mark.parametrize("design, worst", [("pass6", {"0.6": 4.03196, "0.9": 6.59507}),
                                           ("pass7", {"0.6": 2.18669, "0.9": 2.62526})])
def test_sample_file_holds_signoff_figures(design, worst):
    samples = _samples(design)["samples"]
    for vctrl, figure in worst.items():
        assert len(samples[vctrl]) == 40
        assert max(entry["error_deg"] for entry in samples[vctrl]) == pytest.approx(figure, abs=1e-4)


@pytest.mark.parametrize("design", ["pass6", "pass7"])
@pytest.mark.parametrize("vctrl", [0.6, 0.9])
def test_equation_against_the_locked_samples(evaluator, design, vctrl):
    point = point_of(json.loads((CASES / f"{design}.json").read_text()))
    _, figures = evaluator.evaluate(point)
    data = _samples(design)
    found = spread_of(data["samples"][str(vctrl)])
    sigma = figures["typ"]["quadrature_mc_sigma_deg"][vctrl]
    assert sigma == pytest.approx(found.sigma_deg, rel=SIGMA_ACCURACY)
    # the benches' own nominal error: the schematic has no layout asymmetry
    worst = mismatch.worst_of_40(data["nominal_error_deg"][str(vctrl)], sigma)
    assert worst == pytest.approx(found.worst_deg, rel=WORST_ACCURACY)


# LOCK RANGE OVER VCTRL
def test_lock_range_over_vctrl_against_the_detuning_fits(evaluator, pass6):
    point, figures, ends = pass6
    fits = json.loads((CASES / "lock_vctrl.json").read_text())["fits"]
    assert len(fits) == 5
    for entry in fits.values():
        vctrl = entry["vctrl"]
        predicted = evaluator.lock_range(point, evaluator.operate(point, "typ", vctrl), "typ")
        assert predicted == pytest.approx(entry["lock_range_hz"], rel=LOCK_ACCURACY), vctrl


def test_lock_range_without_the_am_fm_term_misses_the_fits(evaluator, pass6):
    point, _, _ = pass6
    fits = json.loads((CASES / "lock_vctrl.json").read_text())["fits"]
    entry = next(value for value in fits.values() if value["vctrl"] == 0.9)
    coupled = evaluator.coupled_lock_range(point, evaluator.operate(point, "typ", 0.9), "typ")
    assert coupled / entry["lock_range_hz"] > 1.5


# EACH PART AGAINST THE SPREAD OF ITS OWN DEVICE CLASS
PART_ACCURACY = {"hbt": 0.30, "cap": 0.15, "mos": 0.15}


def _spreads():
    return json.loads((CASES / "spreads.json").read_text())["spreads"]


def _part(evaluator, point, figures, ends, vctrl, devices):
    lock = figures["lock_range_mhz"][vctrl] * 1e6
    parts = evaluator.monte_carlo(point, ends, vctrl, "typ", lock)
    names = {"hbt": ("hbt_hz",), "cap": ("fixed_hz",), "mos": ("threshold_hz", "gate_hz")}[devices]
    return mismatch.phase_sigma(math.sqrt(sum(parts[name] ** 2 for name in names)), lock)


# A LISTED MISS: the HBT part reads 1.37 degrees at 0.6 V against 1.00 on these 20 samples (+37 %), on the
# safe side; on signoff's seeds 1 to 20 the class read 1.09 (+26 %). The equation's HBT factor is one
# figure for the whole range, and the spread's VCTRL shape is steeper than the model's (doc/sizing.md).
@pytest.mark.parametrize("devices, vctrl", [
    pytest.param("hbt", 0.6, marks=pytest.mark.xfail(strict=True, reason="listed miss: HBT part +37 % at 0.6 V")),
    ("hbt", 0.9), ("cap", 0.6), ("cap", 0.9), ("mos", 0.6), ("mos", 0.9)])
def test_each_part_against_its_class(evaluator, pass6, devices, vctrl):
    point, figures, ends = pass6
    measured = _spreads()[f"pass6 vctrl_{vctrl:g} {devices}"]
    assert measured["samples"] == 20 and measured["first_seed"] == 101
    assert _part(evaluator, point, figures, ends, vctrl, devices) == pytest.approx(
        measured["sigma_deg"], rel=PART_ACCURACY[devices])


@pytest.mark.parametrize("vctrl", [0.6, 0.9])
def test_hbt_split_into_one_instance_per_stripe(evaluator, pass6, vctrl):
    point, figures, ends = pass6
    split = replace(point, hbt_instances=point.nx)
    measured = _spreads()[f"pass6-hbt5 vctrl_{vctrl:g} hbt"]
    assert measured["changes"] == "hbt_instances=5"
    predicted = _part(evaluator, split, figures, ends, vctrl, "hbt")
    assert predicted == pytest.approx(measured["sigma_deg"], rel=PART_ACCURACY["hbt"])
    assert predicted == pytest.approx(_part(evaluator, point, figures, ends, vctrl, "hbt") / math.sqrt(5), rel=1e-9)


def test_varactor_multiplier_scales_the_threshold_draw_only(evaluator, pass6):
    point, figures, ends = pass6
    lock = figures["lock_range_mhz"][0.9] * 1e6
    single = evaluator.monte_carlo(replace(point, varactor_multiplier=1), ends, 0.9, "typ", lock)
    double = evaluator.monte_carlo(replace(point, varactor_multiplier=2), ends, 0.9, "typ", lock)
    assert double["threshold_hz"] == pytest.approx(single["threshold_hz"] / math.sqrt(2), rel=1e-12)
    assert double["gate_hz"] == pytest.approx(single["gate_hz"], rel=1e-12)


@pytest.mark.parametrize("arguments, message", [(["--samples", "1"], "at least 2 samples"),
                                                (["--devices", "bjt"], "no device class bjt")])
def test_map_spread_with_bad_arguments_writes_nothing(capsys, arguments, message):
    from micqo.cli import main

    folder = ROOT / "build" / "map" / "badspread"
    assert main(["map", "spread", "--variant", "badspread:", *arguments]) == 2
    assert message in capsys.readouterr().err
    assert not folder.exists()
