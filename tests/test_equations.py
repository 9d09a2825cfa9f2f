import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq
from scipy.special import iv

from micqo.coil import model
from micqo.coil.geometry import CoilGeometry
from micqo.equations import area, coupling, noise
from micqo.equations.limits import Constraint, ConstraintError, worst, worst_by_name
from micqo.equations.lookup import Line, Trapezoid
from micqo.equations.oscillator import (EquationError, base_collector_forward, collector_emitter_peak,
                                        degenerated_gm, emitter_lift, envelope_time, loop_gain, split_threshold,
                                        stiff_lift, switching_amplitude, switching_fundamental, tail_voltage,
                                        thermal_voltage)
from micqo.equations.tank import (GRID, CoilResponse, Node, choose_varactor, describing_capacitance,
                                  junction_capacitance, resonance, tuning_ratio_needed, varactor_ratio)

VT = 0.025865  # V at 27 C


def test_thermal_voltage():
    assert thermal_voltage(27.0) == pytest.approx(VT, rel=1e-4)
    assert thermal_voltage(125.0) / thermal_voltage(-40.0) == pytest.approx(398.15 / 233.15, rel=1e-9)


# SWITCHING PAIR
def test_fundamental_limits_and_quadrature():
    assert switching_fundamental(1e-3) == pytest.approx(1e-3, rel=1e-4)
    assert switching_fundamental(200.0) == pytest.approx(4 / math.pi, rel=1e-3)
    exact = 2 / math.pi * quad(lambda t: math.tanh(2.0 * math.cos(t)) * math.cos(t), 0, math.pi)[0]
    assert switching_fundamental(2.0) == pytest.approx(exact, rel=1e-4)
    with pytest.raises(EquationError):
        switching_fundamental(-1.0)


def test_lifts_against_bessel():
    assert stiff_lift(3.0) == pytest.approx(math.log(iv(0, 3.0)), rel=1e-9)
    exact = quad(lambda t: math.log(math.cosh(3.0 * math.cos(t))), 0, math.pi)[0] / math.pi
    assert emitter_lift(3.0) == pytest.approx(exact, rel=1e-4)
    assert emitter_lift(3.0) < stiff_lift(3.0)  # Jensen: the held tail lifts less than a stiff node


# START-UP
def test_loop_gain_by_hand():
    assert loop_gain(0.024, 0.6, 200.0) == pytest.approx(2.88, rel=1e-12)
    assert degenerated_gm(0.04, 25.0) == pytest.approx(0.02, rel=1e-12)


# AMPLITUDE
def test_full_switching_amplitude():
    # Far above start-up the pair switches fully: A = (2/pi) I R_diff.
    amplitude = switching_amplitude(400.0, 1.25e-3, 1.0, VT)
    assert amplitude == pytest.approx(2 / math.pi * 1.25e-3 * 400.0, rel=0.02)
    assert amplitude < 2 / math.pi * 1.25e-3 * 400.0


def test_amplitude_below_start_is_zero():
    # loop gain gm n Rp with gm = I/(2 Vt) per transistor at rest and Rp = R_diff / 2
    r_diff = 0.99 * 4 * VT / (1.25e-3 * 0.5)
    assert switching_amplitude(r_diff, 1.25e-3, 0.5, VT) == 0.0
    assert switching_amplitude(r_diff * 1.03, 1.25e-3, 0.5, VT) > 0.0


def test_degeneration_lowers_amplitude():
    plain = switching_amplitude(300.0, 1.25e-3, 0.5, VT)
    assert switching_amplitude(300.0, 1.25e-3, 0.5, VT, resistance=30.0) < plain
    with pytest.raises(EquationError):
        switching_amplitude(300.0, 0.0, 0.5, VT)


# DIVIDER AND HEADROOM
def test_vce_peak_by_hand():
    lift = VT * math.log(iv(0, 7.0))
    expected = 1.2 + 0.3 - (1.1 - 0.85 + lift)
    assert collector_emitter_peak(1.2, 0.6, 1.1, 0.85, VT, 7.0) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.1174, abs=2e-4)


def test_base_collector_at_trough():
    assert base_collector_forward(1.2, 0.6, 1.1, 0.6) == pytest.approx(0.38, rel=1e-9)
    # a larger divider ratio drives the base higher at the trough
    assert base_collector_forward(1.2, 0.6, 1.1, 0.7) > base_collector_forward(1.2, 0.6, 1.1, 0.6)


def test_tail_voltage_by_hand():
    expected = 1.1 - 0.85 + VT * emitter_lift(4.0) - 1.25e-3 * 100.0
    assert tail_voltage(1.1, 0.85, VT, 4.0, 1.25e-3, 100.0) == pytest.approx(expected, rel=1e-12)


# SPLIT
def test_split_threshold_large_drive():
    # For a fully switched pair l'(x) -> 2/pi, so the threshold tends to Vt (2x/pi - 1).
    assert split_threshold(VT, 100.0) == pytest.approx(VT * (200 / math.pi - 1), rel=2e-3)
    assert split_threshold(VT, 0.5) == 0.0


@pytest.mark.parametrize("corner, temp, amplitude, review", [
    ("slow", 125.0, 0.383, 0.036), ("typ", 27.0, 0.525, 0.080), ("fast", -40.0, 0.663, 0.120)])
def test_split_threshold_against_review(corner, temp, amplitude, review):
    # The plan's later review gives about 36, 80 and 120 mV for the probe's amplitudes at n of 0.6.
    vt = thermal_voltage(temp)
    assert split_threshold(vt, 0.6 * amplitude / (2 * vt)) == pytest.approx(review, rel=0.15)


def test_envelope_time():
    assert envelope_time(10.0, 4.17e9) == pytest.approx(20 / (2 * math.pi * 4.17e9), rel=1e-12)


# TANK
def test_describing_capacitance():
    assert describing_capacitance(lambda v: 50e-15, 1.2, 0.3) == pytest.approx(50e-15, rel=1e-9)
    # C = C0 + k v stores q = C0 v + k v^2/2, whose fundamental gives C0 + k * rest exactly
    assert describing_capacitance(lambda v: 50e-15 + 10e-15 * v, 1.2, 0.3) == pytest.approx(62e-15, rel=1e-6)


class IdealCoil:
    def __init__(self, inductance, resistance):
        self.l = inductance
        self.r = resistance

    def impedance(self, frequency):
        return complex(self.r, 2 * math.pi * frequency * self.l)

    def inductance(self, frequency):
        return self.l


def test_resonance_of_a_series_rl_tank():
    coil = IdealCoil(1.5e-9, 2.0)
    tank = resonance(coil, Node(1.6e-12, 0.0), across=0.2e-12)
    capacitance = 1.0e-12
    # series R-L in parallel with C: w^2 = 1/(L C) - (R/L)^2, Rp = L / (R C)
    omega = math.sqrt(1 / (coil.l * capacitance) - (coil.r / coil.l) ** 2)
    assert tank.frequency == pytest.approx(omega / (2 * math.pi), rel=1e-5)
    assert tank.r_diff == pytest.approx(coil.l / (coil.r * capacitance), rel=1e-4)


def test_tuning_ratio():
    assert tuning_ratio_needed(200e6, 4.17e9) == pytest.approx((4.27 / 4.07) ** 2, rel=1e-12)
    assert varactor_ratio(1e-12, 0.5e-12, 0.2e-12) == pytest.approx(1.5 / 1.2, rel=1e-12)


def test_dr9_rejects_the_emitter_base_junction():
    # DR-9: Nx = 10 with the kit's me = 0.12 and pe = 0.92 gives 22.5 fF at 0 V and 20.6 fF at 1.2 V reverse.
    cje, cbeo = 8.418e-15 * 2.5 ** 0.975, 8.0e-16 * 2.5 ** 0.975
    largest = junction_capacitance(cje, 0.92, 0.12, cbeo, 0.0)
    smallest = junction_capacitance(cje, 0.92, 0.12, cbeo, 1.2)
    assert largest == pytest.approx(22.5e-15, rel=0.01)
    assert smallest == pytest.approx(20.6e-15, rel=0.01)
    needed = tuning_ratio_needed(200e6, 4.17e9)
    assert largest / smallest == pytest.approx(1.095, abs=0.002) and largest / smallest < needed
    assert choose_varactor({"eb": (largest / smallest, 0.1), "mos": (3.2, 1.0)}, needed) == "mos"

    # a textbook junction grading would have picked the junction
    textbook = junction_capacitance(cje, 0.92, 0.33, cbeo, 0.0) / junction_capacitance(cje, 0.92, 0.33, cbeo, 1.2)
    assert choose_varactor({"eb": (textbook, 0.1), "mos": (3.2, 1.0)}, needed) == "eb"
    assert choose_varactor({"eb": (1.05, 0.1), "mos": (1.06, 1.0)}, needed) is None


@pytest.mark.parametrize("options, expected", [
    ({"a": (2.0, 1.0), "b": (2.0, 2.0)}, "a"), ({"a": (2.0, 2.0), "b": (2.0, 1.0)}, "b")])
def test_smaller_varactor_wins_both_orders(options, expected):
    assert choose_varactor(options, 1.5) == expected


# COUPLING
def test_dr5_phase_error():
    # DR-5: a lock range of twice the mismatch gives 15 degrees
    assert coupling.phase_error(10e6, 20e6) == pytest.approx(15.0, rel=1e-9)
    assert coupling.phase_error(30e6, 20e6) == 90.0
    # and 2 degrees needs f_L of 1/sin(4 degrees) = 14.3 times the mismatch, 20 MHz for 1.4 MHz
    assert coupling.lock_range_needed(1.4e6, 2.0) == pytest.approx(1.4e6 * 14.336, rel=1e-3)
    assert coupling.phase_error(1.4e6, coupling.lock_range_needed(1.4e6, 2.0)) == pytest.approx(2.0, rel=1e-9)


def test_lock_range_by_hand():
    value = coupling.lock_range(4.0e9, 10.0, 20.0, 180.0, 0.333, 0.0217, 180.0, 0.82)
    assert value == pytest.approx(4.0e9 / 20 * (0.333 + 0.0217 * 20.0), rel=1e-12)
    assert value == pytest.approx(153.4e6, rel=1e-3)
    assert coupling.lock_range(4.0e9, 10.0, 20.0, 360.0, 0.333, 0.0217, 180.0, 0.82) \
        == pytest.approx(value * 0.5 ** 0.82, rel=1e-12)
    assert coupling.lock_range(4.0e9, 10.0, 10.0, 180.0, 0.333, 0.0217, 180.0, 0.82) < value \
        < coupling.lock_range(4.0e9, 10.0, 21.0, 180.0, 0.333, 0.0217, 180.0, 0.82)
    assert coupling.lock_range(4.0e9, 20.0, 20.0, 180.0, 0.333, 0.0217, 180.0, 0.82) == pytest.approx(value / 2, rel=1e-12)
    for q, impedance, r_e in ((0.0, 20.0, 180.0), (10.0, 0.0, 180.0), (10.0, -5.0, 180.0), (10.0, 20.0, 0.0)):
        with pytest.raises(EquationError):
            coupling.lock_range(4.0e9, q, impedance, r_e, 0.333, 0.0217, 180.0, 0.82)


def test_tank_mismatch_one_femtofarad():
    # 1 fF on a 1.46 pF tank at 4.17 GHz is about 1.4 MHz
    assert coupling.tank_mismatch(4.17e9, 1.46e-12, 1e-15) == pytest.approx(1.428e6, rel=1e-3)


# PHASE NOISE
def test_leeson_by_hand():
    kelvin = 300.15
    expected = 10 * math.log10(2 * 3 * 1.380649e-23 * kelvin / 3.4e-4 * (4.17e9 / (2 * 8 * 1e6)) ** 2)
    assert noise.leeson(4.17e9, 1e6, 8.0, 3.0, 3.4e-4, 27.0) == pytest.approx(expected, abs=1e-9)
    assert -114 < expected < -112
    assert noise.tank_power(0.5, 400.0) == pytest.approx(0.25 / 800, rel=1e-12)


def test_tail_noise_through_pushing():
    # SR-3: 400 pA/rtHz at 20 MHz/mA gives -105 dBc/Hz at 1 MHz
    assert noise.modulation_noise(20e6 / 1e-3, 400e-12, 1e6) == pytest.approx(-104.95, abs=0.01)
    assert noise.combine(-110.0, -110.0) == pytest.approx(-110 + 10 * math.log10(2), abs=1e-9)


def test_paper_figure_of_merit():
    # The reference paper: -116 dBc/Hz at 1 MHz, 4.17 GHz, 3 V and 3.2 mA give -179 dBc/Hz.
    fom = noise.figure_of_merit(-116.0, 4.17e9, 1e6, 3.0 * 3.2)
    assert round(fom) == -179
    assert fom == pytest.approx(-178.58, abs=0.01)


# AREA AND COUPLING OF PLACED COILS
def test_dipole_coupling_by_hand():
    from micqo.coil.geometry import CoilGeometry

    geometry = CoilGeometry(8.0, 2.1, 165.7, 2)
    turns = area.turn_area(geometry)
    apothems = [(165.7 / 2 + 4.0) * 1e-6, (165.7 / 2 + 10.1 + 4.0) * 1e-6]
    assert turns == pytest.approx(sum(8 * a * a * math.tan(math.pi / 8) for a in apothems), rel=1e-12)
    k = area.dipole_coupling(geometry, 1.46e-9, 600.0)
    assert k == pytest.approx(4e-7 * math.pi * turns ** 2 / (4 * math.pi * 600e-6 ** 3) / 1.46e-9, rel=1e-12)
    assert area.dipole_coupling(geometry, 1.46e-9, 1200.0) == pytest.approx(k / 8, rel=1e-12)


def test_mim_area_by_hand():
    # 1.5 fF/um2 and 40 aF/um: a 40 um square holds 2400 + 6.4 fF
    assert area.mim_area(2406.4e-15, 1.5e-15, 40e-18) == pytest.approx(1600.0, rel=1e-9)
    assert area.mim_area(0.0, 1.5e-15) == 0.0


# CONSTRAINTS
def test_constraint_margins_and_senses():
    assert Constraint("a", 3.03, 3.0, "min").met
    assert not Constraint("a", 2.97, 3.0, "min").met
    assert Constraint("a", 1.485, 1.5, "max").met
    assert not Constraint("a", 1.515, 1.5, "max").met
    with pytest.raises(ConstraintError):
        Constraint("a", 1.0, 1.0, "least")


@pytest.mark.parametrize("values, expected", [((0.5, 0.2), "slow"), ((0.2, 0.5), "fast")])
def test_worst_pick_both_orders(values, expected):
    constraints = [Constraint("amplitude", values[0], 0.1, "min", "fast"),
                   Constraint("amplitude", values[1], 0.1, "min", "slow")]
    assert worst(constraints).corner == ("slow" if values == (0.5, 0.2) else "fast")
    assert worst(reversed(constraints)).corner == worst(constraints).corner
    assert worst_by_name(constraints)["amplitude"].corner == worst(constraints).corner
    with pytest.raises(ConstraintError):
        worst([])


# TABLE READS, TO THE BIT
def test_line_reads_as_np_interp():
    points = np.array([0.0, 0.25, 0.3, 1.0, 2.5, 2.6, 4.0])
    values = np.array([1.5, -2.0, 3.25, 3.25, 0.1, 7.0, -1e-3])
    line = Line(points, values)
    probes = np.concatenate([np.linspace(-1.0, 5.0, 2001), points, np.nextafter(points, 10.0)])
    for x in probes.tolist():
        assert line(x) == np.interp(x, points, values), x
    assert math.isnan(line(math.nan))


def test_trapezoid_as_np_trapezoid():
    theta = np.linspace(0.0, math.pi, 721)
    integrate = Trapezoid(theta)
    for x in (0.3, 7.0):
        samples = np.log(np.cosh(x * np.cos(theta)))
        assert integrate(samples) == np.trapezoid(samples, theta)


def _grid_read(z, frequency):
    return complex(np.interp(frequency, GRID, z.real), np.interp(frequency, GRID, z.imag))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_coil_response_reads_the_whole_grid_solve(order):
    # Points solved one at a time, shared by both span margins, read as np.interp reads the solved grid.
    coils = [(CoilGeometry(9.0, 2.1, 250.0), 27.0, "target"), (CoilGeometry(12.0, 2.1, 276.5), 125.0, "max")]
    frequencies = [GRID[0], 3.61e9, GRID[40], 4.1703e9, 4.2e9, GRID[-1]]
    for index in order:
        geometry, temp, sheet = coils[index]
        whole = model.differential_impedance(geometry, GRID, temp, True, sheet)
        for scale in (1.02, 1.0, 0.98):
            response = CoilResponse(geometry, temp, sheet, scale)
            for frequency in frequencies:
                assert response.impedance(frequency) == _grid_read(whole * scale, frequency)
    with pytest.raises(EquationError):
        response.impedance(7e9)


def test_self_resonance_as_the_whole_grid_scan():
    geometry = CoilGeometry(9.0, 2.1, 250.0)
    grid = np.geomspace(1e8, 1e12, 240)
    reactance = model.differential_impedance(geometry, grid).imag
    i = next(i for i in range(len(grid) - 1) if reactance[i] > 0 and reactance[i + 1] <= 0)
    expected = brentq(lambda f: model.differential_impedance(geometry, f).imag, grid[i], grid[i + 1], xtol=1.0,
                      rtol=1e-10)
    assert model.self_resonance(geometry, points=240) == expected
    assert model.self_resonance(geometry, high=grid[i], points=i + 1) is None
