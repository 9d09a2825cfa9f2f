import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from micqo.bench import figures as bench_figures
from micqo.bench.measure import FAIL_ERROR_DEG, FLOOR_V, column, read_wave, tank
from micqo.bench.run import BenchError, Run, simulate, workers
from micqo.characterise.spice import corners
from micqo.kit import ngspice_models
from micqo.netlist import write_corner_decks

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "qvco.spice"
COUPLING_COIL = "XCOUPLE.XL1"
RUN = Run("iq", "typ", (("vctrl", 0.6),))
FIGURE = re.compile(r"^(\w+) = (\S+)$")
OPEN = re.compile(r"\s+open_[ab]=\S+", re.IGNORECASE)


def quadrature_limit():
    rows = tomllib.loads((ROOT / "signoff" / "qvco.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "quadrature_error")


def coupling_coil_line(text):
    lines = [line for line in text.splitlines() if line.split()[:1] == [COUPLING_COIL]]
    assert len(lines) == 1, f"{len(lines)} lines of {COUPLING_COIL} in the extracted qvco"
    return lines[0]


def with_halves(text, opened=""):
    """The extracted qvco with the coupling coil's halves closed, then the named one opened."""
    line = coupling_coil_line(text)
    rewritten = OPEN.sub("", line) + (f" open_{opened}=1" if opened else "")
    return text.replace(line, rewritten)


def printed_figures(folder):
    # the post command of the iq bench in signoff/qvco.toml, as signoff runs it
    result = subprocess.run([sys.executable, "-m", "micqo.bench.figures", "iq", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {match[1]: float(match[2]) for match in map(FIGURE.match, result.stdout.splitlines()) if match}


def finished(runs, name):
    result = runs[name]
    assert not isinstance(result, BenchError), f"{name} coil: {result}"
    return result


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The iq run at typ, VCTRL 0.6 V, on the extracted qvco, whole and with half B of the coupling coil open.

    Each case gets a corner deck of its own that includes its copy of the extracted netlist in place of the
    schematic qvco; the bench decks are the project's. A run that ngspice voids is kept as its BenchError.
    """
    assert EXTRACTED.is_file(), f"no {EXTRACTED}: run make extract first"
    text = EXTRACTED.read_text()
    typical = corners()[RUN.corner]

    builds = {}
    for name, opened in (("whole", ""), ("broken", "b")):
        folder = tmp_path_factory.mktemp(name)
        netlist = folder / "qvco.spice"
        netlist.write_text(with_halves(text, opened))
        write_corner_decks([typical], folder / "netlist", ngspice_models(), ROOT / "netlists",
                           ROOT / "models" / "coils.spice", {"qvco": netlist})
        builds[name] = folder / "bench"

    def one(name):
        try:
            return simulate(RUN, builds[name], ROOT)
        except BenchError as error:
            return error

    with ThreadPoolExecutor(max_workers=workers(len(builds))) as pool:
        return dict(zip(builds, pool.map(one, builds)))


# DECKS
def test_copies_differ_in_half_b_alone():
    text = EXTRACTED.read_text()
    whole = coupling_coil_line(with_halves(text))
    broken = coupling_coil_line(with_halves(text, "b"))
    assert "open_" not in whole.lower()
    assert broken == f"{whole} open_b=1"
    assert with_halves(with_halves(text, "b"), "b") == with_halves(text, "b")


def test_runs_read_the_extracted_netlist(runs):
    for name in runs:
        result = finished(runs, name)
        deck = (result.folder / "run.sp").read_text()
        assert f".include {result.folder.parents[2] / 'qvco.spice'}\n" in deck, name
        assert str(ROOT / "netlists" / "qvco.spice") not in deck, name


# BROKEN HALF
def test_broken_half_runs_clean(runs):
    finished(runs, "broken")


def test_broken_half_fails_quadrature(runs):
    figures = printed_figures(finished(runs, "broken").folder)
    assert figures["error_deg"] > quadrature_limit()
    assert figures["error_deg"] == FAIL_ERROR_DEG
    assert figures["locked"] == 0


def test_broken_half_leaves_tank_q_dead(runs):
    wave = read_wave(finished(runs, "broken").folder / "wave.txt")
    amplitudes = bench_figures.amplitude(wave)
    assert amplitudes["vdiff_q"] == 0
    assert amplitudes["vdiff_i"] >= FLOOR_V

    # tank Q still rings a few mV on what it picks up from tank I, far under the floor
    picked_up = tank(column(wave, "time"), column(wave, "vq"), floor=0.0)
    assert picked_up.amplitude < FLOOR_V / 5


# WHOLE COIL
def test_whole_coil_meets_quadrature(runs):
    folder = finished(runs, "whole").folder
    figures = printed_figures(folder)
    assert figures["locked"] == 1
    assert figures["error_deg"] < quadrature_limit()
    amplitudes = bench_figures.amplitude(read_wave(folder / "wave.txt"))
    assert min(amplitudes["vdiff_i"], amplitudes["vdiff_q"]) >= FLOOR_V
