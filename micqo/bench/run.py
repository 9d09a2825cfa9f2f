import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from micqo.bench import figures as bench_figures
from micqo.bench.measure import WaveError
from micqo.characterise.spice import spiceinit

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "qvco.toml"
ERRORS = ("is not available or has zero length", "Error", "error:", "singular matrix", "Timestep too small",
          "coupling to non-existent")
RECOVERABLE = "Warning: singular matrix"
GMIN_DONE = "Dynamic gmin stepping completed"
GMIN_FAILED = "gmin stepping failed"
VCTRL_ENDS = (0.0, 1.2)
VCTRL_ROW = (0.0, 0.3, 0.6, 0.8, 0.9, 1.0, 1.2)  # the locked quadrature row
STARTS = (0, 5, -5, 45, 135, 225, 315)  # degrees of the Q kick after the I kick; 0 is the in-phase start


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    parameters: tuple = ()  # (name, value) pairs appended as .param lines
    seed: int = None  # a mismatch sample, drawn as signoff draws it
    view: str = "drawn"  # or "merged", the study view with each varactor bank as one instance
    devices: tuple = ()  # device classes that draw the sample's mismatch; none named: every class

    @property
    def label(self):
        parts = [self.corner] + [f"{name}_{value:g}" for name, value in self.parameters]
        parts += [f"sample_{self.seed}"] if self.seed is not None else []
        parts += [f"only_{'_'.join(self.devices)}"] if self.devices else []
        return "_".join(parts + ([self.view] if self.view != "drawn" else []))

    def value(self, name, default=None):
        return dict(self.parameters).get(name, default)


@dataclass
class Result:
    run: Run
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0
    folder: Path = None


def plan(corners, short=True):
    """The runs of micqo bench: the ends at every corner, and with short=False the project's own rows too."""
    runs = []
    for corner in corners:
        runs.append(Run("tune", corner))
        for vctrl in VCTRL_ENDS:
            for bench in ("amplitude", "vce", "iq"):
                runs.append(Run(bench, corner, (("vctrl", vctrl),)))
    if "typ" in corners:
        runs += [Run("iq", "typ", (("vctrl", vctrl),)) for vctrl in VCTRL_ROW if vctrl not in VCTRL_ENDS]
    if not short:
        for corner in corners:
            runs.append(Run("sweep", corner))
            for vctrl in VCTRL_ENDS:
                runs += [Run("iq", corner, (("vctrl", vctrl), ("start_deg", start))) for start in STARTS]
    return runs


def spice_options(config: Path = CONFIG):
    """signoff's [spice] options, so that our runs solve as its runs do."""
    if not config.is_file():
        raise BenchError(f"no signoff configuration {config}")
    try:
        options = tomllib.loads(config.read_text()).get("spice", {}).get("options", "")
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{config} is not readable TOML ({error})") from None
    if not isinstance(options, str):
        raise BenchError(f"[spice] options in {config} is not a string")
    return options.strip()


# DEVICE CLASSES by the prefix of the kit's corner section
DEVICE_CLASSES = ("mos", "res", "cap", "hbt")


def mismatch_header(text, seed, devices=()):
    """A corner deck with the kit's mismatch sections of its model libraries, and the sample's seed.

    With devices named, only those classes' sections draw mismatch and the rest keep their plain section.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise BenchError(f"a mismatch sample needs a whole seed of at least 1, not {seed!r}")
    unknown = [name for name in devices if name not in DEVICE_CLASSES]
    if unknown:
        raise BenchError(f"no device class {', '.join(map(repr, unknown))}; the classes are {', '.join(DEVICE_CLASSES)}")
    lines = []
    drawn = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and len(words) == 3:
            device = next((name for name in DEVICE_CLASSES if words[2].lower().startswith(name)), None)
            if not devices or device in devices:
                line = f"{line}_mismatch"
                drawn.add(device)
        lines.append(line)
    if not drawn:
        raise BenchError("the corner deck loads no model section to draw mismatch from")
    missing = [name for name in devices if name not in drawn]
    if missing:
        raise BenchError(f"the corner deck loads no section of {', '.join(missing)} to draw mismatch from")
    return "\n".join(lines + [f".option seed={seed}"])


def deck_text(run: Run, header: Path, root: Path = ROOT, options=None):
    """The corner deck's lines, signoff's options, the bench deck, and the run's parameters last."""
    options = spice_options(root / "signoff" / "qvco.toml") if options is None else options
    if not header.is_file():
        raise BenchError(f"no corner deck {header}: run micqo netlist qvco --corners {run.corner}")
    corner = header.read_text().rstrip()
    if run.seed is not None:
        corner = mismatch_header(corner, run.seed, run.devices)
    elif run.devices:
        raise BenchError("device classes name where a mismatch sample draws, and the run has no sample")
    deck = root / "benches" / f"{run.bench}.sp"
    if not deck.is_file():
        raise BenchError(f"no bench deck {deck}")
    lines = deck.read_text().splitlines()
    title, rest = lines[0], lines[1:]
    text = [title, corner, *([f".option {options}"] if options else []), *rest]
    text += [f".param {name}={value:g}" for name, value in run.parameters]
    return "\n".join(text) + "\n.end\n"


def log_error(log):
    """The first line of an ngspice log that voids the run, or None.

    With KLU the operating point at the slow corner can meet a singular matrix, and ngspice's dynamic gmin
    stepping then finds it. ngspice writes the warnings and the stepping notes to stderr in order, and a
    second warning can come while the stepping runs, so we accept a warning that a completed stepping
    follows, when no stepping failed.
    """
    lines = log.splitlines()
    done = [index for index, line in enumerate(lines) if GMIN_DONE in line]
    failed = any(GMIN_FAILED in line for line in lines)
    for index, line in enumerate(lines):
        if RECOVERABLE in line and (failed or not any(later > index for later in done)):
            return line.strip()
    for line in lines:
        if RECOVERABLE not in line and any(marker in line for marker in ERRORS):
            return line.strip()
    return None


def corner_deck(run: Run, build: Path):
    """The corner deck of the run's netlist view, beside build."""
    if run.view == "drawn":
        return build.parent / "netlist" / f"{run.corner}.spice"
    if run.view != "merged":
        raise BenchError(f"no netlist view {run.view!r}; the views are drawn and merged")
    if run.seed is not None:
        raise BenchError("the merged view is exact only without mismatch, so it runs no mismatch sample")
    return build.parent / "netlist" / "merged" / f"{run.corner}.spice"


def batch(folder: Path, environment, error=BenchError):
    """ngspice -b run.sp in folder, its log written to run.log: the standard output and the seconds taken.

    A missing ngspice, a failed exit or a log line that voids the run raises error.
    """
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment)
    except FileNotFoundError:
        raise error("ngspice is not on PATH") from None
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise error(f"ngspice failed on {folder / 'run.sp'} (exit {result.returncode}); see run.log")
    problem = log_error(log)
    if problem:
        raise error(f"ngspice reported '{problem}' on {folder / 'run.sp'}; see run.log")
    return result.stdout, seconds


def simulate(run: Run, build: Path, root: Path = ROOT):
    folder = build / run.bench / run.label
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("wave*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck_text(run, corner_deck(run, build), root))
    environment = {**os.environ, "ROOT": str(root)}  # the decks' includes name $ROOT, as under signoff
    _, seconds = batch(folder, environment)
    try:
        figures = bench_figures.BENCHES[run.bench](folder)
    except WaveError as error:
        raise BenchError(f"{run.bench} at {run.label}: {error}") from None
    return Result(run, figures, seconds, folder)


def workers(count, limit=None):
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
    return max(1, min(count, cores, limit or cores))


def run_all(runs, build: Path, jobs=None, root: Path = ROOT, progress=sys.stderr):
    """Every run in a pool, one ngspice thread each; the first failure stops the bench."""
    results = []
    pool_size = workers(len(runs), jobs)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=pool_size) as pool:
        futures = {pool.submit(simulate, run, build, root): run for run in runs}
        for done, future in enumerate(as_completed(futures), start=1):
            result = future.result()
            results.append(result)
            if progress:
                print(f"bench: {done}/{len(runs)} done, {result.run.bench} {result.run.label} in "
                      f"{result.seconds:.0f} s, {time.monotonic() - start:.0f} s in all", file=progress, flush=True)
    order = {run: index for index, run in enumerate(runs)}
    return sorted(results, key=lambda result: order[result.run])


# TABLE
COLUMNS = {
    "tune": ("f_low_ghz", "f_high_ghz", "range_mhz", "icore_ma"),
    "amplitude": ("vdiff_pk", "vdiff_i", "vdiff_q"),
    "vce": ("peak_v", "veb_reverse_v", "vgs_varactor_v", "ic_stripe_ma"),
    "iq": ("error_deg", "sense", "f_ghz"),
    "sweep": ("error_deg", "points"),
}


def table(results):
    lines = []
    for bench, columns in COLUMNS.items():
        rows = [result for result in results if result.run.bench == bench]
        if not rows:
            continue
        names = [name for name in ("vctrl", "start_deg") if any(r.run.value(name) is not None for r in rows)]
        lines.append(f"| {bench} | corner | {' | '.join(names + list(columns))} | s |")
        lines.append("| --- " * (len(names) + len(columns) + 3) + "|")
        for result in rows:
            keys = [f"{result.run.value(name):g}" if result.run.value(name) is not None else "" for name in names]
            values = [f"{result.figures[name]:.5g}" if name in result.figures else "" for name in columns]
            lines.append(f"| | {result.run.corner} | {' | '.join(keys + values)} | {result.seconds:.0f} |")
        lines.append("")
    return "\n".join(lines)
