import math
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from micqo.kit import kit_root

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "qvco.limits.toml"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str
    cap: str
    hbt: str
    vdd: float = 1.2

    def libraries(self):
        models = kit_root() / "libs.tech" / "ngspice" / "models"
        return [
            f".lib {models / 'cornerMOSlv.lib'} mos_{self.process}",
            f".lib {models / 'cornerRES.lib'} res_{self.res}",
            f".lib {models / 'cornerCAP.lib'} cap_{self.cap}",
            f".lib {models / 'cornerHBT.lib'} hbt_{self.hbt}",
            f".lib {models / 'cornerDIO.lib'} dio_{self.process}",
        ]


def corners(path: Path = LIMITS):
    """The specification's corners, in its order."""
    if not path.is_file():
        raise SimulationError(f"no specification corners at {path}")
    try:
        entries = tomllib.loads(path.read_text())["corner"]
        result = {}
        for entry in entries:
            result[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["temp"]),
                                           entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                                           float(entry["vdd"]))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"{path} holds no readable corners ({error!r})") from None
    return result


def spiceinit():
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def run(title, corner: Corner, body, control, folder: Path):
    """Run one deck in folder and return every 'name = value' figure it printed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = "\n".join([
        f"* {title} at {corner.name}",
        *corner.libraries(),
        f".temp {corner.temp:g}",
        body.rstrip(),
        ".control",
        "set noaskquit",
        control.rstrip(),
        "quit",
        ".endc",
        ".end",
        "",
    ])
    path = folder / "run.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        first = next((line.strip() for line in (result.stdout + result.stderr).splitlines()
                      if "error" in line.lower()), "no error line")
        raise SimulationError(f"ngspice failed on {path} (exit {result.returncode}, {first}); see {folder / 'run.out'}")
    for marker in ("Error", "error:", "singular matrix", "Timestep too small"):
        if marker in result.stdout or marker in result.stderr:
            raise SimulationError(f"ngspice reported '{marker}' on {path}; see {folder / 'run.out'}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable figure '{line.strip()}' in {folder / 'run.out'}") from None
            if not math.isfinite(value):
                raise SimulationError(f"figure {match.group(1)} is {value} in {folder / 'run.out'}")
            figures[match.group(1)] = value
    return figures


def need(figures, names, where):
    """Figures by name; a missing one stops the characterisation."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{where}: ngspice printed no {', '.join(missing)}")
    return [figures[name] for name in names]
