import math

from micqo.equations.oscillator import EquationError


def phase_error(mismatch, lock_range):
    """Quadrature error of superharmonic locking, e = asin(df/f_L)/2, in degrees; 90 when out of lock."""
    if lock_range <= 0:
        raise EquationError(f"lock range {lock_range} Hz must be positive")
    ratio = abs(mismatch) / lock_range
    if ratio >= 1:
        return 90.0
    return math.degrees(math.asin(ratio)) / 2


def lock_range_needed(mismatch, error_max):
    """Least lock range that keeps a mismatch df under error_max degrees: df / sin(2 e_max)."""
    if not 0 < error_max < 45:
        raise EquationError(f"quadrature limit {error_max} degrees must lie between 0 and 45")
    return abs(mismatch) / math.sin(math.radians(2 * error_max))


def lock_range(frequency, q, anti_phase, r_e, floor, slope, reference, power):
    """Lock range of the pair of cores, in Hz: f_L = f0/(2Q) (R_ref/R_E)^p (floor + slope |Z|), |Z| in Ohm.

    In quadrature the emitters' second harmonics are in anti-phase, and the voltage each core's own
    second-harmonic current sets up on its emitter node, |Z| = |Z_anti || Z_e|, is what it mixes down
    into the other core's injection. The tank turns that injection into a lock range of its own
    bandwidth f0/(2Q), and a larger R_E takes part of it. The constants are fitted to detuning runs of
    seventeen coupling networks on two designs (doc/sizing.md).
    """
    if q <= 0 or frequency <= 0 or anti_phase <= 0 or r_e <= 0:
        raise EquationError(f"lock range needs a positive Q, frequency, anti-phase impedance and R_E (got {q}, "
                            f"{frequency}, {anti_phase}, {r_e})")
    return frequency / (2 * q) * (reference / r_e) ** power * (floor + slope * anti_phase)


def tank_mismatch(frequency, capacitance, difference):
    """Frequency difference of two tanks whose capacitance differs by difference (F): f dC / (2C)."""
    return frequency * difference / (2 * capacitance)


def coupled_mismatch(frequency, k):
    """Frequency difference that a tank-to-tank coupling k sets up between cores locked in quadrature, in Hz.

    Each coil's current is the other tank's voltage over j w L, so the emf it induces is k times that
    voltage, 90 degrees off this tank's own. In series with the coil it acts as a node current k Q times the
    tank current in quadrature, which moves the tank by f0 k / 2 (Adler). The two tanks move opposite ways.
    """
    return frequency * abs(k)


def amplitude_error(amplitude_difference, amplitude, lock_range_hz, reference_hz, coefficient):
    """Quadrature error from the I/Q amplitude difference, in degrees.

    A Monte Carlo probe found the error to follow the relative amplitude difference more than the frequency
    offset; we scale its coefficient (degrees per unit relative difference) with the lock range it was found at.
    """
    if amplitude <= 0:
        raise EquationError("amplitude must be positive")
    return coefficient * abs(amplitude_difference) / amplitude * reference_hz / lock_range_hz
