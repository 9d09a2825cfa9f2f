"""micqo netlist qvco: bad design input, repeatable output, kit devices only, the qvco's ports and coils,
device counts and drawn sizes.

We run the netlister on a fixed design, tests/cases/netlist/qvco.json: the sized point of designs/qvco.json
with the varactor unit's drawn size and a gate filter from the kit tables, so that these tests do not move
with the sizer. Every output goes into tmp_path.
"""

import filecmp
import json
import math
import subprocess
import sys

import pytest

from conftest import ROOT
from micqo.characterise.spice import Corner, run
from micqo.coupling import INSTANCES, coupling_lines
from micqo.design import load
from micqo.schematic import cmim_side, cmim_value, load_kit, resistor_length, resistor_value

CASE = ROOT / "tests" / "cases" / "netlist" / "qvco.json"
KIT_DEVICES = {"npn13G2", "cap_cmim", "rppd", "rhigh", "sg13_lv_nmos"}
OUR_CELLS = {"vco_core", "tank_coil", "couple_coil"}
IDEAL = set("KLCRVIEGFHB")
QVCO_PORTS = ["VDD", "GND", "IREF", "VCTRL", "IP", "IN", "QP", "QN"]
TYP = Corner("typ", "tt", 27.0, "typ", "typ", "typ")


# HELPERS
def _case():
    return json.loads(CASE.read_text())


def _micqo(folder, design, out="out", bench="bench/qvco_bench.spice"):
    """micqo netlist qvco in its own process, inside folder; status, stdout and stderr lines."""
    result = subprocess.run([sys.executable, "-m", "micqo", "--design", str(design), "netlist", "qvco",
                             "--out", str(folder / out), "--bench", str(folder / bench)],
                            cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines(), result.stderr.strip().splitlines()


def _logical(text):
    """Lines with continuations joined, comments and blank lines left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def _instance(line):
    tokens = line.split()
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    positional = [token for token in tokens if "=" not in token]
    return {"name": positional[0], "nodes": positional[1:-1], "cell": positional[-1], "params": params,
            "line": line}


def _cells(text):
    """Subcircuits of a netlist by name: ports, instances and any other line inside them."""
    cells, current = {}, None
    for line in _logical(text):
        word = line.split()[0].upper()
        if word == ".SUBCKT":
            name, *ports = line.split()[1:]
            current = cells[name] = {"ports": ports, "instances": [], "other": []}
        elif word == ".ENDS":
            current = None
        elif current is None:
            raise AssertionError(f"line outside a subcircuit: {line}")
        elif word.startswith("X"):
            current["instances"].append(_instance(line))
        else:
            current["other"].append(line)
    return cells


def _metres(value):
    """A size as Hdl21 writes it, '15.95u', in um."""
    value = value.strip("'")
    assert value.endswith("u"), value
    return float(value[:-1])


# WRITTEN NETLISTS
@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    status, out, err = _micqo(folder, CASE)
    assert status == 0, "\n".join(out + err)
    texts = {path.stem: path.read_text() for path in (folder / "out").glob("*.spice")}
    assert sorted(texts) == ["couple_coil", "qvco", "tank_coil", "vco_core"]
    cells = {}
    for name in ("vco_core", "qvco"):
        found = _cells(texts[name])
        # each file holds its own cell alone; the coils and the core are other files
        assert list(found) == [name]
        cells[name] = found[name]
    return {"folder": folder, "texts": texts, "cells": cells}


# BAD INPUT
def _bad(tmp_path, edit):
    data = _case()
    edit(data)
    path = tmp_path / "qvco.json"
    path.write_text(json.dumps(data))
    return _micqo(tmp_path, path)


def _nothing_written(tmp_path):
    spice = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*.spice"))
    return not spice and not (tmp_path / "bench" / "qvco_bench.spice").exists()


def _drop(name):
    return lambda data: data["qvco"]["parameters"].pop(name)


def _set(name, value):
    return lambda data: data["qvco"]["parameters"].__setitem__(name, value)


def _kit(data):
    data["kit"] = "nokit"


@pytest.mark.parametrize("edit, words", [
    (_drop("c1_ff"), "lack c1_ff"),
    (_set("r_e_ohm", -5), "r_e_ohm = -5"),
    (_set("c2_ff", -11.9), "c2_ff = -11.9"),
    (_set("c_e_pf", math.nan), "c_e_pf = nan"),
    (_set("hbt_instances", 0), "hbt_instances = 0"),
    (_kit, "unknown kit 'nokit'"),
], ids=["no_c1", "negative_r_e", "negative_c2", "nan_c_e", "no_hbt_instances", "nokit"])
def test_bad_design_stops_with_one_error(tmp_path, edit, words):
    status, out, err = _bad(tmp_path, edit)
    assert status != 0
    assert len(err) == 1, err
    assert err[0].startswith("micqo:") and words in err[0], err[0]
    assert _nothing_written(tmp_path), out


# The coil gap is read only after the four schematics are on disk, and a missing one is no caught error.
def test_negative_gap_writes_no_netlist(tmp_path):
    status, out, err = _bad(tmp_path, _set("coil_gap_um", -5.0))
    assert status != 0 and len(err) == 1 and err[0].startswith("micqo:") and "gap" in err[0], err
    assert _nothing_written(tmp_path), out


def test_missing_gap_stops_with_one_error(tmp_path):
    status, out, err = _bad(tmp_path, _drop("coil_gap_um"))
    assert status != 0 and len(err) == 1 and err[0].startswith("micqo:") and "coil_gap_um" in err[0], err
    assert _nothing_written(tmp_path), out


# REPEATABLE OUTPUT
def test_fixed_design_gives_identical_netlists(written, tmp_path):
    # a second process, so that no cache and no hash order of the first run carries over
    status, out, err = _micqo(tmp_path, CASE)
    assert status == 0, "\n".join(out + err)
    first, second = written["folder"], tmp_path
    names = sorted(path.name for path in (first / "out").iterdir())
    assert names == sorted(path.name for path in (second / "out").iterdir())
    for name in names:
        assert (first / "out" / name).read_bytes() == (second / "out" / name).read_bytes(), name
    assert filecmp.cmp(first / "bench" / "qvco_bench.spice", second / "bench" / "qvco_bench.spice", shallow=False)


# KIT DEVICES ONLY
@pytest.mark.parametrize("cell", ["vco_core", "qvco"])
def test_cells_hold_kit_devices_and_our_cells_only(written, cell):
    entry = written["cells"][cell]
    assert entry["instances"]
    assert not entry["other"], entry["other"]
    for instance in entry["instances"]:
        line = instance["line"]
        assert instance["name"][0].upper() not in IDEAL and instance["name"][0].upper() == "X", line
        assert instance["cell"] in KIT_DEVICES | OUR_CELLS, line
        assert instance["cell"] != cell, line
        if instance["cell"] in KIT_DEVICES:
            assert instance["params"].get("m", "'1'") == "'1'", line
        else:
            assert "m" not in instance["params"] and not instance["params"], line
    # nothing of the sort hides in the raw text either
    for line in _logical(written["texts"][cell]):
        assert " m=" not in line or " m='1'" in line, line


# The generator writes the design's varactor_m as m= on the kit varactor; the specification lets the sizer pick
# 1 to 16, so a sized point with more than one unit per instance would break the m='1' rule above.
def test_varactor_multiplier_is_no_m(tmp_path):
    data = _case()
    data["qvco"]["parameters"]["varactor_m"] = 3
    path = tmp_path / "qvco.json"
    path.write_text(json.dumps(data))
    status, out, err = _micqo(tmp_path, path)
    if status != 0:
        assert len(err) == 1 and err[0].startswith("micqo:") and "varactor_m" in err[0], err
        return
    core = _cells((tmp_path / "out" / "vco_core.spice").read_text())["vco_core"]
    for instance in core["instances"]:
        assert instance["params"].get("m", "'1'") == "'1'", instance["line"]


# PORTS AND COILS
def test_qvco_ports_and_coil_instances(written):
    qvco, core = written["cells"]["qvco"], written["cells"]["vco_core"]
    assert qvco["ports"] == QVCO_PORTS
    assert core["ports"] == ["P", "N", "VCTRL", "VREF", "COUPLE", "GND"]
    by_name = {instance["name"].upper(): instance for instance in qvco["instances"]}
    coils = {"XTANK_I": ("tank_coil", ["IP", "IN", "VDD", "GND"]),
             "XTANK_Q": ("tank_coil", ["QP", "QN", "VDD", "GND"]),
             "XCOUPLE": ("couple_coil", ["EI", "EQ", "TAIL", "GND"])}
    # the K lines of the bench include address these three instance names
    assert set(coils) == set(INSTANCES.values())
    for name, (cell, nodes) in coils.items():
        assert by_name[name]["cell"] == cell and by_name[name]["nodes"] == nodes
    assert by_name["XCORE_I"]["nodes"] == ["IP", "IN", "VCTRL", "VREF", "EI", "GND"]
    assert by_name["XCORE_Q"]["nodes"] == ["QP", "QN", "VCTRL", "VREF", "EQ", "GND"]
    assert [i["cell"] for i in qvco["instances"]].count("vco_core") == 2
    # no coil inside the core
    assert not {instance["name"].upper() for instance in core["instances"]} & set(coils)
    assert not {instance["cell"] for instance in core["instances"]} & {"tank_coil", "couple_coil"}
    # each K line's path reaches an inductor of the coil cells: XL1 of inductor3, halves L_a and L_b
    coils_of_design, data = load(CASE)
    _, body = coupling_lines(coils_of_design["tank_coil"].geometry, coils_of_design["couple_coil"].geometry,
                             float(data["qvco"]["parameters"]["coil_gap_um"]))
    library = (ROOT / "models" / "coils.spice").read_text().lower()
    assert "\nl_a a2 lc" in library and "\nl_b b2 lb" in library
    for line in body:
        for path in line.split()[1:3]:
            letter, dut, instance, inner, inductor = path.split(".")
            assert (letter, dut) == ("L", "XDUT") and instance in coils and inductor in ("L_A", "L_B")
            assert f"\n{inner} " in "\n" + written["texts"][coils[instance][0]], line


# COUNTS
def test_varactors_and_hbts_are_instances(written):
    parameters = _case()["qvco"]["parameters"]
    core, qvco = written["cells"]["vco_core"], written["cells"]["qvco"]
    varactors = [i for i in core["instances"] if i["cell"] == "sg13_lv_nmos" and i["params"].get("rfmode") == "'1'"]
    assert len(varactors) == 2 * parameters["varactor_instances"]
    for varactor in varactors:
        assert (_metres(varactor["params"]["w"]), _metres(varactor["params"]["l"])) == (
            parameters["varactor_w_um"], parameters["varactor_l_um"])
        assert varactor["params"]["ng"] == f"'{parameters['varactor_ng']}'"
    # every MOS of the core is a varactor; the mirror's MOS in the qvco take the plain model card
    assert all(i["params"].get("rfmode") == "'1'" for i in core["instances"] if i["cell"] == "sg13_lv_nmos")
    assert all(i["params"].get("rfmode") == "'0'" for i in qvco["instances"] if i["cell"] == "sg13_lv_nmos")

    # hbt_instances per transistor of the pair, two transistors in a core and two cores in the qvco
    hbts = [i for i in core["instances"] if i["cell"] == "npn13G2"]
    assert len(hbts) == 2 * parameters["hbt_instances"]
    cores = sum(1 for i in qvco["instances"] if i["cell"] == "vco_core")
    assert cores * len(hbts) == 4 * parameters["hbt_instances"]
    stripes = parameters["hbt_nx"] // parameters["hbt_instances"]
    assert all(i["params"]["Nx"] == f"'{stripes}'" for i in hbts)
    for collector in ("P", "N"):
        side = [i for i in hbts if i["nodes"][0] == collector]
        assert sum(int(i["params"]["Nx"].strip("'")) for i in side) == parameters["hbt_nx"]


# DRAWN SIZES
def _passives():
    return json.loads((ROOT / "models" / "kit_tables.json").read_text())["passives"]["typ"]


def _by_name(cell, name):
    return next(i for i in cell["instances"] if i["name"] == name)


def test_drawn_mim_and_resistor_by_hand(written):
    parameters = _case()["qvco"]["parameters"]
    kit = load_kit()
    table = _passives()
    core = written["cells"]["vco_core"]

    # MIM: area and perimeter terms of the table, side from the netlist
    c1 = parameters["c1_ff"] * 1e-15
    side = _metres(_by_name(core, "xc1p")["params"]["w"])
    assert _metres(_by_name(core, "xc1p")["params"]["l"]) == side
    assert side == cmim_side(c1, kit)
    hand = (table["cmim"]["area_ff_um2"] * side ** 2 + table["cmim"]["perimeter_af_um"] * 1e-3 * 4 * side) * 1e-15
    assert hand == pytest.approx(c1, rel=5e-3)
    assert cmim_value(cmim_side(c1, kit), kit) == pytest.approx(c1, rel=5e-3)

    # rppd: sheet over the width less its offset, two heads scaled from the table's width
    rppd = table["rppd"]
    size = _by_name(core, "xre")["params"]
    width, length = _metres(size["w"]), _metres(size["l"])
    assert length == resistor_length(parameters["r_e_ohm"], "rppd", width, kit)
    hand = rppd["sheet_ohm_sq"] * length / (width + rppd["width_delta_um"]) + 2 * rppd["head_ohm"] * rppd["width_um"] / width
    assert hand == pytest.approx(parameters["r_e_ohm"], rel=5e-3)
    assert resistor_value("rppd", width, length, kit) == pytest.approx(parameters["r_e_ohm"], rel=5e-3)


def test_drawn_r_e_in_ngspice(written, tmp_path):
    # the netlisted R_E line itself, between a 1 V source and ground, on the kit's typical resistor models
    instance = _by_name(written["cells"]["vco_core"], "xre")
    params = " ".join(f"{key}={value}" for key, value in instance["params"].items())
    body = "\n".join(["vtop top 0 dc 1", f"xre top 0 0 {instance['cell']} {params}"])
    figures = run("netlisted R_E", TYP, body, "op\nlet r_e_ohm = -1 / vtop#branch\nprint r_e_ohm", tmp_path / "rppd")
    print(f"R_E {figures['r_e_ohm']:.3f} Ohm in ngspice, {_case()['qvco']['parameters']['r_e_ohm']} Ohm designed")
    assert figures["r_e_ohm"] == pytest.approx(_case()["qvco"]["parameters"]["r_e_ohm"], rel=0.02)
