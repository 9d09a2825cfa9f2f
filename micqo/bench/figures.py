"""Bench figures from the waveform files that the QVCO decks write, printed as 'name = value'.

Run by signoff after each deck (post = ... in signoff/qvco.toml) and by micqo bench:

    python -m micqo.bench.figures BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Each deck writes wave.txt (tune writes wave_low.txt and wave_high.txt),
with the vectors named below. Judging is signoff's; we only measure.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from micqo.bench.measure import (FAIL_ERROR_DEG, FLOOR_V, PHASE_SPREAD_DEG, SPREAD, WaveError, column, largest,
                                 mean_over, phase, read_wave, rising, tank)

# VECTORS written by the decks
TIME = "time"
I_TANK, Q_TANK = "vi", "vq"  # differential tank voltages
SUPPLY = "isupply"  # current drawn from VDD, positive
REFERENCE = "iref"  # bench reference current, a constant vector
VCE = ("vce_ip", "vce_in", "vce_qp", "vce_qn")
VEB = ("veb_ip", "veb_in", "veb_qp", "veb_qn")
VGS = ("vgs_ip", "vgs_in", "vgs_qp", "vgs_qn")
VGB = ("vgb_ip", "vgb_in", "vgb_qp", "vgb_qn")
IC = ("ic_ip", "ic_in", "ic_qp", "ic_qn")  # per stripe, A
RAMP = "ramp"  # VCTRL of the sweep
PHASE_CYCLES = 8  # cycles over which the ramp's phase is read at each point


def _tanks(wave):
    time = column(wave, TIME)
    return time, tank(time, column(wave, I_TANK)), tank(time, column(wave, Q_TANK))


def tune(low, high):
    """Frequencies at the two VCTRL ends, the range and the core current, reference included."""
    figures = {}
    currents = []
    frequencies = []
    for wave in (low, high):
        time, i, q = _tanks(wave)
        good = i.good and q.good
        frequencies.append(i.frequency if good else 0.0)
        if good:
            supply = mean_over(time, column(wave, SUPPLY), i.window)
            currents.append(supply + float(column(wave, REFERENCE)[0]))
        else:
            currents.append(0.0)
    figures["f_low_ghz"] = min(frequencies) / 1e9
    figures["f_high_ghz"] = max(frequencies) / 1e9
    both = all(value > 0 for value in frequencies)
    figures["range_mhz"] = abs(frequencies[1] - frequencies[0]) / 1e6 if both else 0.0
    # a tank that failed draws no meaningful current; we then print the other end's
    figures["icore_ma"] = max(currents) * 1e3
    figures["f_vctrl0_ghz"] = frequencies[0] / 1e9
    figures["f_vctrl12_ghz"] = frequencies[1] / 1e9
    return figures


def amplitude(wave):
    """Smaller of the I and Q differential peaks over the settled cycles; 0 for a tank that failed."""
    _, i, q = _tanks(wave)
    values = [t.amplitude if t.good else 0.0 for t in (i, q)]
    return {"vdiff_pk": min(values), "vdiff_i": values[0], "vdiff_q": values[1],
            "spread_i": i.spread, "spread_q": q.spread}


def vce(wave):
    """Largest Vce of every HBT over the whole run, and the device stress of the own rows."""
    return {
        "peak_v": largest(*(column(wave, name) for name in VCE)),
        "veb_reverse_v": largest(*(column(wave, name) for name in VEB)),
        # gate to source and drain (VCTRL) and gate to bulk (GND), in magnitude
        "vgs_varactor_v": max(largest(*(np.abs(column(wave, name)) for name in VGS)),
                              largest(*(np.abs(column(wave, name)) for name in VGB))),
        "ic_stripe_ma": largest(*(column(wave, name) for name in IC)) * 1e3,
    }


def iq(wave):
    """Quadrature error in magnitude and the sense of the lock (+1: Q lags I)."""
    _, i, q = _tanks(wave)
    result = phase(i, q)
    return {"error_deg": result.error, "sense": result.sense, "f_ghz": i.frequency / 1e9 if i.good else 0.0,
            "phase_deg": result.phase if math.isfinite(result.phase) else 0.0,
            "locked": 1 if result.locked else 0}


def sweep(wave):
    """Largest quadrature error along the VCTRL ramp, read over short runs of cycles once the ramp starts."""
    time = column(wave, TIME)
    ramp = column(wave, RAMP)
    moving = np.nonzero(ramp > ramp[0] + 1e-3)[0]
    if len(moving) == 0:
        raise WaveError("VCTRL never ramps in the sweep's waveform")
    skip = time[moving[0]]
    vi = column(wave, I_TANK)
    vq = column(wave, Q_TANK)
    i_edges = rising(time, vi)
    q_edges = rising(time, vq)
    i_edges = i_edges[i_edges >= skip]
    if len(i_edges) < 2 * PHASE_CYCLES:
        return {"error_deg": FAIL_ERROR_DEG, "points": 0}
    worst = 0.0
    points = 0
    for start in range(0, len(i_edges) - PHASE_CYCLES, PHASE_CYCLES):
        edges = i_edges[start:start + PHASE_CYCLES + 1]
        period = (edges[-1] - edges[0]) / PHASE_CYCLES
        peaks = np.array([[signal[(time >= first) & (time < second)].max() for signal in (vi, vq)]
                          for first, second in zip(edges[:-1], edges[1:])])
        if peaks.min() < FLOOR_V:
            return {"error_deg": FAIL_ERROR_DEG, "points": points}
        if np.any((peaks.max(axis=0) - peaks.min(axis=0)) / peaks.mean(axis=0) > SPREAD):
            return {"error_deg": FAIL_ERROR_DEG, "points": points}  # squegging along the ramp
        values = []
        for edge in edges[:-1]:
            later = q_edges[q_edges >= edge]
            if len(later) == 0:
                return {"error_deg": FAIL_ERROR_DEG, "points": points}
            values.append(360 * ((later[0] - edge) / period % 1.0))
        angles = np.radians(values)
        mean = math.degrees(math.atan2(np.sin(angles).mean(), np.cos(angles).mean()))
        swing = float(np.ptp((np.asarray(values) - mean + 180) % 360 - 180))
        error = FAIL_ERROR_DEG if swing > PHASE_SPREAD_DEG else abs(abs(mean) - 90)
        worst = max(worst, error)
        points += 1
    return {"error_deg": worst, "points": points}


BENCHES = {
    "tune": lambda folder: tune(read_wave(folder / "wave_low.txt"), read_wave(folder / "wave_high.txt")),
    "amplitude": lambda folder: amplitude(read_wave(folder / "wave.txt")),
    "vce": lambda folder: vce(read_wave(folder / "wave.txt")),
    "iq": lambda folder: iq(read_wave(folder / "wave.txt")),
    "sweep": lambda folder: sweep(read_wave(folder / "wave.txt")),
}


def lines(figures):
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("figures.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Path(folder))
    except WaveError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
