import math

import numpy as np
import pytest

from micqo.bench import figures
from micqo.bench.measure import WaveError, mean_over, phase, read_wave, rising, tank

STEP = 2e-12  # s, sample step
F0 = 4.0e9  # Hz
PEAK = 0.6  # V
CYCLES = 100


# WAVEFORMS
def _time(frequency=F0, cycles=CYCLES):
    # we stop one sample short of the last whole period, so every crossing is clear
    return np.arange(int(round(cycles / frequency / STEP))) * STEP


def _sine(time, frequency=F0, peak=PEAK, lag=0.0, envelope=None):
    """Tank voltage; lag in degrees, positive lags."""
    signal = peak * np.sin(2 * math.pi * frequency * time - math.radians(lag))
    return signal if envelope is None else signal * envelope


def _wave(frequency=F0, lag=90.0, peak_i=PEAK, peak_q=PEAK, envelope=None, frequency_q=None):
    time = _time(frequency)
    return {"time": time, "vi": _sine(time, frequency, peak_i, envelope=envelope),
            "vq": _sine(time, frequency_q or frequency, peak_q, lag, envelope)}


def _tune_wave(frequency, supply=3.0e-3, reference=0.35e-3):
    wave = _wave(frequency)
    wave["isupply"] = np.full_like(wave["time"], supply)
    wave["iref"] = np.full_like(wave["time"], reference)
    return wave


def _dead_tune_wave():
    # I never starts; its supply current must not count
    wave = _tune_wave(4.4e9, supply=5.0e-3)
    wave["vi"] = wave["vi"] * 1e-3
    return wave


def _write(path, wave):
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    text = [" ".join(names)] + [" ".join(repr(float(value)) for value in row) for row in rows]
    path.write_text("\n".join(text) + "\n")


def _last_cycles(time, frequency=F0, cycles=40):
    # start of the last whole cycles
    return (time[-1] // (1 / frequency) - cycles) / frequency


# CROSSINGS
def test_rising_interpolates_the_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert rising(time, np.array([-1.0, 1.0, 3.0, -1.0])) == pytest.approx([0.5])


@pytest.mark.parametrize("frequency", [4.0e9, 3.7e9, 4.4e9])
def test_frequency_from_crossings(frequency):
    time = _time(frequency)
    result = tank(time, _sine(time, frequency))
    assert result.good
    assert result.frequency == pytest.approx(frequency, rel=1e-4)


def test_amplitude_is_the_sine_peak():
    time = _time()
    result = tank(time, _sine(time))
    assert result.amplitude == pytest.approx(PEAK, abs=1e-3)
    assert result.spread < 1e-3
    assert len(result.crossings) == 41


# ENVELOPE SPREAD
def _one_tall_cycle(rise):
    # one cycle of the last 40 stands taller by rise; spread is rise / (1 + rise / 40)
    time = _time()
    cycle = np.floor(time * F0)
    return time, _sine(time, envelope=np.where(cycle == CYCLES - 20, 1 + rise, 1.0))


@pytest.mark.parametrize("rise, settled", [(0.049, True), (0.051, False)])
def test_spread_limit(rise, settled):
    time, signal = _one_tall_cycle(rise)
    result = tank(time, signal)
    assert result.started
    assert bool(result.settled) is settled
    assert result.spread == pytest.approx(rise / (1 + rise / 40), abs=1e-6)


# AMPLITUDE FLOOR
@pytest.mark.parametrize("peak, started", [(0.0502, True), (0.0498, False)])
def test_amplitude_floor(peak, started):
    time = _time()
    result = tank(time, _sine(time, peak=peak))
    assert bool(result.started) is started
    assert result.amplitude == (pytest.approx(peak, abs=1e-4) if started else 0.0)
    assert result.frequency == (pytest.approx(F0, rel=1e-4) if started else 0.0)


def test_amplitude_figure_near_floor():
    assert figures.amplitude(_wave(peak_i=0.0502, peak_q=0.0502))["vdiff_pk"] > 0.05
    assert figures.amplitude(_wave(peak_i=0.0502, peak_q=0.0498))["vdiff_pk"] == 0.0


# PHASE
@pytest.mark.parametrize("lag, error, sense", [
    (88.0, 2.0, 1),
    (-88.0, 2.0, -1),
    (92.0, 2.0, 1),
    (-92.0, 2.0, -1),
    (2.0, 88.0, 1),
    (-2.0, 88.0, -1),
    (178.0, 88.0, 1),
    (-178.0, 88.0, -1),
])
def test_phase_error_and_sense(lag, error, sense):
    result = figures.iq(_wave(lag=lag))
    assert result["locked"] == 1
    assert result["error_deg"] == pytest.approx(error, abs=0.05)
    assert result["sense"] == sense
    assert result["phase_deg"] == pytest.approx(lag, abs=0.05)


def test_lead_and_lag_told_apart():
    lag = figures.iq(_wave(lag=88.0))
    lead = figures.iq(_wave(lag=-88.0))
    assert lag["error_deg"] == pytest.approx(lead["error_deg"], abs=1e-6)
    assert (lag["sense"], lead["sense"]) == (1, -1)
    assert lag["phase_deg"] > 0 > lead["phase_deg"]


def test_phase_in_step_gives_90():
    result = figures.iq(_wave(lag=0.0))
    assert result["error_deg"] == pytest.approx(90.0, abs=0.05)
    assert result["phase_deg"] == pytest.approx(0.0, abs=0.05)


def test_phase_in_antiphase_gives_90():
    result = figures.iq(_wave(lag=180.0))
    assert result["error_deg"] == pytest.approx(90.0, abs=0.05)
    assert abs(result["phase_deg"]) == pytest.approx(180.0, abs=0.05)


# PHASE SWING
def _jittered_q(time, step):
    # Q lags by 88 +/- step, alternating each cycle; the lag changes at Q's peaks
    cycle = np.floor(time * F0 + 0.5)
    lag = 88.0 + step * np.where(cycle % 2 == 0, 1.0, -1.0)
    return PEAK * np.sin(2 * math.pi * F0 * time - np.radians(lag))


@pytest.mark.parametrize("step, locked", [(2.4, True), (2.6, False)])
def test_phase_swing_limit(step, locked):
    time = _time()
    i = tank(time, _sine(time))
    q = tank(time, _jittered_q(time, step))
    assert i.good and q.good
    result = phase(i, q)
    assert result.swing == pytest.approx(2 * step, abs=0.02)
    assert bool(result.locked) is locked
    assert result.error == (pytest.approx(2.0, abs=0.05) if locked else 90.0)
    assert result.sense == (1 if locked else 0)


# FAILING VALUES
def _decay(time):
    # 20 % down over the last 40 cycles
    start = _last_cycles(time)
    return np.exp(-np.clip(time - start, 0, None) * F0 / 40 * math.log(1 / 0.8))


def _squeg(time):
    return 1 + 0.3 * np.sin(2 * math.pi * F0 / 25 * time)


@pytest.mark.parametrize("case", ["never starts", "decays", "squegs"])
def test_failing_tank_gives_failing_values(case):
    time = _time()
    if case == "never starts":
        wave = _wave(peak_i=1e-3, peak_q=1e-3)
    else:
        envelope = _decay(time) if case == "decays" else _squeg(time)
        wave = _wave(envelope=envelope)
        assert tank(time, wave["vi"]).spread > 0.05
    assert figures.amplitude(wave)["vdiff_pk"] == 0.0
    result = figures.iq(wave)
    assert result["error_deg"] == 90.0
    assert result["sense"] == 0
    assert result["locked"] == 0
    assert result["f_ghz"] == 0.0


def test_unlocked_tanks_give_90():
    wave = _wave(frequency_q=4.05e9)
    time = wave["time"]
    assert tank(time, wave["vi"]).good and tank(time, wave["vq"]).good
    result = figures.iq(wave)
    assert result["error_deg"] == 90.0
    assert result["sense"] == 0
    assert result["locked"] == 0


def test_failing_phase_values():
    time = _time()
    dead = tank(time, _sine(time, peak=1e-3))
    result = phase(tank(time, _sine(time)), dead)
    assert (result.locked, result.error, result.sense) == (False, 90.0, 0)
    assert math.isnan(result.phase)


# SMALLER AND LARGER
@pytest.mark.parametrize("peak_i, peak_q", [(0.6, 0.5), (0.5, 0.6)])
def test_amplitude_takes_the_smaller_tank(peak_i, peak_q):
    result = figures.amplitude(_wave(peak_i=peak_i, peak_q=peak_q))
    assert result["vdiff_pk"] == pytest.approx(0.5, abs=1e-3)
    assert result["vdiff_i"] == pytest.approx(peak_i, abs=1e-3)
    assert result["vdiff_q"] == pytest.approx(peak_q, abs=1e-3)


def _stress_wave(peak_name):
    # every vector low, one peak of 2.5 on peak_name
    time = np.arange(10) * STEP
    wave = {"time": time}
    for group in (figures.VCE, figures.VEB, figures.VGS, figures.VGB, figures.IC):
        for index, name in enumerate(group):
            wave[name] = np.full_like(time, 0.1 * (index + 1))
    wave[peak_name] = np.where(np.arange(10) == 4, 2.5, 0.1)
    return wave


@pytest.mark.parametrize("name", figures.VCE)
def test_vce_peak_on_any_vector(name):
    assert figures.vce(_stress_wave(name))["peak_v"] == pytest.approx(2.5)


@pytest.mark.parametrize("name", [figures.VEB[0], figures.VEB[3]])
def test_veb_peak_on_any_vector(name):
    assert figures.vce(_stress_wave(name))["veb_reverse_v"] == pytest.approx(2.5)


@pytest.mark.parametrize("name", [figures.VGS[3], figures.VGB[1]])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_varactor_takes_the_larger_magnitude(name, sign):
    wave = _stress_wave(figures.VCE[0])
    wave[name] = np.where(np.arange(10) == 4, sign * 1.8, 0.0)
    assert figures.vce(wave)["vgs_varactor_v"] == pytest.approx(1.8)


def test_ic_stripe_in_milliampere():
    wave = _stress_wave(figures.VCE[0])
    for name in figures.IC:
        wave[name] = np.full(10, 1.0e-3)
    wave["ic_in"] = np.full(10, 2.0e-3)
    assert figures.vce(wave)["ic_stripe_ma"] == pytest.approx(2.0)


# TUNE
@pytest.mark.parametrize("f_vctrl0, f_vctrl12", [(4.0e9, 4.4e9), (4.4e9, 4.0e9)])
def test_tune_frequencies_in_both_orders(f_vctrl0, f_vctrl12):
    result = figures.tune(_tune_wave(f_vctrl0), _tune_wave(f_vctrl12))
    assert result["f_low_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert result["f_high_ghz"] == pytest.approx(4.4, rel=1e-4)
    assert result["range_mhz"] == pytest.approx(400.0, rel=1e-3)
    assert result["f_vctrl0_ghz"] == pytest.approx(f_vctrl0 / 1e9, rel=1e-4)
    assert result["f_vctrl12_ghz"] == pytest.approx(f_vctrl12 / 1e9, rel=1e-4)


def test_tune_core_current_with_reference():
    result = figures.tune(_tune_wave(4.0e9), _tune_wave(4.4e9))
    assert result["icore_ma"] == pytest.approx(3.35, abs=1e-9)


@pytest.mark.parametrize("supply_low, supply_high", [(3.0e-3, 3.2e-3), (3.2e-3, 3.0e-3)])
def test_tune_core_current_takes_the_larger_end(supply_low, supply_high):
    result = figures.tune(_tune_wave(4.0e9, supply_low), _tune_wave(4.4e9, supply_high))
    assert result["icore_ma"] == pytest.approx(3.55, abs=1e-9)


def test_tune_core_current_averages_ripple():
    low = _tune_wave(F0)
    low["isupply"] = 3.0e-3 + 0.5e-3 * np.sin(2 * math.pi * 2 * F0 * low["time"] + 0.3)
    result = figures.tune(low, _tune_wave(4.4e9, supply=2.0e-3))
    assert result["icore_ma"] == pytest.approx(3.35, abs=1e-6)


def test_tune_failing_end():
    result = figures.tune(_tune_wave(4.0e9), _dead_tune_wave())
    assert result["f_low_ghz"] == 0.0
    assert result["f_high_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert result["range_mhz"] == 0.0
    assert result["icore_ma"] == pytest.approx(3.35, abs=1e-9)


def test_mean_over_ripple_window():
    time = _time()
    window = (10 / F0, 50 / F0)
    ripple = 3.0e-3 + 0.5e-3 * np.sin(2 * math.pi * 2 * F0 * time + 0.3)
    assert mean_over(time, ripple, window) == pytest.approx(3.0e-3, abs=1e-9)
    with pytest.raises(WaveError):
        mean_over(time, ripple, (0.0, 2 * time[-1]))


# WAVEFORM FILE
def test_read_wave_round_trip(tmp_path):
    wave = _wave()
    path = tmp_path / "wave.txt"
    _write(path, wave)
    back = read_wave(path)
    assert list(back) == ["time", "vi", "vq"]
    for name in wave:
        np.testing.assert_array_equal(back[name], wave[name])


def test_read_wave_lowers_names(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" TIME VI\n 0.0e+00 1.0e-01\n 2.0e-12 2.0e-01\n 4.0e-12 3.0e-01\n")
    assert set(read_wave(path)) == {"time", "vi"}


@pytest.mark.parametrize("text", [
    None,
    "",
    "time vi\n0.0 1.0\n2e-12 abc\n4e-12 3.0\n",
    "time vi vq\n0.0 1.0 2.0\n2e-12 1.0\n4e-12 3.0 1.0\n",
    "time vi\n0.0 1.0\n2e-12 nan\n4e-12 3.0\n",
    "time vi\n0.0 1.0\n2e-12 inf\n4e-12 3.0\n",
    "time vi\n0.0 1.0\n4e-12 2.0\n2e-12 3.0\n",
    "time vi\n0.0 1.0\n0.0 2.0\n2e-12 3.0\n",
    "time vi\n0.0 1.0\n",
], ids=["missing", "empty", "not a number", "missing field", "nan", "inf", "time falls",
        "time stands", "one row"])
def test_read_wave_bad_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaveError):
        read_wave(path)


def test_missing_vector_raises():
    wave = _wave()
    del wave["vq"]
    with pytest.raises(WaveError):
        figures.amplitude(wave)


# COMMAND LINE
def test_main_missing_wave(tmp_path, capsys):
    assert figures.main(["figures.py", "amplitude", str(tmp_path)]) != 0
    assert "wave.txt" in capsys.readouterr().err


def test_main_garbled_wave(tmp_path, capsys):
    (tmp_path / "wave.txt").write_text("time vi vq\n0.0 0.1 0.2\n2e-12 0.1\n4e-12 x 0.2\n")
    assert figures.main(["figures.py", "amplitude", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_main_good_wave(tmp_path, capsys):
    _write(tmp_path / "wave.txt", _wave())
    assert figures.main(["figures.py", "amplitude", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("vdiff_pk = ")
    assert float(out[0].split("=")[1]) == pytest.approx(PEAK, abs=1e-3)


def test_main_tune_missing_high_end(tmp_path):
    _write(tmp_path / "wave_low.txt", _tune_wave(4.0e9))
    assert figures.main(["figures.py", "tune", str(tmp_path)]) != 0


def test_main_bad_arguments(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["figures.py", "nobench", "."]) == 2
    assert figures.main(["figures.py", "amplitude"]) == 2


# SWEEP
SWEEP_START = 10e-9  # s, VCTRL starts to ramp
SWEEP_END = 40e-9


def _sweep_wave(lag=89.0, drift=0.0):
    """I and Q through a VCTRL ramp, 4.0 to 4.4 GHz; Q slides by drift Hz after the middle."""
    time = np.arange(int(round(SWEEP_END / STEP))) * STEP
    ramp = 1.2 * np.clip((time - SWEEP_START) / (SWEEP_END - SWEEP_START), 0, 1)
    frequency = F0 + 0.4e9 * ramp / 1.2
    theta = 2 * math.pi * np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * STEP)])
    middle = (SWEEP_START + SWEEP_END) / 2
    slide = 2 * math.pi * drift * np.clip(time - middle, 0, None)
    return {"time": time, "vi": PEAK * np.sin(theta),
            "vq": PEAK * np.sin(theta - math.radians(lag) - slide), "ramp": ramp}


@pytest.mark.parametrize("lag", [89.0, -89.0])
def test_sweep_in_quadrature(lag):
    result = figures.sweep(_sweep_wave(lag=lag))
    assert result["error_deg"] == pytest.approx(1.0, abs=0.1)
    assert result["points"] >= 10


def test_sweep_drifting_out_of_lock():
    result = figures.sweep(_sweep_wave(lag=90.0, drift=50e6))
    assert result["error_deg"] == 90.0
    assert result["points"] > 0


def test_sweep_dead_tank():
    wave = _sweep_wave()
    wave["vq"] = wave["vq"] * 1e-3
    assert figures.sweep(wave)["error_deg"] == 90.0


def test_sweep_ramp_that_never_moves():
    wave = _sweep_wave()
    wave["ramp"] = np.zeros_like(wave["time"])
    with pytest.raises(WaveError):
        figures.sweep(wave)
