import json
import math
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from micqo.cli import main
from micqo.coil import model
from micqo.coil.geometry import CoilGeometry
from micqo.equations import area as floor
from micqo.equations.devices import NPN_COLUMNS, Kit, TableError
from micqo.equations.limits import worst_by_name
from micqo.kit import KitError
from micqo.layout.coil import CoilShapes
from micqo.search import (CONSTRAINTS, ESTIMATES, coil_q, coil_self_resonance, judge, pick, search, size,
                          varactor_choice)
from micqo.size import Evaluator, Point, SizingError, Specification

from conftest import DESIGN, ROOT

SPEC = ROOT / "specs" / "qvco_c_band.toml"
LIMITS = ROOT / "signoff" / "qvco.limits.toml"


@pytest.fixture(scope="module")
def evaluator():
    spec = Specification(SPEC)
    return Evaluator(spec, Kit(spec.tables_path))


@pytest.fixture(scope="module")
def chosen():
    record = json.loads(DESIGN.read_text())
    return Point(**{key: value for key, value in _point(record).items()})


def _point(record):
    p = record["qvco"]["parameters"]
    tank, couple = record["cells"]["tank_coil"], record["cells"]["couple_coil"]
    return {
        "tank_w": tank["w"], "tank_d": tank["d"], "couple_w": couple["w"], "couple_d": couple["d"], "nx": p["hbt_nx"], "c1": p["c1_ff"] * 1e-15, "c2": p["c2_ff"] * 1e-15,
        "vref": p["vref_v"], "varactor_unit": p["varactor_unit"], "mirror_scale": p["mirror_scale"],
        "mirror_filter": p["mirror_filter"], "gap": p["coil_gap_um"], "varactor_instances": p["varactor_instances"],
        "varactor_multiplier": p["varactor_m"], "tail": p["tail_ma"] * 1e-3, "c_e": p["c_e_pf"] * 1e-12,
        "r_e": p["r_e_ohm"], "r_b": p["r_b_ohm"], "c_fixed": p["c_fixed_ff"] * 1e-15,
    }


def _spec_copy(tmp_path, text=None, limits=None):
    limits_path = tmp_path / "limits.toml"
    limits_path.write_text(limits if limits is not None else LIMITS.read_text())
    spec = (text if text is not None else SPEC.read_text())
    spec = spec.replace('limits = "../signoff/qvco.limits.toml"', f'limits = "{limits_path}"')
    spec = spec.replace('tables = "../models/kit_tables.json"', f'tables = "{ROOT / "models" / "kit_tables.json"}"')
    path = tmp_path / "spec.toml"
    path.write_text(spec)
    return path


# BAD INPUT
def test_missing_garbled_and_short_specifications(tmp_path):
    with pytest.raises(SizingError, match="no specification"):
        Specification(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = [")
    with pytest.raises(SizingError, match="not TOML"):
        Specification(garbled)
    short = tmp_path / "short.toml"
    short.write_text('kit = "ihp-sg13g2"\nvdd = 1.2\n')
    with pytest.raises(SizingError, match="lacks"):
        Specification(short)


def test_unknown_kit(tmp_path):
    path = _spec_copy(tmp_path, SPEC.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(KitError, match="nokit"):
        Specification(path)


def test_limits_without_a_row(tmp_path):
    limits = LIMITS.read_text().replace('name = "vce_peak"', 'name = "vce_top"')
    with pytest.raises(SizingError, match="vce_peak"):
        Specification(_spec_copy(tmp_path, limits=limits))


def test_monte_carlo_held_at_its_worst_control_voltage(evaluator, chosen):
    constraints, figures = evaluator.evaluate(chosen)
    held = [constraint for constraint in constraints if constraint.name == "quadrature_error_mc"]
    worst = figures["typ"]["quadrature_mc_deg"]
    assert len(worst) == 7
    assert [(constraint.corner, constraint.vctrl) for constraint in held] == [("typ", max(worst, key=worst.get))]
    assert held[0].value == max(worst.values())
    assert held[0].limit == pytest.approx(3.0 - evaluator.margins["monte_carlo_deg"])


def test_stripes_that_do_not_split_into_the_instances(tmp_path):
    text = SPEC.read_text()
    assert "nx = [2, 3, 4, 5, 6, 8]" in text and "hbt_instance_stripes = 1 " in text
    paired = text.replace("hbt_instance_stripes = 1 ", "hbt_instance_stripes = 2 ")
    with pytest.raises(SizingError, match="nx 3, 5 do not split into instances of 2"):
        Specification(_spec_copy(tmp_path, paired))
    even = paired.replace("nx = [2, 3, 4, 5, 6, 8]", "nx = [2, 4, 6, 8]")
    assert Specification(_spec_copy(tmp_path, even)).ranges["nx"] == [2, 4, 6, 8]


@pytest.mark.parametrize("value", ["0", "1.5", "true"])
def test_instance_stripes_not_a_whole_count(tmp_path, value):
    text = SPEC.read_text().replace("hbt_instance_stripes = 1 ", f"hbt_instance_stripes = {value} ")
    with pytest.raises(SizingError, match="hbt_instance_stripes must be a whole count"):
        Specification(_spec_copy(tmp_path, text))


def test_hbt_instances_follow_the_stripes(evaluator, chosen):
    assert evaluator.hbt_instances(replace(chosen, hbt_instances=0)) == chosen.nx
    assert evaluator.hbt_instances(replace(chosen, nx=8, hbt_instances=0)) == 8
    assert evaluator.hbt_instances(replace(chosen, nx=8, hbt_instances=2)) == 2


def test_missing_pdk_root_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "qvco.json"
    assert main(["size", str(SPEC), "--out", str(out), "--trials", "2", "--polish", "0"]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not out.exists()


def test_infeasible_core_current_names_the_binding_row(tmp_path, monkeypatch, capsys):
    limits = LIMITS.read_text().replace("max = 3.2\n", "max = 1.0\n", 1)
    path = _spec_copy(tmp_path, limits=limits)
    out = tmp_path / "qvco.json"
    monkeypatch.chdir(tmp_path)
    assert main(["size", str(path), "--out", str(out), "--trials", "12", "--polish", "4"]) == 2
    error = capsys.readouterr().err
    assert "binding constraint is core_current" in error
    assert not out.exists()


# REPRODUCIBLE
def test_fixed_seed_writes_the_same_bytes(tmp_path, design_data):
    # A short search that starts from the committed design, so that it finds a design in a few trials.
    text = SPEC.read_text()
    p = _point(design_data)
    total = round((p["c1"] + p["c2"]) * 1e15, 1)
    values = {"tank_w": int(p["tank_w"]), "tank_d": p["tank_d"], "couple_w": int(p["couple_w"]),
              "couple_d": p["couple_d"], "nx": p["nx"], "divider_ratio": round(p["c1"] * 1e15 / total, 2),
              "divider_ff": total, "vref": p["vref"], "varactor_unit": p["varactor_unit"],
              "mirror_scale": p["mirror_scale"], "mirror_filter": p["mirror_filter"], "gap": p["gap"]}
    start = "\n".join(f"{key} = {json.dumps(value)}" for key, value in values.items())
    text = text[:text.index("[start]")] + "[start]\n" + start + "\n\n" + text[text.index("[search]"):]
    path = _spec_copy(tmp_path, text)
    # the winner's start map is left out here; the rebuilt design of signoff's check carries it
    first, _ = size(path, tmp_path / "first.json", trials=6, build=tmp_path / "build", polish_trials=6, start_map=False)
    second, _ = size(path, tmp_path / "second.json", trials=6, build=tmp_path / "build", polish_trials=6,
                     start_map=False)
    assert first.read_bytes() == second.read_bytes()
    assert json.loads(first.read_text())["generated"].startswith("by micqo size")


# AREA MODEL
@pytest.mark.parametrize("geometry", [CoilGeometry(6.0, 2.1, 317.5), CoilGeometry(4.0, 2.1, 218.5),
                                      CoilGeometry(8.0, 2.1, 165.7), CoilGeometry(14.0, 2.1, 150.0)])
def test_coil_area_against_the_drawn_cell(geometry):
    x1, y1, x2, y2 = CoilShapes(geometry).bbox()
    assert floor.coil_side(geometry) ** 2 == pytest.approx((x2 - x1) * (y2 - y1), rel=0.02)


def test_design_coils_against_their_cells(design_data):
    for name, entry in design_data["cells"].items():
        geometry = CoilGeometry(entry["w"], entry["s"], entry["d"], entry["nr_r"])
        x1, y1, x2, y2 = CoilShapes(geometry).bbox()
        assert entry["area_um2"] == pytest.approx((x2 - x1) * (y2 - y1), rel=0.02), name


# JUST PAST EACH LIMIT
def _worst(evaluator, point, name):
    solved, failure, constraints, _ = judge(point, evaluator)
    assert failure is None
    return worst_by_name(constraints)[name]


@pytest.mark.parametrize("name", ["startup_gain", "tank_amplitude", "vce_peak", "headroom", "split", "in_phase_mode",
                                  "varactor_gate"])
def test_one_percent_past_each_limit(evaluator, chosen, name, monkeypatch):
    spec = evaluator.spec
    if name == "headroom":
        # the margin over vdsat, with the table's floor out of the way (it has a test of its own)
        monkeypatch.setattr(evaluator.kit, "mirror_floor", lambda: 0.0)
    found = _worst(evaluator, chosen, name)
    saved_rows, saved_margins = dict(spec.rows), dict(spec.margins)
    try:
        for factor, met in ((0.99, False), (1.01, True)):
            # place the limit so that the design's figure sits 1 % past it, or 1 % inside
            if found.sense == "min":
                limit = found.value / factor
            else:
                limit = found.value * factor
            spec.rows.update(saved_rows)
            spec.margins.update(saved_margins)
            if name == "startup_gain":
                spec.margins["startup_gain"] = limit
            elif name == "tank_amplitude":
                spec.rows["tank_amplitude"] = replace(saved_rows["tank_amplitude"], limit=limit)
            elif name == "vce_peak":
                spec.margins["vce"] = saved_rows["vce_peak"].limit - limit
            elif name == "headroom":
                spec.margins["tail_headroom"] = limit
            elif name == "in_phase_mode":
                spec.margins["in_phase_mode_deg"] = limit
            elif name == "varactor_gate":
                spec.margins["varactor_gate"] = evaluator.circuit["varactor_gate_max_v"] - limit
            else:
                spec.margins["split"] = (1 + saved_margins["split"]) * limit / found.limit - 1
            constraints, _ = evaluator.evaluate(chosen)
            result = worst_by_name(constraints)[name]
            assert result.met is met, (name, factor, result)
    finally:
        spec.rows.clear()
        spec.rows.update(saved_rows)
        spec.margins.clear()
        spec.margins.update(saved_margins)


def test_split_held_at_the_simulated_amplitude(evaluator, chosen):
    """The measured amplitude ratio raises the split threshold; at 1 it is the equations' own."""
    spec = evaluator.spec
    op = evaluator.operate(chosen, "fast", 1.2)
    saved = spec.measured["amplitude_ratio"]
    try:
        thresholds = []
        for ratio in (1.0, 1.2):
            spec.measured["amplitude_ratio"] = ratio
            thresholds.append(evaluator.split_threshold(op))
    finally:
        spec.measured["amplitude_ratio"] = saved
    assert min(evaluator.amplitude_ratio(corner) for corner in spec.corners) > 1.0
    assert thresholds[1] > 1.1 * thresholds[0]


def test_amplitude_ratio_at_each_corner(evaluator, chosen):
    """A ratio for each corner scales that corner's amplitude alone and narrows the accuracy; a corner missing
    from it fails."""
    spec = evaluator.spec
    saved = spec.measured["amplitude_ratio"]
    try:
        spec.measured["amplitude_ratio"] = {"typ": 1.0, "fast": 1.0, "slow": 1.0}
        _, base = evaluator.evaluate(chosen)
        narrow = evaluator.amplitude_accuracy()
        spec.measured["amplitude_ratio"] = {"typ": 1.0, "fast": 1.5, "slow": 1.0}
        _, raised = evaluator.evaluate(chosen)
        spec.measured["amplitude_ratio"] = 1.0
        wide = evaluator.amplitude_accuracy()
        spec.measured["amplitude_ratio"] = {"typ": 1.0, "fast": 1.5}
        with pytest.raises(SizingError, match="at slow"):
            evaluator.evaluate(chosen)
    finally:
        spec.measured["amplitude_ratio"] = saved
    assert raised["fast"]["amplitude_v"][0.0] == pytest.approx(1.5 * base["fast"]["amplitude_v"][0.0], rel=1e-12)
    assert raised["typ"]["amplitude_v"][0.0] == base["typ"]["amplitude_v"][0.0]
    assert narrow == spec.margins["amplitude_accuracy_measured"] < wide == spec.margins["amplitude_accuracy"]


# PICKS, BOTH ORDERS
def _trial(number, area, violations):
    return SimpleNamespace(number=number, value=area, params={},
                           user_attrs={"constraints": violations, "point": {}})


@pytest.mark.parametrize("areas, expected", [((1.0, 2.0), 0), ((2.0, 1.0), 1)])
def test_least_area_of_feasible_trials(areas, expected):
    zero = [0.0] * len(CONSTRAINTS)
    study = SimpleNamespace(trials=[_trial(0, areas[0], zero), _trial(1, areas[1], zero)])
    trial, met = pick(study)
    assert trial.number == expected and met


@pytest.mark.parametrize("first, second, expected", [(0.1, 0.3, 0), (0.3, 0.1, 1)])
def test_best_estimate_when_the_rows_stay_unmet(first, second, expected):
    index = CONSTRAINTS.index(ESTIMATES[1])
    values = [[0.0] * len(CONSTRAINTS), [0.0] * len(CONSTRAINTS)]
    values[0][index], values[1][index] = first, second
    study = SimpleNamespace(trials=[_trial(0, 1.0, values[0]), _trial(1, 5.0, values[1])])
    trial, met = pick(study)
    assert trial.number == expected and not met


def test_required_miss_is_infeasible():
    values = [0.0] * len(CONSTRAINTS)
    values[CONSTRAINTS.index("vce_peak")] = 0.05
    with pytest.raises(SizingError, match="vce_peak"):
        pick(SimpleNamespace(trials=[_trial(0, 1.0, values)]))


# THE CHOSEN POINT
def test_dr9_on_the_kit_tables(evaluator):
    choice = varactor_choice(evaluator.spec, evaluator.kit)
    assert choice["chosen"] == "mos"
    assert max(choice["eb_ratio"].values()) < choice["needed_ratio"] < min(choice["mos_ratio"].values())


def test_every_constraint_is_evaluated(design_data):
    held = set(design_data["qvco"]["constraints"])
    skipped = {"span_low_all_corners", "span_high_all_corners"}  # stretch rows, held only on request
    assert held == set(CONSTRAINTS) - skipped


@pytest.mark.parametrize("corner, probe", [("typ", 0.525), ("fast", 0.663), ("slow", 0.383)])
def test_equations_reproduce_the_probe(evaluator, corner, probe):
    # The transient probe's 1.89 nH point: Nx 4, C1 108 fF, C2 74 fF, R_B 2 kOhm, R_E 50 Ohm, C_E 2 pF, a 1:8
    # mirror of 20 / 0.3 um units and 7 varactor instances. Its smaller amplitude at VCTRL 0 against ours.
    point = Point(tank_w=12.0, tank_d=215.0, couple_w=6.0, couple_d=117.0, nx=4, c1=108e-15, c2=74e-15, vref=1.1,
                  varactor_unit="w5_l0.25_ng2", mirror_scale="x1", mirror_filter="none", gap=50.0,
                  varactor_instances=7, varactor_multiplier=3, tail=2.8e-3, c_e=2e-12, r_e=50.0, r_b=2000.0)
    point = evaluator.centre(point)
    amplitude = evaluator.operate(point, corner, 0.0).amplitude
    assert amplitude == pytest.approx(probe, rel=evaluator.spec.margins["amplitude_accuracy"])


def test_tank_coupling_allowance_covers_the_filament_sum(design_data):
    from micqo.coil.neumann import coil_coupling

    cells = design_data["cells"]
    tank = CoilGeometry(cells["tank_coil"]["w"], cells["tank_coil"]["s"], cells["tank_coil"]["d"], 2)
    couple = CoilGeometry(cells["couple_coil"]["w"], cells["couple_coil"]["s"], cells["couple_coil"]["d"], 2)
    spacing = floor.tank_spacing(tank, couple, design_data["qvco"]["parameters"]["coil_gap_um"])
    assert spacing == pytest.approx(design_data["qvco"]["tank_spacing_um"], rel=1e-4)
    measured = abs(coil_coupling(tank, tank, spacing)["k_diff"])
    allowance = design_data["qvco"]["tank_coupling_k"]
    print(f"tank to tank at {spacing:.1f} um: filament sum {measured:.5f}, allowance {allowance:.5f}")
    assert measured <= allowance


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_binding_constraint_is_the_one_most_trials_miss(order):
    # vce_peak is missed by both trials, split by one; the order of the trials must not matter
    values = [[0.0] * len(CONSTRAINTS), [0.0] * len(CONSTRAINTS)]
    values[0][CONSTRAINTS.index("vce_peak")] = 0.02
    values[1][CONSTRAINTS.index("vce_peak")] = 0.05
    values[1][CONSTRAINTS.index("split")] = 0.4
    trials = [_trial(0, 1.0, values[0]), _trial(1, 2.0, values[1])]
    with pytest.raises(SizingError, match=r"vce_peak, missed by 2 of 2 evaluated trials \(by 2\.0% at the least\)"):
        pick(SimpleNamespace(trials=[trials[i] for i in order]))


def test_headroom_keeps_the_tail_inside_the_mirror_table(evaluator, chosen, monkeypatch):
    # a table floor just above the design's lowest tail node fails headroom, one just under passes
    lowest = min((evaluator.operate(chosen, corner, vctrl) for corner in evaluator.spec.corners
                  for vctrl in (0.0, 1.2)), key=lambda op: op.v_tail)
    for offset, met in ((0.005, False), (-0.005, True)):
        monkeypatch.setattr(evaluator.kit, "mirror_floor", lambda: lowest.v_tail + offset)
        constraints, _ = evaluator.evaluate(chosen)
        headroom = [c for c in constraints if c.name == "headroom" and c.corner == lowest.corner
                    and c.vctrl == lowest.vctrl]
        assert headroom and headroom[0].met is met, (offset, headroom)


# CACHES AND FAST READS
def _npn_by_np_interp(kit, corner, nx, current):
    entry = kit.data["npn13G2"][corner][str(nx)]
    grid = entry["ic_per_stripe_a"]
    return {key: float(np.interp(math.log(current / nx), np.log(grid), entry[column]))
            for key, column in NPN_COLUMNS}


def _mirror_by_np_interp(kit, grid, current, voltage):
    table = kit.data["mirror"]
    column = [float(np.interp(voltage, table["v_tail_v"], row)) for row in grid]
    return float(np.interp(current, table["tail_current_a"], column))


def test_npn_reads_as_np_interp(evaluator):
    kit = evaluator.kit
    grid = kit.data["npn13G2"]["typ"]["4"]["ic_per_stripe_a"]
    for corner in ("typ", "slow"):
        for current in (grid[0] * 4, 0.8e-3, 1.37e-3, grid[3] * 4, grid[-1] * 4):
            figures = kit.npn(corner, 4, current)
            for key, value in _npn_by_np_interp(kit, corner, 4, current).items():
                assert figures[key] == value, (corner, current, key)
    with pytest.raises(TableError, match="lies outside"):
        kit.npn("typ", 4, grid[-1] * 4 * 1.01)


def test_mirror_reads_as_np_interp(evaluator):
    kit = evaluator.kit
    table = kit.data["mirror"]
    grid = table["dc"]["x1"]["fast"]["output_current_a"]
    currents = table["tail_current_a"]
    voltages = table["v_tail_v"]
    for current in (currents[0], 1.83e-3, currents[2], 2.61e-3, currents[-1]):
        for voltage in (voltages[0], 0.273, voltages[3], 0.41, voltages[-1]):
            assert kit._mirror_grid(grid, current, voltage) == _mirror_by_np_interp(kit, grid, current, voltage)
    with pytest.raises(TableError, match="lies outside"):
        kit._mirror_grid(grid, currents[-1] * 1.01, voltages[0])


@pytest.mark.parametrize("order", [(0.0, 0.9), (0.9, 0.0)])
def test_varactor_rows_follow_the_control_voltage(evaluator, order):
    kit = evaluator.kit
    unit = kit.varactor_units()[0]
    gate = np.linspace(0.9, 1.5, 7)
    kept = kit.varactor("typ", unit)
    for vctrl in order:
        fresh = Kit(kit.path).varactor("typ", unit)
        for got, expected in zip(kept.at(vctrl, gate), fresh.at(vctrl, gate)):
            assert np.array_equal(got, expected)
    assert not np.array_equal(kept.at(order[0], gate)[0], kept.at(order[1], gate)[0])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_kept_operating_points_equal_fresh_ones(evaluator, chosen, order):
    points = [chosen, replace(chosen, c_fixed=chosen.c_fixed + 20e-15)]
    for index in order:
        kept = evaluator.operate(points[index], "fast", 1.2)
        fresh = Evaluator(evaluator.spec, evaluator.kit).operate(points[index], "fast", 1.2)
        assert kept == fresh
        kept.amplitude = -1.0  # a caller's change stays with its copy
        assert evaluator.operate(points[index], "fast", 1.2) == fresh
    assert evaluator.operate(points[0], "fast", 1.2).frequency != evaluator.operate(points[1], "fast", 1.2).frequency


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_kept_corner_scales_equal_the_kit_ratios(order):
    spec = Specification(SPEC)
    kit = Kit(spec.tables_path)
    evaluator = Evaluator(spec, kit)
    for corner in order:
        assert evaluator.scale_r(corner, "rppd") == kit.sheet(corner, "rppd") / kit.sheet("typ", "rppd")
        assert evaluator.scale_r(corner, "rhigh") == kit.sheet(corner, "rhigh") / kit.sheet("typ", "rhigh")
        assert evaluator.scale_c(corner) == kit.cmim(corner)[0] / kit.cmim("typ")[0]
    assert evaluator.scale_r("slow", "rppd") != evaluator.scale_r("fast", "rppd")


def test_kept_coils_follow_the_point(chosen):
    wider = replace(chosen, tank_d=chosen.tank_d + 10.0)
    assert chosen.tank == CoilGeometry(chosen.tank_w, 2.1, chosen.tank_d, 2)
    assert wider.tank == CoilGeometry(chosen.tank_w, 2.1, chosen.tank_d + 10.0, 2)
    assert wider.couple == chosen.couple


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_kept_coil_rows_equal_the_model(order):
    geometries = [CoilGeometry(9.0, 2.1, 250.0), CoilGeometry(12.0, 2.1, 276.5)]
    for index in order:
        geometry = geometries[index]
        assert coil_q(geometry, 4.17e9, 125.0) == float(model.differential(geometry, 4.17e9, 125.0)["q"])
        assert coil_self_resonance(geometry) == model.self_resonance(geometry, points=240)
    assert coil_q(geometries[0], 4.17e9, 27.0) != coil_q(geometries[1], 4.17e9, 27.0)


def test_storage_url_takes_the_study(tmp_path):
    spec = Specification(SPEC)
    url = f"sqlite:///{tmp_path / 'shared.db'}"
    study, _, _ = search(spec, url, trials=2, build=tmp_path / "build", polish_trials=0)
    assert len(study.trials) == 2
    assert (tmp_path / "shared.db").is_file() and not (tmp_path / "build" / "size").exists()
    again, _, _ = search(spec, url, trials=1, build=tmp_path / "build", polish_trials=0)
    assert len(again.trials) == 3  # loaded, not started afresh


@pytest.mark.parametrize("step, met", [(-0.01, False), (0.01, True)])
def test_monte_carlo_just_either_side_of_its_limit(tmp_path, chosen, step, met):
    spec = Specification(SPEC)
    constraints, _ = Evaluator(spec, Kit(spec.tables_path)).evaluate(chosen)
    value = next(c.value for c in constraints if c.name == "quadrature_error_mc")
    # the row's 3 degrees less the margin lands just under or just over the estimate
    margin = 3.0 - value - step
    text = SPEC.read_text().replace("monte_carlo_deg = 0.3 ", f"monte_carlo_deg = {margin!r} ")
    assert text != SPEC.read_text()
    spec = Specification(_spec_copy(tmp_path, text))
    constraints, _ = Evaluator(spec, Kit(spec.tables_path)).evaluate(chosen)
    held = next(c for c in constraints if c.name == "quadrature_error_mc")
    assert held.met is met
