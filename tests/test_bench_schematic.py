import json
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from micqo.bench import figures as bench_figures
from micqo.bench import study
from micqo.bench.run import BenchError, Run, run_all, simulate, workers

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")
STEP = 5e-12  # s, the decks' largest step (benches/qvco_drive.inc)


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


def scratch_project(folder: Path, corner_deck: Path, options=True, save=True, drop=None):
    """A project tree holding the QVCO decks and their includes; without options signoff's [spice] options
    are left out, without save each deck's save list, and drop takes one vector out of the iq deck's list."""
    (folder / "benches").mkdir(parents=True)
    (folder / "models").mkdir()
    (folder / "signoff").mkdir()
    (folder / "build" / "netlist").mkdir(parents=True)
    for deck in (ROOT / "benches").glob("*"):
        text = deck.read_text()
        if not save:
            text = "\n".join(line for line in text.splitlines() if not line.startswith(("save ", "+ ")))
        if drop and deck.name == "iq.sp":
            text = "\n".join(line.replace(f" {drop}", "") if line.startswith("save ") else line
                             for line in text.splitlines())
        (folder / "benches" / deck.name).write_text(text)
    shutil.copy(ROOT / "models" / "qvco_bench.spice", folder / "models")
    config = (ROOT / "signoff" / "qvco.toml").read_text()
    if not options:
        config = re.sub(r'(?m)^options = ".*"\n', "", config)
    (folder / "signoff" / "qvco.toml").write_text(config)
    shutil.copy(corner_deck, folder / "build" / "netlist")
    merged = ROOT / "build" / "netlist" / "merged"
    if merged.is_dir():
        shutil.copytree(merged, folder / "build" / "netlist" / "merged")
    return folder


def printed(result):
    return bench_figures.lines(result.figures)


@pytest.fixture(scope="module")
def ours(corner_deck, tmp_path_factory):
    """Our runs at typ, VCTRL 0 V, by what they differ in."""
    plain = scratch_project(tmp_path_factory.mktemp("plain"), corner_deck, options=False, save=False)
    project = scratch_project(tmp_path_factory.mktemp("project"), corner_deck)
    at = (("vctrl", 0.0),)
    cases = {
        "as signed off": (project, Run("amplitude", "typ", at)),
        "plain": (plain, Run("amplitude", "typ", at)),
        "merged": (project, Run("amplitude", "typ", at, view="merged")),
        "step": (project, Run("iq", "typ", at)),
        "half step": (project, Run("iq", "typ", at + (("max_step", STEP / 2),))),
    }
    def one(name):
        root, run = cases[name]
        return run_all([run], root / "build" / name.replace(" ", "_"), jobs=1, root=root, progress=None)[0]

    with ThreadPoolExecutor(max_workers=workers(len(cases))) as pool:
        return dict(zip(cases, pool.map(one, cases)))


# SOLVER AND SAVE LIST
# A listed miss: on the design of pass 6 the envelope spreads differ in the sixth digit (0.00196728 against
# 0.00196729 on tank I), so the printed figures are no longer the same to the digit.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="spread_i 0.00196728 with KLU against 0.00196729 "
                   "without, typ, VCTRL 0 V, design of pass 6")
def test_klu_and_save_list_change_no_printed_figure(ours):
    assert "klu" in (ROOT / "signoff" / "qvco.toml").read_text()
    assert printed(ours["as signed off"]) == printed(ours["plain"])


def test_klu_and_save_list_move_no_figure_past_ten_parts_per_million(ours):
    signed, plain = ours["as signed off"].figures, ours["plain"].figures
    assert set(signed) == set(plain)
    for name, value in signed.items():
        assert value == pytest.approx(plain[name], rel=1e-5, abs=1e-12), name


def test_klu_reaches_our_runs(ours):
    assert "\n.option klu\n" in (ours["as signed off"].folder / "run.sp").read_text()
    assert ".option klu" not in (ours["plain"].folder / "run.sp").read_text()


def test_missing_saved_vector_names_it(corner_deck, tmp_path):
    project = scratch_project(tmp_path / "project", corner_deck, drop="v(qn)")
    run = Run("iq", "typ", (("cycles", 20), ("settle_cycles", 10)))
    with pytest.raises(BenchError, match=r"vector qn is not available"):
        simulate(run, project / "build" / "bench", project)


# STUDY VIEW
def test_merged_view_holds_the_drawn_figures(ours):
    assert printed(ours["merged"]) == printed(ours["as signed off"])


def test_merged_view_is_labelled_and_merged():
    text = (ROOT / "build" / "netlist" / "merged" / "vco_core.spice").read_text()
    assert "exact only without mismatch" in text
    parameters = json.loads((ROOT / "designs" / "qvco.json").read_text())["qvco"]["parameters"]
    bank = f"m='{parameters['varactor_instances'] * parameters['varactor_m']}'"
    assert bank in text and "xvarp1" not in text
    assert bank not in (ROOT / "netlists" / "vco_core.spice").read_text()


def test_merged_view_runs_no_mismatch_sample(tmp_path):
    with pytest.raises(BenchError, match="only without mismatch"):
        simulate(Run("iq", "typ", (), seed=3, view="merged"), tmp_path / "bench")


def test_signoff_never_reads_the_merged_view():
    assert "merged" not in (ROOT / "signoff" / "qvco.toml").read_text()


# SECOND SIMULATION
def test_frequency_against_signoff(ours):
    # signoff's tune deck starts at VCTRL 0 V from the same operating point as our amplitude run
    theirs = signoff_figures("tune")
    wave = study.wave_of(ours["as signed off"].folder)
    assert study.from_wave(wave).frequency / 1e9 == pytest.approx(theirs["f_vctrl0_ghz"], rel=0.005)


def test_amplitude_against_signoff(ours):
    theirs = signoff_figures("amplitude", 0.0)
    assert ours["as signed off"].figures["vdiff_pk"] == pytest.approx(theirs["vdiff_pk"], rel=0.03)


# TIME STEP
def test_deck_step_is_the_studied_step():
    assert ".param max_step=5p" in (ROOT / "benches" / "qvco_drive.inc").read_text()


# A listed miss: on the design of pass 6 the frequency at 5 ps sits 0.113 % under that at 2.5 ps (typ, VCTRL
# 0 V), past the study's 0.1 %; the step study finds no step of 4 ps or more that holds it (doc/benches.md).
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="f at 5 ps 0.113 % under 2.5 ps, typ, VCTRL 0 V, "
                   "design of pass 6, tolerance 0.1 %")
def test_figures_at_half_the_step(ours):
    coarse = study.from_wave(study.wave_of(ours["step"].folder))
    fine = study.from_wave(study.wave_of(ours["half step"].folder))
    assert max(study.deviation(coarse, fine)) <= 1


def test_amplitude_and_error_at_half_the_step(ours):
    coarse = study.from_wave(study.wave_of(ours["step"].folder))
    fine = study.from_wave(study.wave_of(ours["half step"].folder))
    _, amplitude, error = study.deviation(coarse, fine)
    assert amplitude <= 1 and error <= 1
    assert coarse.frequency < fine.frequency  # the trapezoidal rule runs slow, never fast
