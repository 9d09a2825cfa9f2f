import math

from micqo.equations.oscillator import EquationError

# KIT MISMATCH, per instance, from the kit's mismatch sections (doc/sizing.md, Monte Carlo)
NMOS_VT_CONSTANT = 3.9e-3 * 1e-6  # V m: sigma of the threshold, A / sqrt(W L), sg13_lv_nmos
NMOS_W_SIGMA = 4e-9  # m, absolute, whatever the size
NMOS_L_SIGMA = 2e-9  # m, absolute
CMIM_CONSTANT = 0.01 * 1e-6  # m: relative sigma of a cap_cmim, c / sqrt(area)
HBT_AREA_SIGMA = 0.10  # npn13G2: one area factor per instance, whatever its stripes

# WORST OF 40
WORST_OF_40 = 2.2  # about the largest of 40 normal draws, in sigmas


def _positive(**values):
    for name, value in values.items():
        if not value > 0 or not math.isfinite(value):
            raise EquationError(f"{name} must be positive, not {value}")


def threshold_sigma(width, length):
    """Sigma of one sg13_lv_nmos instance's threshold (V), the gate's whole width and length in m."""
    _positive(width=width, length=length)
    return NMOS_VT_CONSTANT / math.sqrt(width * length)


def gate_sigma(width, length):
    """Relative sigma of one instance's gate capacitance from its width and length draws."""
    _positive(width=width, length=length)
    return math.hypot(NMOS_W_SIGMA / width, NMOS_L_SIGMA / length)


def cmim_sigma(area):
    """Relative sigma of one cap_cmim of the drawn area (m2)."""
    _positive(area=area)
    return CMIM_CONSTANT / math.sqrt(area)


def slope_offset(slope, sigma_vt, instances):
    """Sigma of one core's frequency (Hz) from its varactors' thresholds: |df/dVCTRL| sigma / sqrt(N).

    A threshold shift moves an instance's C-V curve along VCTRL, so the bank's mean shift acts as a
    shift of VCTRL for that core alone.
    """
    _positive(sigma_vt=sigma_vt, instances=instances)
    return abs(slope) * sigma_vt / math.sqrt(instances)


def capacitance_offset(shift, sigma_c, count=1):
    """Sigma of one core's frequency (Hz) from count like capacitances on its tank, each of sigma_c (F),
    with shift (Hz per F) the frequency's fall per farad of the kind's own placement."""
    if sigma_c < 0 or count < 0 or shift < 0:
        raise EquationError(f"shift, sigma and count must not be negative (got {shift}, {sigma_c}, {count})")
    return shift * sigma_c * math.sqrt(count)


def phase_sigma(core_sigma, lock_range):
    """Sigma of the quadrature error (degrees) from one core's frequency sigma (Hz): the I-to-Q difference
    is sqrt(2) times it, and e = asin(df/f_L)/2 is df/(2 f_L) for small df."""
    _positive(lock_range=lock_range)
    if core_sigma < 0:
        raise EquationError(f"frequency sigma must not be negative, not {core_sigma}")
    return math.degrees(math.sqrt(2) * core_sigma / (2 * lock_range))


def worst_of_40(nominal, sigma):
    """The largest error of 40 samples (degrees): the nominal error and 2.2 sigmas."""
    if sigma < 0:
        raise EquationError(f"sigma must not be negative, not {sigma}")
    return abs(nominal) + WORST_OF_40 * sigma


def pushing_factor(am_fm, am_fm_reference, coefficient):
    """Lock range over its value at the reference control voltage, from the varactors' AM-to-FM gain.

    am_fm is the pushing times the tail current over the lock range (dimensionless): where the tank's
    frequency falls with its swing the injection's amplitude part works against the lock, where it rises
    it helps. Fitted to detuning runs over VCTRL (doc/sizing.md).
    """
    low = 1 + coefficient * am_fm
    reference = 1 + coefficient * am_fm_reference
    if low <= 0 or reference <= 0:
        raise EquationError(f"the AM-to-FM gain {am_fm:.3g} leaves no lock range (coefficient {coefficient})")
    return low / reference


def worst_point(values):
    """The (key, value) of the largest value of a mapping; an empty or non-finite mapping fails."""
    if not values:
        raise EquationError("no Monte Carlo figure to choose the worst from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise EquationError(f"the Monte Carlo figure at {key} is {value}")
    key = max(values, key=lambda name: values[name])
    return key, values[key]
