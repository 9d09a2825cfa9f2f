import math

import numpy as np
import pytest

from micqo.bench import study
from micqo.bench.run import Result
from micqo.bench.study import Figures, StudyError, chosen_step, deck_cycles, deviation, settling_cycles
from micqo.cli import main

STEP = 2e-12  # s, sample step
F0 = 4.17e9  # Hz, the nominal frequency, so cycles count as the decks count them
PEAK = 0.6  # V
REFERENCE = Figures(4.0e9, 0.5, 1.0)


def _case(frequency=0.0, amplitude=0.0, error=0.0):
    """Figures off the reference by the given shares of each tolerance."""
    return Figures(REFERENCE.frequency * (1 + frequency * study.FREQUENCY),
                   REFERENCE.amplitude * (1 + amplitude * study.AMPLITUDE), REFERENCE.error + error * study.ERROR_DEG)


# TOLERANCES
@pytest.mark.parametrize("index, name", [(0, "frequency"), (1, "amplitude"), (2, "error")])
def test_deviation_as_share_of_tolerance(index, name):
    shares = deviation(_case(**{name: 0.5}), REFERENCE)
    assert shares[index] == pytest.approx(0.5)
    assert sum(shares) == pytest.approx(0.5)


def test_deviation_of_a_dead_reference():
    with pytest.raises(StudyError, match="did not oscillate"):
        deviation(REFERENCE, Figures(0.0, 0.0, 90.0))


# TIME-STEP CHOICE
@pytest.mark.parametrize("name", ["frequency", "amplitude", "error"])
def test_step_just_past_each_limit(name):
    pairs = {(("typ", 0.0), 4e-12): (_case(**{name: 0.99}), REFERENCE),
             (("typ", 0.0), 5e-12): (_case(**{name: 1.01}), REFERENCE)}
    assert chosen_step(pairs) == 4e-12


@pytest.mark.parametrize("order", [("typ", "slow"), ("slow", "typ")])
def test_step_held_by_the_worst_case_in_both_orders(order):
    worst, easy = order
    pairs = {}
    for step, share in ((4e-12, 0.5), (5e-12, 1.5)):
        pairs[((worst, 0.0), step)] = (_case(frequency=share), REFERENCE)
        pairs[((easy, 0.0), step)] = (REFERENCE, REFERENCE)
    assert chosen_step(pairs) == 4e-12


def test_step_stops_at_the_first_failure():
    # a larger step that passes again does not count once a smaller one failed
    pairs = {(("typ", 0.0), 3e-12): (REFERENCE, REFERENCE),
             (("typ", 0.0), 4e-12): (_case(error=2.0), REFERENCE),
             (("typ", 0.0), 5e-12): (REFERENCE, REFERENCE)}
    assert chosen_step(pairs) == 3e-12


def test_step_smallest_fails():
    with pytest.raises(StudyError, match="even 3 ps"):
        chosen_step({(("typ", 0.0), 3e-12): (_case(amplitude=3.0), REFERENCE)})


def test_step_case_missing():
    pairs = {(("typ", 0.0), 4e-12): (REFERENCE, REFERENCE), (("slow", 0.0), 5e-12): (REFERENCE, REFERENCE)}
    with pytest.raises(StudyError, match="lacks"):
        chosen_step(pairs)


def test_step_no_runs():
    with pytest.raises(StudyError, match="no runs"):
        chosen_step({})


def test_step_runs_pair_each_step_with_its_half():
    runs = study.step_runs((4e-12,), ("typ",))
    steps = sorted(run.value("max_step") for run in runs)
    assert steps == [2e-12, 2e-12, 4e-12, 4e-12]
    assert {run.value("vctrl") for run in runs} == {0.0, 1.2}


# SETTLING
def _settling_wave(tau, cycles=120, lag=90.0):
    # amplitude settles as 1 - exp(-t / tau) from the start
    time = np.arange(int(round(cycles / F0 / STEP))) * STEP
    envelope = PEAK * (1 - np.exp(-time / tau))
    vi = envelope * np.sin(2 * math.pi * F0 * time)
    vq = envelope * np.sin(2 * math.pi * F0 * time - math.radians(lag))
    return time, vi, vq


def test_settling_of_an_exponential_envelope():
    # the mean over a window of W cycles ending at t lies within 0.1 % of the peak once
    # exp(-t / tau) * (exp(W T / tau) - 1) * tau / (W T) < 1e-3
    tau = 2e-9
    window = 10
    period = 1 / F0
    hand = tau * math.log((math.exp(window * period / tau) - 1) * tau / (window * period) / 1e-3)
    time, vi, vq = _settling_wave(tau)
    cycles = settling_cycles(time, vi, vq, window, ("amplitude",))
    assert cycles == pytest.approx(hand * F0, abs=1.5)


def test_settling_longer_for_a_slower_envelope():
    fast = settling_cycles(*_settling_wave(1e-9), 10)
    slow = settling_cycles(*_settling_wave(2e-9), 10)
    assert slow > fast + 5


def test_settling_run_too_short():
    with pytest.raises(StudyError, match="too few"):
        settling_cycles(*_settling_wave(1e-9, cycles=30), 20)


def test_settling_run_that_dies():
    time, vi, vq = _settling_wave(1e-9)
    vi = vi * np.where(time > time[-1] * 0.7, 1e-3, 1.0)
    with pytest.raises(StudyError, match="did not settle"):
        settling_cycles(time, vi, vq, 10)


def test_settling_unknown_figure():
    with pytest.raises(StudyError, match="not jitter"):
        settling_cycles(*_settling_wave(1e-9), 10, ("jitter",))


@pytest.mark.parametrize("values", [[40.2, 61.0], [61.0, 40.2]])
def test_deck_cycles_from_the_longest_in_both_orders(values):
    assert deck_cycles(values, margin=0.25) == math.ceil(61.0 * 1.25)


@pytest.mark.parametrize("values", [[], [math.nan], [-3.0]])
def test_deck_cycles_bad_input(values):
    with pytest.raises(StudyError):
        deck_cycles(values)


def test_settling_runs_hold_every_start_and_the_samples():
    runs = study.settling_runs(("typ",), (90, 0), 200, samples=(23,), sample_vctrl=(0.6, 0.9))
    assert sum(run.seed == 23 for run in runs) == 2
    assert {run.value("start_deg") for run in runs if run.bench == "iq" and run.seed is None} == {90, 0}
    assert sum(run.bench == "vce" for run in runs) == 2
    assert all(run.value("cycles") == 200 for run in runs)


# COMMAND
def _write_wave(folder, time, vi, vq):
    folder.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([time, vi, vq])
    text = ["time vi vq"] + [" ".join(repr(float(value)) for value in row) for row in rows]
    (folder / "wave.txt").write_text("\n".join(text) + "\n")


def _fake_runs(shape):
    def run_all(runs, build, jobs=None, **_):
        results = []
        for run in runs:
            folder = build / run.bench / run.label
            _write_wave(folder, *shape(run))
            results.append(Result(run, {}, 1.0, folder))
        return results
    return run_all


def test_step_command_picks_the_largest_passing_step(project, monkeypatch, capsys):
    def shape(run):
        # frequency low by 0.004 % per ps^2 of step, so 5 ps against 2.5 ps is 0.075 % and 6 ps against 3 ps 0.108 %
        step = run.value("max_step") * 1e12
        frequency = F0 * (1 - 4e-5 * step ** 2)
        time = np.arange(int(round(120 / F0 / STEP))) * STEP
        return time, PEAK * np.sin(2 * math.pi * frequency * time), PEAK * np.sin(2 * math.pi * frequency * time - math.pi / 2)

    monkeypatch.setattr("micqo.bench.run.run_all", _fake_runs(shape))
    assert main(["study", "step", "--corners", "typ"]) == 0
    assert "largest step within tolerance against half of it: 5 ps" in capsys.readouterr().out


def test_settle_command_sets_the_deck_length(project, monkeypatch, capsys):
    monkeypatch.setattr("micqo.bench.run.run_all", _fake_runs(lambda run: _settling_wave(2e-9)))
    assert main(["study", "settle", "--corners", "typ", "--starts", "90", "--cycles", "120"]) == 0
    out = capsys.readouterr().out
    line = next(line for line in out.splitlines() if line.startswith("window 40:"))
    settled = settling_cycles(*_settling_wave(2e-9), 40)
    assert line.endswith(f"deck length with 25 % margin {math.ceil(settled * 1.25)} cycles")
    assert (project / "build" / "study" / "settle.json").is_file()
