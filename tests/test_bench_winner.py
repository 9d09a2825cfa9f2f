"""The lock-range fit of micqo winner against hand-made points, and the coupling terms of the sizer."""

import math

import pytest

from micqo.bench.run import Result, Run
from micqo.bench.winner import WinnerError, frequency_off, lock_fit, lock_points
from micqo.equations.coupling import coupled_mismatch, phase_error

F0 = 4.0e9


def points(lock_range=200e6, offset=5e6, shift=2e6, detunes=(-20, -10, 0, 10, 20)):
    """(detune_ff, locked f, signed error) from e = asin(df / f_L) / 2 with the locked pair at the tanks' mean."""
    result = []
    for detune in detunes:
        fall = shift * abs(detune)
        mismatch = -fall if detune > 0 else fall
        error = math.degrees(math.asin((offset + mismatch) / lock_range)) / 2
        result.append((detune, F0 - fall / 2, error))
    return result


# LOCK FIT
def test_fit_recovers_the_hand_values():
    fit = lock_fit(points())
    assert fit.lock_range == pytest.approx(200e6, rel=1e-6, abs=0)
    assert fit.offset == pytest.approx(5e6, rel=1e-6, abs=0)
    assert fit.tank_shift == pytest.approx(2e6, rel=1e-9, abs=0)
    assert fit.residual < 1e-9


def test_fit_in_any_order():
    forward = lock_fit(points())
    backward = lock_fit(list(reversed(points())))
    assert backward.lock_range == pytest.approx(forward.lock_range, rel=1e-12, abs=0)


def test_fit_tells_a_wider_lock():
    assert lock_fit(points(lock_range=400e6)).lock_range == pytest.approx(400e6, rel=1e-6, abs=0)


def test_fit_needs_a_centre_point():
    with pytest.raises(WinnerError, match="no detuning"):
        lock_fit(points(detunes=(-20, -10, 10, 20)))


def test_fit_needs_three_points():
    with pytest.raises(WinnerError, match="at least 3"):
        lock_fit(points(detunes=(0, 10)))


def test_fit_refuses_a_lost_lock():
    bad = points()
    bad[0] = (bad[0][0], bad[0][1], 90.0)
    with pytest.raises(WinnerError, match="did not lock"):
        lock_fit(bad)


def test_fit_refuses_the_wrong_sense():
    flipped = [(detune, frequency, -error) for detune, frequency, error in points(offset=0.0)]
    with pytest.raises(WinnerError, match="wrong sense"):
        lock_fit(flipped)


def _result(detune, figures):
    return Result(Run("iq", "typ", (("vctrl", 0.6), ("detune_ff", detune))), figures)


def test_points_refuse_mixed_senses():
    results = [_result(0, {"locked": 1, "sense": 1, "f_ghz": 4.0, "phase_deg": 91.0}),
               _result(10, {"locked": 1, "sense": -1, "f_ghz": 3.99, "phase_deg": -89.0})]
    with pytest.raises(WinnerError, match="both senses"):
        lock_points(results)


def test_points_refuse_an_unlocked_run():
    with pytest.raises(WinnerError, match="did not lock"):
        lock_points([_result(0, {"locked": 0, "sense": 0, "f_ghz": 0.0, "phase_deg": 0.0})])


def test_frequency_off_takes_the_larger_end():
    rows = [("f at VCTRL 0 V (GHz)", 4.0, 3.96, -1.0), ("f at VCTRL 1.2 V (GHz)", 4.3, 4.3, 0.2),
            ("core current (mA)", 3.1, 3.0, -5.0)]
    assert frequency_off(rows) == pytest.approx(0.01)
    assert frequency_off(list(reversed(rows))) == pytest.approx(0.01)


# COUPLING TERMS
def test_coupled_mismatch_is_f0_k():
    assert coupled_mismatch(4.17e9, -0.003) == pytest.approx(12.51e6, rel=1e-9, abs=0)


def test_phase_error_of_the_fit():
    # 6.3 MHz on 157.4 MHz is 1.15 degrees, the schematic's own error without the K lines
    assert phase_error(6.3e6, 157.4e6) == pytest.approx(1.147, abs=0.002)
