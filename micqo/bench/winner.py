import math
from dataclasses import dataclass

import numpy as np

from micqo.bench.run import Run

DETUNE_FF = (-20.0, -10.0, 0.0, 10.0, 20.0)  # per node; positive on tank I, negative on tank Q
LOCK_VCTRL = 0.6
FREQUENCY_TOLERANCE = 0.01  # f0 off by more than this takes the simulated capacitance back into the sizer


class WinnerError(ValueError):
    pass


def runs():
    plan = [Run("tune", "typ")]
    plan += [Run("amplitude", "typ", (("vctrl", vctrl),)) for vctrl in (0.0, 1.2)]
    # the fit needs no mismatch, so it runs on the merged study view, about five times faster
    plan += [Run("iq", "typ", (("vctrl", LOCK_VCTRL), ("detune_ff", detune)), view="merged") for detune in DETUNE_FF]
    return plan


@dataclass
class LockFit:
    lock_range: float  # Hz
    offset: float  # Hz, I-to-Q mismatch with no detuning, f_I - f_Q in effect
    tank_shift: float  # Hz per fF on one tank's nodes
    residual: float  # degrees, largest misfit of the error
    points: int


def lock_fit(points):
    """Fit of (detune_ff, locked frequency Hz, signed error deg) points, one of them at no detuning.

    The locked pair runs at the mean of its two free-running tanks, so twice the fall of the locked
    frequency is the detuned tank's own shift. Superharmonic locking gives e = asin(df / f_L) / 2, so
    sin(2 e) is linear in df, with slope 1 / f_L and, at no detuning, the circuit's own mismatch.

    The signed error is the I-to-Q phase less 90 degrees, for one sense of lock.
    """
    points = sorted(points)
    if len(points) < 3:
        raise WinnerError(f"the lock fit needs at least 3 points, got {len(points)}")
    centre = [p for p in points if p[0] == 0]
    if len(centre) != 1:
        raise WinnerError("the lock fit needs exactly one point with no detuning")
    f_centre = centre[0][1]
    shifts, mismatches, errors = [], [], []
    for detune, frequency, error in points:
        if not (math.isfinite(frequency) and math.isfinite(error)) or frequency <= 0 or abs(error) >= 45:
            raise WinnerError(f"detuned by {detune:g} fF the pair did not lock (f {frequency}, error {error})")
        if detune != 0:
            shift = 2 * (f_centre - frequency)  # the detuned tank's own fall
            shifts.append(shift / abs(detune))
            # capacitance on tank I lowers f_I: mismatch f_I - f_Q falls; on tank Q it rises
            mismatches.append(-shift if detune > 0 else shift)
        else:
            mismatches.append(0.0)
        errors.append(error)
    sines = np.sin(np.radians(2 * np.asarray(errors)))
    slope, intercept = np.polyfit(mismatches, sines, 1)
    if slope <= 0:
        raise WinnerError(f"sin(2e) falls with the mismatch (slope {slope:.3g} per Hz): the fit has the wrong sense")
    fitted = np.degrees(np.arcsin(np.clip(intercept + slope * np.asarray(mismatches), -1, 1))) / 2
    return LockFit(1 / slope, intercept / slope, float(np.mean(shifts)), float(np.max(np.abs(fitted - errors))),
                   len(points))


def lock_points(results):
    """(detune_ff, f Hz, signed error deg) of the detuned iq results; all must share one sense."""
    points, senses = [], set()
    for result in results:
        if result.run.bench != "iq" or result.run.value("detune_ff") is None:
            continue
        figures = result.figures
        if not figures.get("locked"):
            raise WinnerError(f"the pair did not lock at {result.run.label}")
        senses.add(figures["sense"])
        points.append((result.run.value("detune_ff"), figures["f_ghz"] * 1e9, abs(figures["phase_deg"]) - 90))
    if len(senses) > 1:
        raise WinnerError("the detuned runs locked in both senses; the fit needs one")
    sense = senses.pop() if senses else 1
    # for Q leading (sense -1) the error's sign follows the other tank: we fit in the lagging sense
    return [(detune * sense, frequency, error) for detune, frequency, error in points]


def comparison(design, results, lock_equation):
    """Rows of (figure, predicted, simulated, difference %) at typ."""
    figures = design["qvco"]["figures"]["typ"]
    tune = next(result.figures for result in results if result.run.bench == "tune")
    amplitude = {result.run.value("vctrl"): result.figures["vdiff_pk"] for result in results
                 if result.run.bench == "amplitude"}
    fit = lock_fit(lock_points(results))
    rows = [
        ("f at VCTRL 0 V (GHz)", figures["frequency_ghz"]["0.0"], tune["f_vctrl0_ghz"]),
        ("f at VCTRL 1.2 V (GHz)", figures["frequency_ghz"]["1.2"], tune["f_vctrl12_ghz"]),
        ("tuning range (MHz)", figures["tuning_mhz"], tune["range_mhz"]),
        ("smaller amplitude at VCTRL 0 V (V)", figures["amplitude_v"]["0.0"], amplitude[0.0]),
        ("smaller amplitude at VCTRL 1.2 V (V)", figures["amplitude_v"]["1.2"], amplitude[1.2]),
        ("core current (mA)", figures["core_current_ma"], tune["icore_ma"]),
        (f"lock range at VCTRL {LOCK_VCTRL} V (MHz)", lock_equation / 1e6, fit.lock_range / 1e6),
    ]
    return [(name, predicted, simulated, (simulated / predicted - 1) * 100) for name, predicted, simulated in rows], fit


def frequency_off(rows):
    """Largest relative f0 difference of the two VCTRL ends."""
    return max(abs(difference) / 100 for name, _, _, difference in rows if name.startswith("f at"))
