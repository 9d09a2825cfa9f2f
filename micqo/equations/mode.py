import cmath
import math

from micqo.equations.oscillator import EquationError


def parallel(first, second):
    if first == 0 or second == 0:
        return 0j
    return first * second / (first + second)


def emitter_impedances(ends_in, ends_anti, r_e, c_e, frequency):
    """In-phase and anti-phase impedance from one emitter node, in Ohm: R_E with C_E in series with the
    coupling coil's end impedance for the same drive (equal or opposite currents into both ends)."""
    if r_e <= 0 or c_e <= 0 or frequency <= 0:
        raise EquationError(f"the emitter network needs a positive R_E, C_E and frequency (got {r_e}, {c_e}, "
                            f"{frequency})")
    bypass = parallel(complex(r_e), 1 / (2j * math.pi * frequency * c_e))
    return bypass + ends_in, bypass + ends_anti


def emitter_load(vt, current, resistance):
    """Emitter impedance of a switching pair, Ohm: the conducting HBT's Vt / I with its re + rb / beta."""
    if vt <= 0 or current <= 0 or resistance < 0:
        raise EquationError(f"the pair's emitter load needs a positive Vt and current (got {vt}, {current})")
    return complex(vt / current + resistance)


def transfer(z_in, z_anti, load):
    """Transfer impedance from one core's emitter current to the other core's emitter node at 2f, in Ohm.

    Each core drives its emitter node as a second-harmonic current source with the pair's own emitter
    load across it. The symmetric network has its in-phase and anti-phase eigen-impedances, so the
    cross term of the loaded network is half their difference.
    """
    return (parallel(z_in, load) - parallel(z_anti, load)) / 2


def mode_angle(z_in, z_anti, load):
    """Phase of the loaded transfer impedance, in degrees.

    A perturbation of the in-phase state grows or decays with the cosine of this phase less a conversion
    phase of the pair. We fit that boundary from transient start maps (doc/sizing.md), so the phase
    itself is the discriminant: above the boundary the in-phase state is left.
    """
    coupling = transfer(z_in, z_anti, load)
    if coupling == 0:
        raise EquationError("the emitters are not coupled at 2f")
    return math.degrees(cmath.phase(coupling))
