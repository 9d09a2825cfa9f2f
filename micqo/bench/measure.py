"""Figures of the QVCO transients: frequency, amplitude, envelope spread, I-to-Q phase, device stress.

Every function takes plain arrays. A tank that never starts, decays or squegs does not raise: the
bench prints failing values for it (amplitude 0, quadrature error 90 degrees), because a voided run is
no catch for a planted fault. A run that ends before its settled cycles counts as a tank that never
started. A waveform file that is missing or garbled, or holds fewer than 3 rows, raises WaveError, and
the bench's run then fails.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FLOOR_V = 0.05  # V, differential peak under which a tank counts as not started
SPREAD = 0.05  # largest (max - min) / mean of the per-cycle peaks over the settled cycles
PHASE_SPREAD_DEG = 5.0  # largest swing of the I-to-Q phase over the settled cycles, else unlocked
SETTLED_CYCLES = 40  # cycles at the end of the run that the figures read
FAIL_ERROR_DEG = 90.0


class WaveError(ValueError):
    pass


# WAVEFORM FILE
def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds {max(len(lines) - 1, 0)} rows, too few for a waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}, line {number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}, line {number}: unreadable number in '{line.strip()}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not rise at every row")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(wave, name):
    try:
        return wave[name.lower()]
    except KeyError:
        raise WaveError(f"the waveform holds no {name}; it has {', '.join(sorted(wave))}") from None


# CROSSINGS
def rising(time, signal):
    """Times of the upward zero crossings, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


@dataclass
class Tank:
    started: bool
    settled: bool
    frequency: float  # Hz, 0 when not started
    amplitude: float  # V, mean of the per-cycle peaks, 0 when not started
    spread: float  # (max - min) / mean of the per-cycle peaks
    window: tuple  # (start, end) s, whole settled periods
    crossings: np.ndarray  # s, rising crossings inside the window

    @property
    def good(self):
        return self.started and self.settled


def tank(time, signal, cycles=SETTLED_CYCLES, floor=FLOOR_V, spread=SPREAD):
    """Frequency, amplitude and envelope spread of one differential tank over its last cycles."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 3:
        raise WaveError("time and signal must be arrays of one length, at least 3")
    crossings = rising(time, signal)
    if len(crossings) < cycles + 1:
        return Tank(False, False, 0.0, 0.0, math.inf, (time[0], time[-1]), crossings)
    edges = crossings[-(cycles + 1):]
    peaks = np.array([signal[(time >= first) & (time < second)].max()
                      for first, second in zip(edges[:-1], edges[1:])])
    mean = float(peaks.mean())
    started = mean >= floor
    settled = started and (peaks.max() - peaks.min()) / mean <= spread
    frequency = cycles / (edges[-1] - edges[0])
    return Tank(started, settled, float(frequency) if started else 0.0, mean if started else 0.0,
                float((peaks.max() - peaks.min()) / mean) if mean > 0 else math.inf, (edges[0], edges[-1]), edges)


# PHASE
@dataclass
class Phase:
    locked: bool
    phase: float  # degrees, Q behind I is positive, in (-180, 180]
    error: float  # degrees from quadrature, in magnitude; 90 when not locked or a tank failed
    sense: int  # +1: Q lags I; -1: Q leads I; 0: no lock
    swing: float  # degrees, max - min of the per-cycle phase


def phase(i: Tank, q: Tank, phase_spread=PHASE_SPREAD_DEG):
    """I-to-Q phase from the rising crossings of the settled windows."""
    if not (i.good and q.good):
        return Phase(False, math.nan, FAIL_ERROR_DEG, 0, math.inf)
    period = 1 / i.frequency
    values = []
    for start in i.crossings[:-1]:
        later = q.crossings[q.crossings >= start]
        if len(later) == 0:
            break
        values.append(360 * ((later[0] - start) / period % 1.0))
    if len(values) < 2:
        return Phase(False, math.nan, FAIL_ERROR_DEG, 0, math.inf)
    angles = np.radians(values)
    mean = math.degrees(math.atan2(np.sin(angles).mean(), np.cos(angles).mean()))
    deviation = (np.asarray(values) - mean + 180) % 360 - 180
    swing = float(deviation.max() - deviation.min())
    mean = (mean + 180) % 360 - 180
    if mean == -180:
        mean = 180.0
    if swing > phase_spread:
        return Phase(False, mean, FAIL_ERROR_DEG, 0, swing)
    error = abs(abs(mean) - 90)
    return Phase(True, mean, error, 1 if mean > 0 else -1, swing)


# STRESS
def largest(*signals):
    """Largest value of several arrays over the whole run."""
    if not signals:
        raise WaveError("no signal to take the largest of")
    return float(max(np.max(np.asarray(signal, dtype=float)) for signal in signals))


def mean_over(time, signal, window):
    """Average over a window of whole periods, trapezoidal."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    start, end = window
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (end - start))
