import math

import numpy as np
from scipy.optimize import brentq
from scipy.special import i0e, i1e

from micqo.equations.lookup import Line, Trapezoid

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
_THETA = np.linspace(0.0, math.pi, 721)
_COS = np.cos(_THETA)
_TRAPEZOID = Trapezoid(_THETA)


class EquationError(ValueError):
    pass


def thermal_voltage(temp):
    """kT/q at temp in C, in V."""
    return BOLTZMANN * (temp + 273.15) / CHARGE


def _mean(values):
    """Mean over theta in [0, pi] by the trapezoid rule."""
    return float(_TRAPEZOID(values) / math.pi)


# SWITCHING PAIR
def switching_fundamental_exact(x):
    """Fundamental of the differential current of a pair driven at x = v/(2 Vt) peak, per unit tail current.

    It is x for small drive and tends to 4/pi when the pair switches fully.
    """
    if x < 0:
        raise EquationError(f"base drive x = {x} must not be negative")
    return 2 * _mean(np.tanh(x * _COS) * _COS)


_DRIVES = np.concatenate([np.linspace(0.0, 20.0, 2001), np.linspace(20.05, 200.0, 600)])
_FUNDAMENTALS = np.array([switching_fundamental_exact(x) for x in _DRIVES])
_FUNDAMENTAL = Line(_DRIVES, _FUNDAMENTALS)


def switching_fundamental(x):
    """switching_fundamental_exact from a table, within 1e-5 over 0 to 200."""
    if x < 0:
        raise EquationError(f"base drive x = {x} must not be negative")
    if x > _DRIVES[-1]:
        return 4 / math.pi
    return float(_FUNDAMENTAL(x))


def emitter_lift(x):
    """Mean rise of the common-emitter node over its rest value, in units of Vt, for a pair with its tail held."""
    return _mean(np.log(np.cosh(x * _COS)))


def stiff_lift(x):
    """Rise of an emitter node held at AC ground by its bypass, ln I0(x), in units of Vt."""
    return math.log(i0e(x)) + x


def pulse_ratio(x):
    """I1(x)/I0(x), the slope of the stiff lift."""
    return float(i1e(x) / i0e(x))


# START-UP
def loop_gain(gm, n, r_parallel):
    """Small-signal loop gain gm n Rp of the cross-coupled pair; Rp is the tank's resistance per side."""
    return gm * n * r_parallel


def degenerated_gm(gm, resistance):
    """Transconductance of a transistor with resistance in its emitter (re + rb/beta)."""
    return gm / (1 + gm * resistance)


# AMPLITUDE
def drive(amplitude, n, vt, current, resistance):
    """Base drive x of the pair for a differential tank peak amplitude.

    The emitter and base resistances widen the pair's linear range; we match the slope at balance, which
    gives tanh(v / (2 Vt + I R)) for a core current I and R = re + rb/beta per transistor.
    """
    return n * amplitude / (2 * vt + current * resistance)


def switching_amplitude(r_diff, current, n, vt, resistance=0.0):
    """Differential peak amplitude of a core with its tail current held and a tank of r_diff across it.

    Solves A = r_diff I F(x(A)) / 2, the current-switching estimate with the pair's finite drive. Returns 0 when
    the small-signal loop gain is under 1, where the core does not start.
    """
    if r_diff <= 0 or current <= 0 or n <= 0:
        raise EquationError(f"amplitude needs a positive tank resistance, current and divider ratio "
                            f"(got {r_diff}, {current}, {n})")
    scale = n / (2 * vt + current * resistance)
    if r_diff * current * scale / 2 <= 1:
        return 0.0

    def excess(amplitude):
        return r_diff * current * switching_fundamental(scale * amplitude) / 2 - amplitude

    # The fundamental is concave in x, so the excess falls through zero once between these bounds.
    return brentq(excess, 1e-6, r_diff * current * 2 / math.pi + 1e-6, xtol=1e-7)


# DIVIDER AND HEADROOM
def collector_emitter_peak(vdd, amplitude, base, vbe_half, vt, x):
    """Largest Vce of a core transistor: collector at its crest, emitter node held, ln I0 lift.

    vbe_half is the base-emitter voltage at half the core current, the balanced rest point.
    """
    return vdd + amplitude / 2 - (base - vbe_half + vt * stiff_lift(x))


def base_collector_forward(vdd, amplitude, base, n):
    """Forward bias of the base-collector junction at the collector trough, in V."""
    return base + n * amplitude / 2 - (vdd - amplitude / 2)


def tail_voltage(base, vbe_half, vt, x, current, resistance):
    """Tail node in oscillation: emitter node at rest plus its mean lift, less the drop to the tail."""
    return base - vbe_half + vt * emitter_lift(x) - current * resistance


# SPLIT
def split_threshold(vt, x, slope=1.0):
    """Least drop on R_E that holds the shared tail's split stable, in V.

    A core whose current rises by dI lifts its emitter node by Vt x l'(x) s dI/I through rectification and
    lowers it by Vt dI/I through its Vbe; R_E must cover the difference. s = dlnA/dlnI of the core.
    """
    slope_lift = switching_fundamental(x) / 2
    return max(0.0, vt * (slope * x * slope_lift - 1))


# SQUEGGING
def envelope_time(q, frequency):
    """Tank envelope time constant 2Q/w0, in s."""
    return 2 * q / (2 * math.pi * frequency)
