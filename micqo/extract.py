import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from micqo.coil.geometry import CoilGeometry
from micqo.kit import lvs_deck

DEVICE = re.compile(r"^L\$?\S*\s+\(?([^)]*?)\)?\s+inductor3\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)([munpf]?)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ExtractionError(RuntimeError):
    pass


@dataclass
class CoilDevice:
    nets: tuple  # LA, LC, LB, substrate as the deck orders them
    w: float  # um
    s: float
    d: float
    nr_r: int

    def geometry(self):
        """Nearest geometry on the 0.01 um drawing grid; the deck measures to a few nm."""
        return CoilGeometry(round(self.w, 2), round(self.s, 2), round(self.d, 2), self.nr_r)


def run_kit_lvs(gds: Path, cell: str, run_dir: Path):
    """Extract the layout with the kit's KLayout LVS deck and return the extracted netlist."""
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    script = lvs_deck() / "run_lvs.py"
    if not gds.is_file():
        raise ExtractionError(f"{cell}: no layout at {gds}")
    gds = gds.resolve()
    run_dir = run_dir.resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    command = [python, str(script), f"--layout={gds}", f"--run_dir={run_dir}", f"--topcell={cell}", "--run_mode=flat"]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / "run.out").write_text(result.stdout + result.stderr)
    netlists = list(run_dir.glob("*_extracted.cir"))
    if result.returncode != 0 or len(netlists) != 1:
        raise ExtractionError(f"{cell}: the kit's LVS deck failed (exit {result.returncode}), see {run_dir / 'run.out'}")
    return netlists[0].read_text()


def _value(text):
    number, prefix = text
    return float(number) * SCALE[prefix]


def parse_coils(netlist: str, cell: str):
    """inductor3 devices of the deck's extracted netlist."""
    devices = []
    inside = False
    found = False
    for line in netlist.splitlines():
        stripped = line.strip()
        if stripped.upper().startswith(".SUBCKT") and stripped.split()[1:2] == [cell]:
            inside = found = True
            continue
        if stripped.upper().startswith(".ENDS"):
            inside = False
            continue
        if not inside or not stripped or stripped.startswith("*"):
            continue
        # A coil cell holds its coil and nothing else; any other line inside it is a fault of the layout.
        match = DEVICE.match(stripped)
        if not match:
            raise ExtractionError(f"{cell}: unexpected line in the deck's netlist: {stripped}")
        nets = tuple(match.group(1).split())
        parameters = {name.lower(): (number, prefix) for name, number, prefix in PARAMETER.findall(match.group(2))}
        missing = {"w", "s", "d", "nr_r"} - set(parameters)
        if len(nets) != 4 or missing:
            raise ExtractionError(f"{cell}: inductor3 line lacks terminals or {sorted(missing)}: {stripped}")
        devices.append(CoilDevice(
            nets=nets,
            w=_value(parameters["w"]) * 1e6,
            s=_value(parameters["s"]) * 1e6,
            d=_value(parameters["d"]) * 1e6,
            nr_r=int(round(float(parameters["nr_r"][0]))),
        ))
    if not found:
        raise ExtractionError(f"{cell}: the deck's netlist holds no subcircuit {cell}")
    return devices


def port_net(name: str, ports):
    """The deck joins the marker's LA, LB, LC texts with our port labels (LC|VDD)."""
    names = name.split("|")
    found = [part for part in names if part in ports]
    if len(found) != 1:
        raise ExtractionError(f"net {name} carries {len(found)} of the cell's ports {ports}")
    return found[0]


def write_extracted(cell: str, ports, device: CoilDevice, path: Path, source: Path):
    from micqo.coil.spice import substrate_network

    nets = [port_net(net, ports) for net in device.nets]
    if len(set(nets)) != len(nets):
        raise ExtractionError(f"{cell}: inductor3 terminals {device.nets} short cell ports together")
    geometry = device.geometry()
    network = substrate_network(geometry)
    ground = nets[3]
    lines = [
        f"* {cell}, extracted by micqo extract from {source}",
        "* coil device and geometry from the kit's KLayout LVS deck; substrate network from micqo/coil/model.py",
        f".subckt {cell} {' '.join(ports)}",
        f"XL1 {' '.join(nets)} inductor3 w={device.w:.4f}u s={device.s:.4f}u d={device.d:.4f}u nr_r={device.nr_r} csub=0",
    ]
    for terminal, net in zip(("LA", "LC", "LB"), nets[:3]):
        values = network[terminal]
        inner = f"{net}_sub"
        lines += [
            f"Cox_{terminal} {net} {inner} {values['c_ox']:.6g}",
            f"Rsub_{terminal} {inner} {ground} {values['r_sub']:.6g}",
            f"Csi_{terminal} {inner} {ground} {values['c_si']:.6g}",
        ]
    lines += [".ends", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def extract_coil(cell: str, ports, gds: Path, out: Path, run_dir: Path):
    netlist = run_kit_lvs(gds, cell, run_dir)
    devices = parse_coils(netlist, cell)
    if len(devices) != 1:
        raise ExtractionError(f"{cell}: the kit's deck found {len(devices)} inductor3 devices, expected one")
    return write_extracted(cell, ports, devices[0], out, gds), devices[0]
