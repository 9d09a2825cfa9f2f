import json
from pathlib import Path

import pytest

from micqo.characterise.npn import knee_table
from micqo.characterise.resistance import npn_resistances
from micqo.characterise.spice import SimulationError, corners
from micqo.equations.devices import Kit, TableError
from micqo.kit import KitError

from conftest import ROOT

TABLES = ROOT / "models" / "kit_tables.json"
WORK = ROOT / "build" / "characterise" / "lead" / "tests"


@pytest.fixture(scope="module")
def kit_corners():
    return corners()


# HBT RESISTANCES
def test_resistances_by_hand(kit_corners):
    # re = 7.13 (4/Nx) and rbx + rbi = (6.93 + 22.0) (4/Nx)^0.95 at the typical scale of 1
    assert npn_resistances(4, kit_corners["typ"]) == pytest.approx({"re_ohm": 7.13, "rb_ohm": 28.93}, rel=1e-9)
    assert npn_resistances(2, kit_corners["typ"])["rb_ohm"] == pytest.approx(28.93 * 2 ** 0.95, rel=1e-9)


def test_resistance_without_parameter_fails(tmp_path, monkeypatch, kit_corners):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in ("cornerRES.lib", "cornerCAP.lib", "resistors_mod.lib", "capacitors_mod.lib"):
        (models / name).write_text("* made-up model file\n")
    (models / "sg13g2_hbt_mod.lib").write_text(
        ".subckt npn13G2 c b e bn\n.model m npn\n+ re = '7*(4/Nx)'\n+ rbx = '7*vbic_rbx'\n.ends npn13G2\n")
    (models / "cornerHBT.lib").write_text(".LIB hbt_typ\n.param vbic_re = 1.0\n.param vbic_rbx = 1.0\n.ENDL hbt_typ\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="sets no rbi"):
        npn_resistances(4, kit_corners["typ"])


# SATURATION KNEE
def test_knee_at_typ_against_the_table(kit_corners):
    table = knee_table({"typ": kit_corners["typ"]}, WORK / "knee")["typ"]
    knees = table["knee_v"]
    assert all(0.05 < knee < 0.3 for knee in knees)
    assert knees == sorted(knees)  # a larger current leaves saturation at a higher Vce
    # the knee deck's own Vbe at 0.25 mA per stripe against the npn table's, self-heating aside
    npn = json.loads(TABLES.read_text())["npn13G2"]["typ"]["4"]
    vbe = npn["vbe_v"][npn["ic_per_stripe_a"].index(0.0003)]
    assert table["vbe_v"][0] == pytest.approx(vbe - 0.026 * 0.182, abs=0.01)  # 0.25 against 0.3 mA


# TABLE READER
def test_reader_picks_and_clips():
    kit = Kit(TABLES)
    knee = kit.data["npn_knee"]["slow"]
    assert kit.knee("slow", knee["ic_per_stripe_a"][1]) == pytest.approx(knee["knee_v"][1], rel=1e-9)
    assert kit.knee("slow", 1e-9) == pytest.approx(knee["knee_v"][0], rel=1e-9)
    with pytest.raises(TableError, match="corner nokit"):
        kit.npn("nokit", 4, 1e-3)
    with pytest.raises(TableError, match="outside"):
        kit.npn("typ", 4, 1.0)


def test_reader_bad_files(tmp_path):
    with pytest.raises(TableError, match="no kit tables"):
        Kit(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(TableError, match="not JSON"):
        Kit(garbled)
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"kit": "ihp-sg13g2"}))
    with pytest.raises(TableError, match="lacks"):
        Kit(short)
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps({"kit": "nokit"}))
    with pytest.raises(KitError, match="nokit"):
        Kit(wrong)


# CORNERS
def test_garbled_corners_fail(tmp_path):
    missing = tmp_path / "missing.toml"
    missing.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "typ"\nprocess = "tt"\n')
    with pytest.raises(SimulationError, match="no readable corners"):
        corners(missing)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\n")
    with pytest.raises(SimulationError, match="no readable corners"):
        corners(garbled)
    with pytest.raises(SimulationError, match="no specification corners"):
        corners(tmp_path / "absent.toml")


@pytest.mark.parametrize("weak", [0, 2])
def test_least_varactor_q_both_orders(weak):
    from micqo.equations.devices import Varactor

    gate = [0.8, 1.2, 1.6]
    capacitance = [[10e-15] * 3, [10e-15] * 3]
    conductance = [[1e-5] * 3, [1e-5] * 3]
    conductance[1][weak] = 1e-4  # ten times the loss at one gate voltage
    varactor = Varactor(gate, [0.0, 1.2], capacitance, conductance, {})
    omega = 2 * 3.141592653589793 * 4.17e9
    assert varactor.least_q(1.2, 0.4) == pytest.approx(omega * 10e-15 / 1e-4, rel=1e-9)
    assert varactor.least_q(1.2, 0.0) == pytest.approx(omega * 10e-15 / 1e-5, rel=1e-9)  # outside the swing
