import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.optimize import brentq

from micqo.coil import model
from micqo.equations.lookup import between, bracket
from micqo.equations.oscillator import EquationError

_THETA = np.linspace(0.0, 2 * math.pi, 145)
GRID = np.linspace(2.5e9, 6.5e9, 161)  # Hz, where the tanks can sit


class OutsideGrid(EquationError):
    def __init__(self, message, above):
        super().__init__(message)
        self.above = above  # the tank would resonate above the grid


# COIL
class CoilResponse:
    """Differential impedance of a coil at one temperature and sheet resistance, on a frequency grid.

    A grid point is solved when the tank first reads next to it, since a tank reads few of them; each reads as
    np.interp would read the whole solved grid.
    """

    def __init__(self, geometry, temp, sheet="target", scale=1.0):
        self.geometry = geometry
        self.scale = scale  # L and R together, for the 2 % margin on the span
        self._solved = grid_points(geometry, temp, sheet)
        self._points = GRID.tolist()
        self._values = [None] * len(GRID)  # impedance at each grid point, scaled, once solved

    def impedance(self, frequency):
        if not GRID[0] <= frequency <= GRID[-1]:
            raise EquationError(f"{frequency / 1e9:.3f} GHz is outside the tank grid of "
                                f"{GRID[0] / 1e9:g} to {GRID[-1] / 1e9:g} GHz")
        points = self._points
        j = bracket(points, frequency)
        if j >= len(points) - 1 or points[j] == frequency:
            return self._value(min(j, len(points) - 1))
        low = self._value(j)
        high = self._value(j + 1)
        step = points[j + 1] - points[j]
        real = between(frequency, points[j], points[j + 1], low.real, high.real, (high.real - low.real) / step)
        imag = between(frequency, points[j], points[j + 1], low.imag, high.imag, (high.imag - low.imag) / step)
        return complex(real, imag)

    def _value(self, j):
        value = self._values[j]
        if value is None:
            value = self._values[j] = complex((self._solved.at(j) * self.scale)[0])
        return value

    def inductance(self, frequency):
        return self.impedance(frequency).imag / (2 * math.pi * frequency)


class GridPoints:
    """Differential impedance of one coil at the GRID points solved so far, unscaled."""

    def __init__(self, geometry, temp, sheet):
        self.geometry = geometry
        self.temp = temp
        self.sheet = sheet
        self._solved = {}  # grid index: impedance there, as a one-point array

    def at(self, j):
        if j not in self._solved:
            self._solved[j] = model.differential_impedance(self.geometry, GRID[j:j + 1], self.temp, True, self.sheet)
        return self._solved[j]


@lru_cache(maxsize=1024)
def grid_points(geometry, temp, sheet="target"):
    """Solved points of a coil, shared by the responses at each span margin."""
    return GridPoints(geometry, temp, sheet)


# LARGE-SIGNAL CAPACITANCE
def describing_capacitance(curve, rest, swing):
    """Fundamental capacitance of a nonlinear capacitor C(v) driven by rest + swing cos(theta).

    C_eff = (1/pi) integral of C(rest + swing cos theta) sin^2 theta over a period; a constant C gives C.
    """
    values = np.array([curve(rest + swing * math.cos(theta)) for theta in _THETA])
    return float(np.trapezoid(values * np.sin(_THETA) ** 2, _THETA) / math.pi)


def describing_conductance(curve, rest, swing):
    """In-phase fundamental conductance of G(v) driven by rest + swing cos(theta), cos^2 weighted."""
    values = np.array([curve(rest + swing * math.cos(theta)) for theta in _THETA])
    return float(np.trapezoid(values * np.cos(_THETA) ** 2, _THETA) / math.pi)


# TANK
@dataclass(frozen=True)
class Node:
    """What loads one tank node against ground, besides the coil: C in F and G in S."""

    capacitance: float
    conductance: float


@dataclass(frozen=True)
class Tank:
    frequency: float  # Hz
    r_diff: float  # Ohm, across the tank
    inductance: float  # H, of the coil at the frequency
    capacitance: float  # F, differential, besides the coil
    q: float  # loaded, r_diff / (omega L)


def resonance(coil: CoilResponse, node: Node, across=0.0):
    """Frequency where the tank's differential admittance turns real, with both nodes loaded alike.

    The nodes add node/2 across the coil; across is capacitance drawn directly between the nodes (F).
    """
    capacitance = node.capacitance / 2 + across
    if capacitance <= 0:
        raise EquationError(f"tank capacitance {capacitance} F must be positive")

    def susceptance(frequency):
        omega = 2 * math.pi * frequency
        return (1 / coil.impedance(frequency)).imag + omega * capacitance

    low, high = GRID[0], GRID[-1]
    if susceptance(low) > 0 or susceptance(high) < 0:
        raise OutsideGrid(f"the tank resonates outside {low / 1e9:g} to {high / 1e9:g} GHz "
                          f"({capacitance * 1e15:.0f} fF across {coil.inductance(4.17e9) * 1e9:.3f} nH)",
                          susceptance(high) < 0)
    frequency = brentq(susceptance, low, high, xtol=1e3)
    conductance = (1 / coil.impedance(frequency)).real + node.conductance / 2
    omega = 2 * math.pi * frequency
    inductance = coil.inductance(frequency)
    r_diff = 1 / conductance
    return Tank(frequency, r_diff, inductance, capacitance, r_diff / (omega * inductance))


def tuning_ratio_needed(range_hz, centre_hz, margin=0.0):
    """Capacitance ratio that spans range_hz around centre_hz with a fractional frequency margin each way."""
    low = (centre_hz - range_hz / 2) * (1 - margin)
    high = (centre_hz + range_hz / 2) * (1 + margin)
    return (high / low) ** 2


def varactor_ratio(fixed, largest, smallest):
    """Capacitance ratio of the whole tank when a varactor moves from largest to smallest over fixed."""
    return (fixed + largest) / (fixed + smallest)


def junction_capacitance(cje, pe, me, cbeo, reverse):
    """Depletion capacitance of a graded junction at reverse bias, with its fixed overlap part, in F."""
    if reverse <= -pe:
        raise EquationError(f"junction forward beyond its built-in voltage ({-reverse} V over {pe} V)")
    return cje / (1 + reverse / pe) ** me + cbeo


def frequency_pushing(frequency, capacitance, dcapacitance_damplitude, damplitude_dcurrent):
    """df/dI in Hz/A from a capacitance that moves with the amplitude: -(f/2C) dC/dA dA/dI."""
    return -frequency / (2 * capacitance) * dcapacitance_damplitude * damplitude_dcurrent


def choose_varactor(options, needed):
    """Name of the smallest varactor that still tunes, from {name: (ratio alone, area)}; None if none tunes.

    A varactor whose own largest-to-smallest ratio stays under the needed tank ratio cannot tune the tank
    with any fixed capacitance beside it.
    """
    tuning = {name: area for name, (ratio, area) in options.items() if ratio >= needed}
    if not tuning:
        return None
    return min(tuning, key=lambda name: (tuning[name], name))
