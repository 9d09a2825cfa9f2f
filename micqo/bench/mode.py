import copy
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from micqo.bench.measure import column, rising
from micqo.bench.run import ROOT, VCTRL_ENDS, Run

F_NOMINAL = 4.17e9
MAP_CORNERS = ("typ", "fast")
MAP_STARTS = (5, -5, 15)  # degrees of the Q kick after the I kick, a few off in phase
MAP_CYCLES = 300
IN_PHASE_DEG = 20.0  # a pair within this of 0 or 180 degrees runs in phase
QUADRATURE_DEG = 10.0  # the lock-mode row's limit
TRACK_CYCLES = 10  # cycles over which the final phase is read

# the design parameters a map may change, and where each lives in the design file
LEVERS = {
    "couple_d": ("cells", "couple_coil", "d"),
    "couple_w": ("cells", "couple_coil", "w"),
    "r_e_ohm": ("qvco", "parameters", "r_e_ohm"),
    "c_e_pf": ("qvco", "parameters", "c_e_pf"),
    "mirror_scale": ("qvco", "parameters", "mirror_scale"),
    "mirror_filter": ("qvco", "parameters", "mirror_filter"),
    "c_fixed_ff": ("qvco", "parameters", "c_fixed_ff"),
    "tail_ma": ("qvco", "parameters", "tail_ma"),  # the reference current follows through the mirror ratio
    "hbt_nx": ("qvco", "parameters", "hbt_nx"),  # stripes of each core HBT, split among its instances
    "hbt_instances": ("qvco", "parameters", "hbt_instances"),
}
WHOLE_LEVERS = ("hbt_nx", "hbt_instances")


class ModeError(ValueError):
    pass


# VARIANTS
def parse_changes(text):
    """'couple_d=200 r_e_ohm=60' as {lever: value}; an empty text is the design itself."""
    changes = {}
    for word in text.split():
        name, _, value = word.partition("=")
        if name not in LEVERS or not value:
            raise ModeError(f"'{word}' is not a lever=value pair; the levers are {', '.join(LEVERS)}")
        try:
            changes[name] = float(value)
        except ValueError:
            changes[name] = value
    return changes


def variant(data, changes):
    """A copy of the design file with the changes made; the coupling coil keeps its target at 8.34 GHz."""
    from micqo.coil import model
    from micqo.coil.geometry import CoilGeometry

    data = copy.deepcopy(data)
    for name, value in changes.items():
        if name not in LEVERS:
            raise ModeError(f"no lever {name}; the levers are {', '.join(LEVERS)}")
        entry = data
        *path, key = LEVERS[name]
        for part in path:
            entry = entry[part]
        if key not in entry:
            raise ModeError(f"the design holds no {'.'.join(LEVERS[name])}")
        if name in WHOLE_LEVERS:
            if isinstance(value, str) or value != int(value) or value < 1:
                raise ModeError(f"{name} takes a whole count of at least 1, not {value}")
            value = int(value)
        entry[key] = value
    parameters = data["qvco"]["parameters"]
    if parameters["hbt_nx"] % parameters["hbt_instances"]:
        raise ModeError(f"{parameters['hbt_nx']} stripes do not split evenly into {parameters['hbt_instances']} "
                        "instances")
    if "tail_ma" in changes:
        parameters["iref_ua"] = round(float(parameters["tail_ma"]) * 1e3 / int(parameters["mirror_ratio"]), 4)
    couple = data["cells"]["couple_coil"]
    geometry = CoilGeometry(float(couple["w"]), float(couple["s"]), float(couple["d"]), couple["nr_r"])
    couple["target_nh"] = round(float(model.differential(geometry, 2 * F_NOMINAL)["l"]) * 1e9, 4)
    return data


def write_variant(data, folder: Path, corners):
    """A root of its own for a variant: design, coil library, bench include, netlists and merged corner decks,
    with the project's benches and signoff configuration linked in. Returns the root."""
    from micqo.characterise.spice import corners as locked_corners
    from micqo.coil.spice import write_library
    from micqo.design import load
    from micqo.kit import ngspice_models
    from micqo.netlist import (bench_include, qvco_texts, schematic_texts, write_bench_include, write_corner_decks,
                               write_texts)

    folder = Path(folder).resolve()
    design = folder / "designs" / "qvco.json"
    design.parent.mkdir(parents=True, exist_ok=True)
    design.write_text(json.dumps(data, indent=1) + "\n")
    coils, data = load(design)
    library = write_library(folder / "models" / "coils.spice", [coil.geometry for coil in coils.values()],
                            {name: float(data["cells"][name]["target_nh"]) for name in coils})
    write_bench_include(bench_include(coils, data, "a mode-map variant"), folder / "models" / "qvco_bench.spice")
    cells = folder / "netlists"
    write_texts(schematic_texts(coils, data, design), cells)
    merged = folder / "build" / "netlist" / "merged"
    written = write_texts({"vco_core": qvco_texts(data, merge=True)["vco_core"]}, merged)
    known = locked_corners()
    write_corner_decks([known[name] for name in corners], merged, ngspice_models(), cells, library,
                       {"vco_core": written[0]})
    # the drawn view too, for mismatch samples
    write_corner_decks([known[name] for name in corners], folder / "build" / "netlist", ngspice_models(), cells,
                       library)
    for name in ("benches", "signoff"):
        link = folder / name
        if not link.exists():
            link.symlink_to(ROOT / name)
    return folder


def map_runs(corners=MAP_CORNERS, vctrls=VCTRL_ENDS, starts=MAP_STARTS, cycles=MAP_CYCLES):
    return [Run("iq", corner, (("vctrl", vctrl), ("start_deg", start), ("cycles", cycles),
                               ("settle_cycles", cycles - 40)), view="merged")
            for corner in corners for vctrl in vctrls for start in starts]


# PHASE TRACK
def phase_track(time, vi, vq):
    """(time s, I-to-Q phase deg in (-180, 180]) at every rising crossing of tank I, Q behind I positive."""
    edges_i = rising(time, vi)
    edges_q = rising(time, vq)
    if len(edges_i) < 3 or len(edges_q) < 3:
        return np.array([]), np.array([])
    times, phases = [], []
    for first, second in zip(edges_i[:-1], edges_i[1:]):
        later = edges_q[(edges_q >= first) & (edges_q < second)]
        if len(later) != 1:
            continue
        value = 360 * (later[0] - first) / (second - first)
        times.append(first)
        phases.append((value + 180) % 360 - 180)
    return np.array(times), np.array(phases)


@dataclass(frozen=True)
class Outcome:
    mode: str  # "quadrature", "in phase" or "none"
    final_deg: float  # I-to-Q phase over the last cycles
    leave_ns: float  # first time the phase lies over IN_PHASE_DEG from 0 and 180, nan if never
    settle_ns: float  # time after which the phase stays within QUADRATURE_DEG of 90 or IN_PHASE_DEG of 0/180
    grown_ns: float = math.nan  # first time tank I's peak reaches half its final value


def grown(time, vi):
    """First time a cycle's peak of tank I reaches half the mean of its last cycles, in ns."""
    edges = rising(time, vi)
    if len(edges) < TRACK_CYCLES + 1:
        return math.nan
    peaks = np.array([vi[(time >= first) & (time < second)].max() for first, second in zip(edges[:-1], edges[1:])])
    final = peaks[-TRACK_CYCLES:].mean()
    reached = np.nonzero(peaks >= final / 2)[0]
    return float(edges[reached[0]] * 1e9) if len(reached) and final > 0 else math.nan


def _off_in_phase(phases):
    return np.minimum(np.abs(phases), 180 - np.abs(phases))


def outcome(time, vi, vq):
    found = _outcome(time, vi, vq)
    return Outcome(found.mode, found.final_deg, found.leave_ns, found.settle_ns,
                   grown(np.asarray(time, dtype=float), np.asarray(vi, dtype=float)))


def _outcome(time, vi, vq):
    times, phases = phase_track(time, vi, vq)
    if len(phases) < 2 * TRACK_CYCLES:
        return Outcome("none", math.nan, math.nan, math.nan)
    last = np.radians(phases[-TRACK_CYCLES:])
    final = math.degrees(math.atan2(np.sin(last).mean(), np.cos(last).mean()))
    spread = float(np.ptp((phases[-TRACK_CYCLES:] - final + 180) % 360 - 180))
    off = _off_in_phase(phases)
    left = np.nonzero(off > IN_PHASE_DEG)[0]
    leave = times[left[0]] * 1e9 if len(left) else math.nan
    if spread > 5:
        return Outcome("none", final, leave, math.nan)
    if abs(abs(final) - 90) <= QUADRATURE_DEG:
        inside = np.abs(np.abs(phases) - 90) <= QUADRATURE_DEG
        mode = "quadrature"
    elif _off_in_phase(np.array([final]))[0] <= IN_PHASE_DEG:
        inside = off <= IN_PHASE_DEG
        mode = "in phase"
    else:
        return Outcome("none", final, leave, math.nan)
    outside = np.nonzero(~inside)[0]
    settle = times[outside[-1] + 1] * 1e9 if len(outside) else times[0] * 1e9
    return Outcome(mode, final, leave, settle)


def outcome_of(folder):
    from micqo.bench.measure import read_wave

    wave = read_wave(Path(folder) / "wave.txt")
    return outcome(column(wave, "time"), column(wave, "vi"), column(wave, "vq"))


# LOCK RANGE AGAINST THE COUPLING NETWORK
LOCK_VCTRL = 0.6


def lock_runs(detunes, vctrl=LOCK_VCTRL):
    return [Run("iq", "typ", (("vctrl", vctrl), ("detune_ff", detune)), view="merged") for detune in detunes]


# EQUATION BESIDE THE MAP
def predicted(data, corner, vctrl, spec_path=ROOT / "specs" / "qvco_c_band.toml"):
    """The mode equation's figures of a variant at a corner and VCTRL: angle (deg), |transfer| and the
    eigen-impedances (Ohm)."""
    from micqo.equations import mode as equation
    from micqo.equations.devices import Kit
    from micqo.size import Evaluator, Specification, point_of

    spec = Specification(spec_path)
    evaluator = Evaluator(spec, Kit(spec.tables_path))
    point = point_of(data)
    op = evaluator.operate(point, corner, vctrl)
    z_in, z_anti, load = evaluator.emitter_paths(point, op, corner)
    return {"angle_deg": equation.mode_angle(z_in, z_anti, load),
            "transfer_ohm": abs(equation.transfer(z_in, z_anti, load)),
            "z_in": [z_in.real, z_in.imag], "z_anti": [z_anti.real, z_anti.imag]}


# WINNER'S START MAP
WINNER_STARTS = (5, -5)


def least_margin(record):
    """Corner and VCTRL where the design's mode constraint has the least margin."""
    try:
        entries = record["qvco"]["constraints"]["in_phase_mode"]
    except (KeyError, TypeError):
        raise ModeError("the design record holds no in_phase_mode constraint") from None
    if not entries:
        raise ModeError("the design record holds no in_phase_mode constraint")
    corner = min(entries, key=lambda name: (entries[name]["value"], name))
    return corner, float(entries[corner]["vctrl"])


def winner_map(record, folder: Path, starts=WINNER_STARTS, cycles=MAP_CYCLES, jobs=None):
    """Start map of a sized design where its mode margin is least: corner, VCTRL and the outcome of each start."""
    from micqo.bench.run import run_all

    corner, vctrl = least_margin(record)
    root = write_variant(record, folder, [corner])
    results = run_all(map_runs([corner], [vctrl], starts, cycles), root / "build" / "study", jobs, root=root,
                      progress=None)
    return corner, vctrl, [(result.run.value("start_deg"), outcome_of(result.folder)) for result in results]
