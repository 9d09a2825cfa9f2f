import math
from dataclasses import dataclass

import numpy as np

from micqo.bench.run import DEVICE_CLASSES, Run

FIRST_SEED = 101  # past signoff's 40, so that a study does not tune to the locked samples
LIMIT_DEG = 3.0  # the Monte Carlo row's limit, for the count over it
SPREAD_VCTRL = (0.6, 0.9)  # the Monte Carlo row's points


class SpreadError(ValueError):
    pass


def spread_runs(vctrls, samples, devices=(), first=FIRST_SEED, corner="typ"):
    """Mismatch samples of the iq deck at each VCTRL, drawn from the named device classes (none: all)."""
    if samples < 2:
        raise SpreadError(f"a spread needs at least 2 samples, not {samples}")
    unknown = [name for name in devices if name not in DEVICE_CLASSES]
    if unknown:
        raise SpreadError(f"no device class {', '.join(unknown)}; the classes are {', '.join(DEVICE_CLASSES)}")
    return [Run("iq", corner, (("vctrl", vctrl),), seed, devices=tuple(devices))
            for vctrl in vctrls for seed in range(first, first + samples)]


@dataclass
class Spread:
    samples: int
    mean_deg: float  # signed error, I-to-Q phase less 90 degrees in the lagging sense
    sigma_deg: float
    worst_deg: float  # largest error in magnitude
    over: int  # samples over the limit


def spread_of(figures, limit=LIMIT_DEG):
    """Statistics of the iq figures of one VCTRL's samples; a sample that did not lock or lacks a figure fails."""
    errors = []
    for index, entry in enumerate(figures):
        try:
            phase, locked, sense = float(entry["phase_deg"]), entry["locked"], entry["sense"]
        except (KeyError, TypeError, ValueError):
            raise SpreadError(f"sample {index} has no readable phase_deg, locked and sense") from None
        if not math.isfinite(phase) or not locked:
            raise SpreadError(f"sample {index} did not lock (phase {phase})")
        if sense not in (1, -1):
            raise SpreadError(f"sample {index} has sense {sense!r}, not +1 or -1")
        errors.append(abs(phase) - 90.0)
    if len(errors) < 2:
        raise SpreadError(f"a spread needs at least 2 samples, got {len(errors)}")
    errors = np.asarray(errors)
    return Spread(len(errors), float(errors.mean()), float(errors.std(ddof=1)), float(np.abs(errors).max()),
                  int(np.sum(np.abs(errors) > limit)))
