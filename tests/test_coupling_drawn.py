import tomllib

import klayout.db as db
import numpy as np
import pytest

from conftest import ROOT
from micqo.coil.geometry import CoilGeometry
from micqo.coil.neumann import PORT_NAMES
from micqo.coupling import CouplingError, PAIRS, coupling_lines, drawn_mutuals, mutuals
from micqo.equations.area import coil_side
from micqo.layout.coil import write_coil
from micqo.layout.floorplan import Placement, coil_placements

CASES = {entry["name"]: CoilGeometry(entry["w"], entry["s"], entry["d"], entry["nr_r"])
         for entry in tomllib.loads((ROOT / "tests" / "cases" / "coils" / "coils.toml").read_text())["coil"]}
TANK, COUPLE = CASES["tank"], CASES["couple"]
GAP = 150.0  # um, coil_gap_um of designs/qvco.json


# COIL LAYOUTS
def _draw(folder, tank=TANK, couple=COUPLE):
    write_coil(folder / "tank_coil.gds", "tank_coil", tank, PORT_NAMES)
    write_coil(folder / "couple_coil.gds", "couple_coil", couple, PORT_NAMES)
    return folder


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return _draw(tmp_path_factory.mktemp("gds"))


@pytest.fixture(scope="module")
def placed(gds):
    return drawn_mutuals(gds, coil_placements(TANK, COUPLE, GAP))


def _row(gap):
    beside = (coil_side(TANK) + coil_side(COUPLE)) / 2 + gap
    return {"tank_i": Placement("xtank_i", "tank_coil", db.DCplxTrans(1, 0, False, -beside, 0)),
            "couple": Placement("xcouple", "couple_coil", db.DCplxTrans()),
            "tank_q": Placement("xtank_q", "tank_coil", db.DCplxTrans(1, 0, False, beside, 0))}


def _close(found, expected, rel=0.01):
    """Entries above 1 % of the largest agree within rel."""
    floor = 0.01 * np.abs(expected).max()
    big = np.abs(expected) > floor
    assert big.any()
    assert np.allclose(found[big], expected[big], rtol=rel, atol=0), (found, expected)


# UNTURNED ROW
def test_row_reproduces_mutuals(gds):
    found = drawn_mutuals(gds, _row(GAP))
    expected = mutuals(TANK, COUPLE, GAP)
    for pair in PAIRS:
        _close(found[pair], expected[pair])


# TURNS AND MIRROR
def test_common_turn_keeps_mutuals(gds, placed):
    turn = db.DCplxTrans(1, 37, False, 40, -25)
    turned = {key: Placement(p.instance, p.cell, turn * p.trans)
              for key, p in coil_placements(TANK, COUPLE, GAP).items()}
    found = drawn_mutuals(gds, turned)
    for pair in PAIRS:
        _close(found[pair], placed[pair])


def test_mirror_sets_the_signs(placed):
    tanks = placed[("tank_i", "tank_q")]
    # tank Q is tank I mirrored about x = 0 with the current kept LA to LB, so it circulates the other way: M > 0
    assert (tanks > 0).all()
    assert (mutuals(TANK, COUPLE, GAP)[("tank_i", "tank_q")] < 0).all()
    assert tanks[0][1] == pytest.approx(tanks[1][0], rel=1e-9, abs=0)

    # The mirror maps the coupling coil onto itself with half A onto half B run backwards, hence
    # M(tank I half i, couple half j) = -M(couple half 1-j, tank Q half i).
    left, right = placed[("tank_i", "couple")], placed[("couple", "tank_q")]
    for i in range(2):
        for j in range(2):
            assert left[i][j] == pytest.approx(-right[1 - j][i], rel=1e-3, abs=0)


# K LINES
def test_lines_from_the_folder_match_a_fresh_drawing(gds, placed):
    table, body = coupling_lines(TANK, COUPLE, GAP, gds)
    assert (table, body) == coupling_lines(TANK, COUPLE, GAP)
    assert len(body) == 12 and body[0].split()[1:3] == ["L.XDUT.XTANK_I.XL1.L_A", "L.XDUT.XTANK_Q.XL1.L_A"]
    assert float(body[0].split()[3]) > 0


# GARBLED INPUT
def test_missing_placement_fails(gds):
    placements = coil_placements(TANK, COUPLE, GAP)
    del placements["tank_q"]
    with pytest.raises(CouplingError, match="no placement for tank_q"):
        drawn_mutuals(gds, placements)


def test_gds_without_the_cell_fails(tmp_path):
    write_coil(tmp_path / "tank_coil.gds", "other_coil", TANK, PORT_NAMES)
    write_coil(tmp_path / "couple_coil.gds", "couple_coil", COUPLE, PORT_NAMES)
    with pytest.raises(CouplingError, match="holds no cell tank_coil"):
        drawn_mutuals(tmp_path, coil_placements(TANK, COUPLE, GAP))
    with pytest.raises(CouplingError, match="no coil layout"):
        drawn_mutuals(tmp_path / "absent", coil_placements(TANK, COUPLE, GAP))


def test_layout_of_another_coil_fails(tmp_path):
    _draw(tmp_path, tank=CASES["tank_pass6"])
    with pytest.raises(CouplingError, match="run micqo layout"):
        coupling_lines(TANK, COUPLE, GAP, tmp_path)


def test_overlapping_cells_fail(gds):
    with pytest.raises(CouplingError, match="overlap"):
        drawn_mutuals(gds, _row(-50.0))
