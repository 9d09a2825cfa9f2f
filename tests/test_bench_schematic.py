"""micqo bench against signoff's own run of the same decks, and the time-step independence of the transients.

Both run the QVCO schematic at typ, VCTRL 0 V. These are the slow tests of the benches (about two minutes
on two cores); they need build/netlist from make netlist, which make test runs first.
"""

import re
import subprocess
from pathlib import Path

import pytest

from micqo.bench.measure import read_wave, tank
from micqo.bench.run import Run, run_all

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")


@pytest.fixture(scope="module")
def corner_deck():
    header = ROOT / "build" / "netlist" / "typ.spice"
    assert header.is_file(), f"no {header}: run make netlist first"
    return header


def signoff_figures(bench, vctrl=None):
    """Figures that signoff sim prints for one bench at typ (and one VCTRL), schematic, no mismatch samples.

    signoff sim exits 1 when a row that the bench serves is missed there; the figures are still its own, so
    we take them, but only with every row line judged and the bench's figure line printed.
    """
    command = ["signoff", "sim", "signoff/qvco.toml", bench, "--schematic", "--corner", "typ", "--samples", "0"]
    if vctrl is not None:
        command += ["--at", f"vctrl={vctrl}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    judged = all(" met on the schematic" in line or " missed on the schematic" in line for line in rows)
    missed = any(" missed on the schematic" in line for line in rows)
    assert rows and judged and (result.returncode == 0 or (result.returncode == 1 and missed)), output
    heads = (f"{bench} typ vctrl={vctrl}:",) if vctrl is not None else (f"{bench} typ:",)
    line = next((line for line in result.stdout.splitlines() if line.startswith(heads)), None)
    assert line is not None, output
    return {name: float(value) for name, value in FIGURE.findall(line)}


@pytest.fixture(scope="module")
def ours(corner_deck, tmp_path_factory):
    runs = [Run("amplitude", "typ", (("vctrl", 0.0),)), Run("amplitude", "typ", (("vctrl", 0.0), ("max_step", 1e-12)))]
    build = tmp_path_factory.mktemp("bench")
    (build.parent / "netlist").mkdir(exist_ok=True)
    (build.parent / "netlist" / "typ.spice").write_text(corner_deck.read_text())
    results = run_all(runs, build, jobs=2, progress=None)
    figures = {}
    for result in results:
        wave = read_wave(result.folder / "wave.txt")
        own = dict(result.figures, f_ghz=tank(wave["time"], wave["vi"]).frequency / 1e9)
        figures[(result.run.bench, result.run.value("max_step"))] = own
    return figures


# SECOND SIMULATION
def test_frequency_against_signoff(ours):
    # signoff's tune deck starts at VCTRL 0 V from the same operating point as our amplitude run
    theirs = signoff_figures("tune")
    assert ours[("amplitude", None)]["f_ghz"] == pytest.approx(theirs["f_vctrl0_ghz"], rel=0.005)


def test_amplitude_against_signoff(ours):
    theirs = signoff_figures("amplitude", 0.0)
    assert ours[("amplitude", None)]["vdiff_pk"] == pytest.approx(theirs["vdiff_pk"], rel=0.03)


# TIME STEP
def test_amplitude_at_half_the_step(ours):
    assert ours[("amplitude", 1e-12)]["vdiff_pk"] == pytest.approx(ours[("amplitude", None)]["vdiff_pk"], rel=0.02)


def test_frequency_at_half_the_step(ours):
    assert ours[("amplitude", 1e-12)]["f_ghz"] == pytest.approx(ours[("amplitude", None)]["f_ghz"], rel=0.003)
