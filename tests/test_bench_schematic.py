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


def signoff_figures(bench, vctrl):
    """Figures that signoff sim prints for one bench at typ and one VCTRL, schematic, no mismatch samples."""
    result = subprocess.run(["signoff", "sim", "signoff/qvco.toml", bench, "--schematic", "--corner", "typ",
                             "--at", f"vctrl={vctrl}", "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith(f"{bench} typ"))
    return {name: float(value) for name, value in FIGURE.findall(line)}


@pytest.fixture(scope="module")
def ours(corner_deck, tmp_path_factory):
    runs = [Run("amplitude", "typ", (("vctrl", 0.0),)), Run("iq", "typ", (("vctrl", 0.0),)),
            Run("amplitude", "typ", (("vctrl", 0.0), ("max_step", 1e-12)))]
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
    theirs = signoff_figures("iq", 0.0)
    assert ours[("iq", None)]["f_ghz"] == pytest.approx(theirs["f_ghz"], rel=0.005)


def test_amplitude_against_signoff(ours):
    theirs = signoff_figures("amplitude", 0.0)
    assert ours[("amplitude", None)]["vdiff_pk"] == pytest.approx(theirs["vdiff_pk"], rel=0.03)


# TIME STEP
def test_amplitude_at_half_the_step(ours):
    assert ours[("amplitude", 1e-12)]["vdiff_pk"] == pytest.approx(ours[("amplitude", None)]["vdiff_pk"], rel=0.02)


def test_frequency_at_half_the_step(ours):
    assert ours[("amplitude", 1e-12)]["f_ghz"] == pytest.approx(ours[("amplitude", None)]["f_ghz"], rel=0.003)
