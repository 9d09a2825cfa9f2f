import math
from dataclasses import dataclass

import numpy as np

from micqo.bench.measure import SETTLED_CYCLES, WaveError, column, phase, read_wave, rising, tank
from micqo.bench.run import VCTRL_ENDS, Run

# TOLERANCES of one transient's figures
FREQUENCY = 1e-3  # relative
AMPLITUDE = 1e-2  # relative
ERROR_DEG = 0.1
SETTLED_SHARE = 0.1  # a figure has settled once it stays within this share of its tolerance

F_NOMINAL = 4.17e9  # Hz, the decks count cycles of it
STEPS = (4e-12, 5e-12, 6e-12)  # s, candidates of the time-step study
STUDY_CORNERS = ("typ", "fast", "slow")
LONG_CYCLES = 250  # length of the settling runs
STARTS = (90, 45, 135, 225, 315)  # the bench's own start and the lock-mode row's quadrature starts
WINDOWS = (10, 20, 40)  # measured cycles tried in the settling study
MARGIN = 0.25  # added to the longest settling time when the deck length is set


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    frequency: float  # Hz, tank I
    amplitude: float  # V, the smaller tank
    error: float  # degrees from quadrature, 90 when not locked


def measured(time, vi, vq, cycles=SETTLED_CYCLES):
    """The figures that the iq and amplitude benches print, over the last cycles of a run."""
    i = tank(time, vi, cycles)
    q = tank(time, vq, cycles)
    return Figures(i.frequency, min(i.amplitude, q.amplitude), phase(i, q).error)


def from_wave(wave, cycles=SETTLED_CYCLES):
    return measured(column(wave, "time"), column(wave, "vi"), column(wave, "vq"), cycles)


def deviation(figures: Figures, reference: Figures):
    """Each figure's difference from the reference as a share of its tolerance."""
    if reference.frequency <= 0 or reference.amplitude <= 0:
        raise StudyError("the reference run did not oscillate")
    return (abs(figures.frequency / reference.frequency - 1) / FREQUENCY,
            abs(figures.amplitude / reference.amplitude - 1) / AMPLITUDE,
            abs(figures.error - reference.error) / ERROR_DEG)


# TIME-STEP STUDY
def step_runs(steps=STEPS, corners=STUDY_CORNERS):
    """The iq deck at each corner and VCTRL end, at every candidate step and at half of it."""
    runs = []
    for corner in corners:
        for vctrl in VCTRL_ENDS:
            for step in steps:
                for size in (step, step / 2):
                    runs.append(Run("iq", corner, (("vctrl", vctrl), ("max_step", size))))
    return runs


def chosen_step(pairs):
    """Largest step whose figures lie within tolerance of those at half of it, in every case, with every
    smaller candidate passing too. pairs maps (case, step) to (Figures at step, Figures at half of it)."""
    steps = sorted({step for _, step in pairs})
    cases = {case for case, _ in pairs}
    if not steps or not cases:
        raise StudyError("the time-step study has no runs")
    chosen = None
    for step in steps:
        missing = [case for case in cases if (case, step) not in pairs]
        if missing:
            raise StudyError(f"the time-step study lacks {missing[0]} at {step * 1e12:g} ps")
        if any(max(deviation(*pairs[(case, step)])) > 1 for case in cases):
            break
        chosen = step
    if chosen is None:
        raise StudyError(f"even {steps[0] * 1e12:g} ps misses a tolerance against half of it")
    return chosen


# SETTLING STUDY
def settling_runs(corners=STUDY_CORNERS, starts=STARTS, cycles=LONG_CYCLES, samples=(), sample_vctrl=()):
    """Long iq runs from every start, and long vce runs from the supply step, at each corner and VCTRL end,
    and long iq runs of the named mismatch samples at typ."""
    runs = [Run("iq", "typ", (("vctrl", vctrl), ("cycles", cycles)), seed)
            for seed in samples for vctrl in sample_vctrl]
    for corner in corners:
        for vctrl in VCTRL_ENDS:
            for start in starts:
                runs.append(Run("iq", corner, (("vctrl", vctrl), ("start_deg", start), ("cycles", cycles))))
            runs.append(Run("vce", corner, (("vctrl", vctrl), ("cycles", cycles))))
    return runs


FIGURES = ("frequency", "amplitude", "error")


def settling_time(time, vi, vq, window, figures=FIGURES):
    """Earliest end of a window of whole cycles after which every later window's figures stay within the
    settled share of each tolerance of the last window's. Returns seconds from the start of the run."""
    unknown = [name for name in figures if name not in FIGURES]
    if unknown or not figures:
        raise StudyError(f"the settling study reads {', '.join(FIGURES)}, not {', '.join(unknown) or 'nothing'}")
    chosen = [FIGURES.index(name) for name in figures]
    time = np.asarray(time, dtype=float)
    vi = np.asarray(vi, dtype=float)
    vq = np.asarray(vq, dtype=float)
    edges = rising(time, vi)
    if len(edges) < 2 * window + 2:
        raise StudyError(f"the run holds {len(edges)} cycles of tank I, too few for a window of {window}")
    final = measured(time, vi, vq, window)
    if final.frequency <= 0:
        raise StudyError("the run did not settle into oscillation by its end")
    settled = time[-1]
    for index in range(len(edges) - 2, window, -1):
        end = edges[index] + (edges[index + 1] - edges[index]) / 2
        keep = time <= end
        shares = deviation(measured(time[keep], vi[keep], vq[keep], window), final)
        if max(shares[index] for index in chosen) > SETTLED_SHARE:
            break
        settled = end
    return settled


def settling_cycles(time, vi, vq, window, figures=FIGURES):
    """Settling time in cycles of the nominal frequency, as the decks count their length."""
    return settling_time(time, vi, vq, window, figures) * F_NOMINAL


def deck_cycles(settled_cycles, margin=MARGIN):
    """Deck length from the longest settling over the study's cases, with the margin."""
    if not settled_cycles:
        raise StudyError("no settling time to set the deck length from")
    longest = max(settled_cycles)
    if not math.isfinite(longest) or longest <= 0:
        raise StudyError(f"settling time {longest} is not a positive number of cycles")
    return math.ceil(longest * (1 + margin))


def wave_of(folder, name="wave.txt"):
    try:
        return read_wave(folder / name)
    except WaveError as error:
        raise StudyError(str(error)) from None
