import json
import logging
import math
from dataclasses import asdict
from functools import lru_cache
from pathlib import Path

from micqo.coil import model
from micqo.coil.geometry import GeometryError
from micqo.equations import area as floor
from micqo.equations.devices import Kit, TableError
from micqo.equations.limits import Constraint, worst_by_name
from micqo.equations.oscillator import EquationError
from micqo.size import SHEET, Evaluator, Point, SizingError, Specification

STUDY = "qvco_area"
FAILED = 10.0  # violation of every constraint when a trial cannot be evaluated
ESTIMATES = ("quadrature_error", "quadrature_error_mc", "phase_noise")  # rows the equations only estimate
COIL_ROWS = {"tank_coil_q": 10.0, "couple_coil_q": 8.0, "tank_coil_srf": 12.5e9, "couple_coil_srf": 16.7e9}
CONSTRAINTS = (
    "startup_gain", "tank_amplitude", "vce_peak", "varactor_gate", "saturation", "headroom", "peak_current", "split",
    "squegging", "tuning_range", "span_low", "span_high", "core_current", "span_low_all_corners",
    "span_high_all_corners", "coupling_mode", "in_phase_mode", "emitter_bypass", "split_bandwidth", "tank_coil_q",
    "couple_coil_q", "tank_coil_srf", "couple_coil_srf", "quadrature_error", "quadrature_error_mc", "phase_noise",
)
ESTIMATE_INDICES = tuple(CONSTRAINTS.index(name) for name in ESTIMATES)


# AREA
def area(point: Point, kit: Kit, allowances):
    """Drawn area estimate in um2: the coil row, and the cores beside it where a gap can't hold one."""
    width, height, coils = floor.floorplan(point.tank, point.couple, point.gap)
    per_area, per_perimeter = kit.cmim("typ")
    mims = 4 * floor.mim_area(point.c1, per_area, per_perimeter) + 4 * floor.mim_area(point.c2, per_area, per_perimeter)
    mims += 2 * floor.mim_area(point.c_e, per_area, per_perimeter) + 2 * floor.mim_area(point.c_fixed, per_area, per_perimeter)
    geometry = kit.varactor("typ", point.varactor_unit).geometry
    varactors = 4 * point.varactor_units * geometry["gate_area_um2"] * 4  # footprint four times the gate
    unit = kit.mirror_unit(point.mirror_scale)
    mirror = (1 + 8) * unit["gate_area_um2"] * 4  # reference and outputs; the bias unit is in the fixed part
    element = kit.mirror_filter(point.mirror_filter)
    if element:
        mirror += floor.mim_area(element["c_nominal_f"], per_area, per_perimeter)
    core = allowances["core_um2"] + (mims + varactors + mirror) / 0.7  # spacing between devices
    # The layout puts each core in a gap beside its tank and the mirror, bias and decoupling in the gaps and
    # under the coupling coil, so they add nothing to the row while a gap holds a core cell.
    beside = 0.0 if point.gap >= allowances["core_gap_um"] else core
    return {"coil_row_um2": coils, "coil_row_width_um": width, "coil_row_height_um": height,
            "core_um2": core, "total_um2": coils + beside}


# COIL ROWS
@lru_cache(maxsize=4096)
def coil_q(geometry, frequency, temp):
    """Q of the differential drive; the pattern search meets most coils again."""
    return float(model.differential(geometry, frequency, temp)["q"])


@lru_cache(maxsize=4096)
def coil_self_resonance(geometry):
    return model.self_resonance(geometry, points=240) or math.inf


def coil_constraints(point: Point, evaluator: Evaluator):
    result = []
    for corner in evaluator.spec.corners:
        temp = evaluator.temp(corner)
        result.append(Constraint("tank_coil_q", coil_q(point.tank, 4.17e9, temp), COIL_ROWS["tank_coil_q"], "min",
                                 corner))
        result.append(Constraint("couple_coil_q", coil_q(point.couple, 8.34e9, temp), COIL_ROWS["couple_coil_q"],
                                 "min", corner))
    for name, geometry in (("tank_coil_srf", point.tank), ("couple_coil_srf", point.couple)):
        result.append(Constraint(name, coil_self_resonance(geometry), COIL_ROWS[name], "min", "typ", unit="Hz"))
    return result


# TRIALS
def usable_varactors(spec, kit):
    """MOS varactor units whose Q at the tank frequency stays at least the specification's floor over the swing."""
    floor_q = spec.margins["varactor_q"]
    usable = [unit for unit in kit.varactor_units()
              if all(kit.varactor(corner, unit).least_q(spec.vdd, 0.35) >= floor_q for corner in spec.corners)]
    if not usable:
        raise SizingError(f"no MOS varactor unit keeps Q of {floor_q} at the tank frequency")
    return usable


def suggest(trial, spec: Specification, kit: Kit):
    r = spec.ranges
    # The divider is searched as its ratio and its sum, which the equations see more directly than C1 and C2.
    ratio = trial.suggest_float("divider_ratio", *r["divider_ratio"], step=0.01)
    total = trial.suggest_float("divider_ff", *r["divider_ff"], step=1.0)
    c1 = round(ratio * total, 1)
    return Point(
        tank_w=float(trial.suggest_int("tank_w", *r["tank_w_um"])),
        tank_d=trial.suggest_float("tank_d", *r["tank_d_um"], step=0.5),
        couple_w=float(trial.suggest_int("couple_w", *r["couple_w_um"])),
        couple_d=trial.suggest_float("couple_d", *r["couple_d_um"], step=0.5),
        nx=trial.suggest_categorical("nx", list(r["nx"])),
        c1=c1 * 1e-15,
        c2=round(total - c1, 1) * 1e-15,
        vref=trial.suggest_float("vref", *r["vref_v"], step=0.005),
        varactor_unit=trial.suggest_categorical("varactor_unit", usable_varactors(spec, kit)),
        mirror_scale=trial.suggest_categorical("mirror_scale", kit.mirror_scales()),
        mirror_filter=trial.suggest_categorical("mirror_filter", kit.mirror_filters()),
        gap=trial.suggest_float("gap", *r["gap_um"], step=1.0),
    )


def judge(point: Point, evaluator: Evaluator):
    """Solved point, every constraint and the figures, or None with the reason it cannot be evaluated."""
    try:
        solved = evaluator.solve(point)
        if solved is None:
            return None, "no fixed MIM centres the span: the tank holds too much capacitance", None, None
        constraints, figures = evaluator.evaluate(solved)
        constraints += coil_constraints(solved, evaluator)
    except (EquationError, TableError, GeometryError, ValueError, ZeroDivisionError) as error:
        return None, str(error), None, None
    return solved, None, constraints, figures


def violations(constraints):
    worst = worst_by_name(constraints)
    return [max(-worst[name].margin, 0.0) if name in worst else 0.0 for name in CONSTRAINTS]


def _constrain(trial, values):
    """Keep every violation with the trial; the sampler gets their sums, which is all it ranks by."""
    trial.set_user_attr("constraints", values)
    trial.set_constraint("required", sum(value for i, value in enumerate(values) if i not in ESTIMATE_INDICES))
    trial.set_constraint("estimated", sum(values[i] for i in ESTIMATE_INDICES))


def _objective(spec, kit, evaluator):
    def objective(trial):
        point = suggest(trial, spec, kit)
        try:
            point.tank, point.couple
        except GeometryError as error:
            _constrain(trial, [FAILED] * len(CONSTRAINTS))
            trial.set_user_attr("failure", str(error))
            return 1e9
        solved, failure, constraints, _ = judge(point, evaluator)
        if solved is None:
            _constrain(trial, [FAILED] * len(CONSTRAINTS))
            trial.set_user_attr("failure", failure)
            return 1e9
        _constrain(trial, violations(constraints))
        trial.set_user_attr("point", asdict(solved))
        return area(solved, kit, spec.allowances)["total_um2"]
    return objective


def search(spec: Specification, storage=None, trials=None, study_name=STUDY, build=Path("build"),
           polish_trials=None):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    logging.getLogger("optuna").setLevel(logging.WARNING)
    kit = Kit(spec.tables_path)
    evaluator = Evaluator(spec, kit)
    settings = spec.search
    trials = int(trials or settings["trials"])

    database = None
    if storage is None:
        folder = Path(build) / "size"
        folder.mkdir(parents=True, exist_ok=True)
        database = folder / f"{study_name}.db"
        if database.exists():
            database.unlink()  # a fresh study, so that the seed fixes the result
        load = False
    else:
        load = True  # workers on several machines share one study
    sampler = optuna.samplers.TPESampler(seed=int(settings["seed"]), multivariate=True)
    import warnings
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        if database is not None:
            storage = fresh_sqlite(database)
        study = optuna.create_study(study_name=study_name, storage=storage, sampler=sampler, direction="minimize",
                                    load_if_exists=load)
        if not study.trials and "start" in spec.data:
            study.enqueue_trial(dict(spec.data["start"]))
        objective = _objective(spec, kit, evaluator)
        study.optimize(objective, n_trials=trials, n_jobs=1, gc_after_trial=False)
        polish(study, objective, spec, kit, int(polish_trials if polish_trials is not None else settings["polish"]))
    return study, kit, evaluator


def fresh_sqlite(database):
    """Optuna storage on a new SQLite file whose commits do not wait for the disk.

    The file is deleted and written again on every run, so a crash loses nothing that the next run does not
    rebuild. A commit that waits for the disk takes about 1 ms here, and a trial makes some 25 of them.
    """
    import sqlite3

    import optuna

    def connect():
        connection = sqlite3.connect(database, check_same_thread=False)
        connection.execute("PRAGMA journal_mode = MEMORY")
        connection.execute("PRAGMA synchronous = OFF")
        return connection

    return optuna.storages.RDBStorage(f"sqlite:///{database}", engine_kwargs={"creator": connect})


# POLISH
def _rank(trial):
    """Least violation of the required constraints, then of the estimated rows, then least area."""
    values = trial.user_attrs.get("constraints")
    if trial.value is None or values is None or "point" not in trial.user_attrs:
        return (math.inf, math.inf, math.inf, trial.number)
    required = sum(value for i, value in enumerate(values) if i not in ESTIMATE_INDICES)
    estimated = sum(values[i] for i in ESTIMATE_INDICES)
    return (round(required, 9), round(estimated, 9), trial.value, trial.number)


def _steps(spec, kit):
    r = spec.ranges
    numeric = {  # name: (first step, least step, low, high)
        "tank_w": (2, 1, *r["tank_w_um"]), "tank_d": (20.0, 0.5, *r["tank_d_um"]),
        "couple_w": (2, 1, *r["couple_w_um"]), "couple_d": (20.0, 0.5, *r["couple_d_um"]),
        "divider_ratio": (0.08, 0.01, *r["divider_ratio"]), "divider_ff": (40.0, 1.0, *r["divider_ff"]),
        "vref": (0.02, 0.005, *r["vref_v"]),
        "gap": (20.0, 1.0, *r["gap_um"]),
    }
    choices = {"nx": list(r["nx"]), "varactor_unit": usable_varactors(spec, kit), "mirror_scale": kit.mirror_scales(),
               "mirror_filter": kit.mirror_filters()}
    return numeric, choices


def _snap(value, least, low):
    steps = round((value - low) / least)
    result = low + steps * least
    return int(round(result)) if isinstance(least, int) else round(result, 6)


def polish(study, objective, spec, kit, budget):
    """Pattern search from the best trial, each probe an enqueued trial of the same study.

    Each parameter moves one step each way; a probe that ranks better is kept. When a whole sweep finds
    nothing better, the numeric steps halve, down to the grid of the search.
    """
    if budget <= 0:
        return
    numeric, choices = _steps(spec, kit)
    # Trials are read without the deep copy that study.trials makes of every one of them on each call.
    best = min(study.get_trials(deepcopy=False), key=_rank)
    if _rank(best)[0] == math.inf:
        return
    steps = {name: first for name, (first, least, low, high) in numeric.items()}
    used = 0
    while used < budget:
        improved = False
        candidates = []
        for name, (first, least, low, high) in numeric.items():
            for sign in (1, -1):
                value = _snap(best.params[name] + sign * steps[name], least, low)
                if low <= value <= high and value != best.params[name]:
                    candidates.append({**best.params, name: value})
        for name, options in choices.items():
            for option in options:
                if option != best.params[name]:
                    candidates.append({**best.params, name: option})
        for params in candidates:
            if used >= budget:
                break
            study.enqueue_trial(params)
            study.optimize(objective, n_trials=1, n_jobs=1, gc_after_trial=False)
            used += 1
            trial = study.get_trials(deepcopy=False)[-1]
            if _rank(trial) < _rank(best):
                best = trial
                improved = True
                break
        if not improved:
            smaller = {name: max(numeric[name][1], type(numeric[name][1])(steps[name] / 2))
                       for name in steps}
            if smaller == steps:
                break
            steps = smaller


def pick(study):
    """Least area among trials that meet every constraint; else the best of those that meet the required ones.

    The estimated rows (quadrature and phase noise) may stay unmet, and then stand in the pending list with
    their best figure. A specification whose required constraints no trial meets is infeasible.
    """
    complete = [trial for trial in study.trials if _rank(trial)[0] != math.inf]
    if not complete:
        raise SizingError("no trial could be evaluated: " + _failures(study))
    best = min(complete, key=_rank)
    if _rank(best)[0] == 0:
        return best, _rank(best)[1] == 0
    failing = {}
    for trial in complete:
        for i, value in enumerate(trial.user_attrs["constraints"]):
            if value > 0 and i not in ESTIMATE_INDICES:
                failing.setdefault(i, []).append(value)
    # The binding constraint is the one that most trials miss, then the one missed by most.
    binding = max(failing, key=lambda i: (len(failing[i]), min(failing[i]), -i))
    raise SizingError(f"no design meets the specification in {len(study.trials)} trials; the binding constraint is "
                      f"{CONSTRAINTS[binding]}, missed by {len(failing[binding])} of {len(complete)} evaluated trials "
                      f"(by {min(failing[binding]):.1%} at the least)")


def _failures(study):
    reasons = sorted({trial.user_attrs.get("failure", "") for trial in study.trials} - {""})
    return "; ".join(reasons[:3]) or "unknown"


# DESIGN FILE
def _round(value, digits=5):
    if isinstance(value, float):
        if not math.isfinite(value):
            return None
        return float(f"{value:.{digits}g}")
    if isinstance(value, dict):
        return {key: _round(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_round(item, digits) for item in value]
    return value


def varactor_choice(spec: Specification, kit: Kit):
    """The DR-9 comparison: the emitter-base junction's own ratio from the kit model against the tank's need."""
    from micqo.equations.tank import choose_varactor, junction_capacitance, tuning_ratio_needed

    needed = tuning_ratio_needed(spec.rows["tuning_range"].limit * 1e6, spec.frequency)
    result = {"needed_ratio": needed}
    options = {}
    for corner in spec.corners:
        parameters = kit.eb_parameters(corner, 10)
        largest = junction_capacitance(parameters["cje"], parameters["pe"], parameters["me"], parameters["cbeo"], 0.0)
        smallest = junction_capacitance(parameters["cje"], parameters["pe"], parameters["me"], parameters["cbeo"], 1.2)
        result.setdefault("eb_ratio", {})[corner] = largest / smallest
    unit = kit.varactor_units()[0]
    for corner in spec.corners:
        varactor = kit.varactor(corner, unit)
        largest = float(varactor.at(0.0, [spec.vdd])[0][0])
        smallest = float(varactor.at(1.2, [spec.vdd])[0][0])
        result.setdefault("mos_ratio", {})[corner] = largest / smallest
    options["eb"] = (min(result["eb_ratio"].values()), 0.0)  # the junction is the smaller device
    options["mos"] = (min(result["mos_ratio"].values()), 1.0)
    result["chosen"] = choose_varactor(options, needed)
    if result["chosen"] is None:
        raise SizingError(f"neither varactor tunes: the tank needs a ratio of {needed:.4f}")
    return result


def _coil_entry(name, geometry, frequency, tap):
    figures = model.differential(geometry, frequency)
    hot = model.differential(geometry, frequency, 125.0, True, "max")
    return {
        "w": geometry.w, "s": geometry.s, "d": geometry.d, "nr_r": geometry.nr_r,
        "frequency_ghz": frequency / 1e9,
        "ports": {"LA": "LA", "LB": "LB", "LC": tap, "GND": "GND"},
        "target_nh": round(float(figures["l"]) * 1e9, 4),
        "q": round(float(figures["q"]), 2),
        "q_slow": round(float(hot["q"]), 2),
        "area_um2": round(floor.coil_side(geometry) ** 2, 1),
    }


def _varactor_size(kit, unit):
    geometry = kit.data["mos_varactor"]["geometry"][unit]
    return {"varactor_w_um": round(geometry["w_m"] * 1e6, 4), "varactor_l_um": round(geometry["l_m"] * 1e6, 4),
            "varactor_ng": int(geometry["ng"])}


def design_record(spec, kit, evaluator, point, constraints, figures, met, varactor, study, seed, trials):
    areas = area(point, kit, spec.allowances)
    spacing = floor.tank_spacing(point.tank, point.couple, point.gap)
    inductance = evaluator.coil(point.tank, "typ").inductance(spec.frequency)
    reference = evaluator.reference(point, "typ", 0.0)[1]
    parameters = {  # the coils' geometry is in cells
        "hbt": "npn13G2", "hbt_nx": point.nx, "hbt_instances": evaluator.hbt_instances(point),
        "c1_ff": point.c1 * 1e15, "c2_ff": point.c2 * 1e15,
        "vref_v": point.vref, "r_top_ohm": round(reference, 0),
        "r_b_ohm": point.r_b, "r_e_ohm": point.r_e, "c_e_pf": point.c_e * 1e12,
        "varactor": "sg13_lv_nmos", "varactor_unit": point.varactor_unit,
        **_varactor_size(kit, point.varactor_unit),
        "varactor_instances": point.varactor_instances, "varactor_m": point.varactor_multiplier,
        "c_fixed_ff": point.c_fixed * 1e15,
        "tail_ma": point.tail * 1e3, "iref_ua": point.tail / evaluator.ratio * 1e6,
        "mirror_ratio": evaluator.ratio, "bias_fingers": int(spec.circuit["bias_fingers"]),
        "mirror_scale": point.mirror_scale, "mirror_filter": point.mirror_filter,
        "coil_gap_um": point.gap,
    }
    grouped = {}
    for constraint in constraints:
        entry = grouped.setdefault(constraint.name, {})
        previous = entry.get(constraint.corner)
        if previous is None or constraint.margin < previous["margin"]:
            entry[constraint.corner] = {"value": constraint.value, "limit": constraint.limit,
                                        "margin": constraint.margin, "sense": constraint.sense,
                                        "vctrl": constraint.vctrl, "unit": constraint.unit}
    unmet = sorted({c.name for c in constraints if not c.met})
    return {
        "generated": f"by micqo size from {spec.path.name}, seed {seed}, {trials} trials; not edited by hand",
        "kit": "ihp-sg13g2",
        "cells": {
            "tank_coil": _coil_entry("tank_coil", point.tank, 4.17e9, "VDD"),
            "couple_coil": _coil_entry("couple_coil", point.couple, 8.34e9, "TAIL"),
        },
        "qvco": _round({
            "parameters": parameters,
            "varactor_choice": varactor,
            "area": areas,
            "tank_spacing_um": spacing,
            "tank_coupling_k": floor.dipole_coupling(point.tank, inductance, spacing) * spec.allowances["coupling_factor"],
            "coil_sheet": SHEET,
            "met": met and not unmet,
            "unmet": unmet,
            "constraints": grouped,
            "figures": figures,
        }),
    }


def write_design(record, out: Path):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(record, indent=2, allow_nan=False) + "\n"
    out.write_text(text)
    return out


def size(spec_path, out, storage=None, trials=None, build=Path("build"), polish_trials=None, start_map=True):
    from micqo.kit import kit_root

    spec = Specification(Path(spec_path))
    kit_root()  # the tables stand for the installed kit, so size for no other
    study, kit, evaluator = search(spec, storage, trials, build=build, polish_trials=polish_trials)
    varactor = varactor_choice(spec, kit)
    trial, met = pick(study)
    point = Point(**trial.user_attrs["point"])
    solved, failure, constraints, figures = judge(point, evaluator)
    if solved is None:
        raise SizingError(f"the chosen trial no longer evaluates: {failure}")
    record = design_record(spec, kit, evaluator, solved, constraints, figures, met, varactor, study,
                           spec.search["seed"], len(study.trials))
    if start_map:
        record["qvco"]["start_map"] = check_mode(record, Path(build) / "size" / "winner")
    return write_design(record, out), record


def check_mode(record, folder):
    """The winner's start map where its mode margin is least; a start that keeps the in-phase state stops
    the sizing, because the boundary of the mode constraint was fitted on other designs."""
    from micqo.bench.mode import winner_map

    corner, vctrl, outcomes = winner_map(record, folder)
    runs = [{"start_deg": start, "mode": found.mode, "left_in_phase_ns": _round(found.leave_ns, 2)}
            for start, found in outcomes]
    held = [run for run in runs if run["mode"] != "quadrature"]
    if held:
        raise SizingError(f"the winner ends {held[0]['mode']} from a {held[0]['start_deg']:g} degree start at "
                          f"{corner}, VCTRL {vctrl:g} V, where its mode margin is least")
    return {"corner": corner, "vctrl": vctrl, "runs": runs}
