import math

from micqo.equations.oscillator import BOLTZMANN, EquationError


def leeson(frequency, offset, q, noise_factor, power, temp):
    """Phase noise of the tank in dBc/Hz: 10 log(2 F k T / P (f0 / (2 Q df))^2), inside the flicker corner."""
    if min(frequency, offset, q, noise_factor, power) <= 0:
        raise EquationError("Leeson needs a positive frequency, offset, Q, noise factor and power")
    kelvin = temp + 273.15
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * kelvin / power * (frequency / (2 * q * offset)) ** 2)


def tank_power(amplitude, r_diff):
    """Power lost in the tank at a differential peak amplitude, in W."""
    return amplitude ** 2 / (2 * r_diff)


def modulation_noise(pushing, noise_current, offset):
    """Phase noise in dBc/Hz from a current noise (A/rtHz) through a frequency pushing (Hz/A)."""
    deviation = pushing * noise_current  # Hz/rtHz
    if deviation == 0:
        return -math.inf
    return 10 * math.log10(deviation ** 2 / (2 * offset ** 2))


def combine(*levels):
    """Sum of phase noise contributions given in dBc/Hz."""
    total = sum(10 ** (level / 10) for level in levels if level != -math.inf)
    if total <= 0:
        raise EquationError("no noise to combine")
    return 10 * math.log10(total)


def figure_of_merit(phase_noise, frequency, offset, power_mw):
    """Oscillator FOM = L(df) - 20 log(f0/df) + 10 log(P / 1 mW), in dBc/Hz."""
    return phase_noise - 20 * math.log10(frequency / offset) + 10 * math.log10(power_mw)
