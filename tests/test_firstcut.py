import pytest

from micqo.coil import firstcut
from micqo.coil.firstcut import SpecificationError, choose, choose_coil
from micqo.kit import KitError

from conftest import ROOT

SPEC = ROOT / "specs" / "qvco_c_band.toml"
TANK = {"frequency_ghz": 4.17, "capacitance_pf": 1.0, "min_q": 10.0, "tap": "VDD"}
SEARCH = {"widths_um": [12.0], "space_um": 2.1, "max_opening_um": 300.0, "q_temp_c": 125.0}


def test_default_specification_reaches_targets():
    design = choose(SPEC)
    for name, entry in design["cells"].items():
        assert entry["inductance_nh"] == pytest.approx(entry["target_nh"], rel=2e-3), name
        assert entry["inductance_nh"] >= entry["target_nh"]


# Q AT THE HOT CORNER
def test_q_just_past_limit():
    entry = choose_coil("tank_coil", TANK, SEARCH)
    hot = entry["q_hot"]
    assert choose_coil("tank_coil", dict(TANK, min_q=hot - 0.01), SEARCH)["w"] == 12.0
    with pytest.raises(SpecificationError, match="Q of at least"):
        choose_coil("tank_coil", dict(TANK, min_q=hot + 0.01), SEARCH)


# SMALLEST AREA, BOTH ORDERS
@pytest.mark.parametrize("areas, expected", [({10.0: 1.0, 12.0: 2.0}, 10.0), ({10.0: 2.0, 12.0: 1.0}, 12.0)])
def test_least_area_wins(monkeypatch, areas, expected):
    monkeypatch.setattr(firstcut, "_area", lambda geometry: areas[geometry.w])
    search = dict(SEARCH, widths_um=[10.0, 12.0])
    assert choose_coil("tank_coil", dict(TANK, min_q=1.0), search)["w"] == expected


def test_unreachable_inductance_fails():
    with pytest.raises(SpecificationError, match="no width"):
        choose_coil("tank_coil", TANK, dict(SEARCH, max_opening_um=60.0))


# BAD SPECIFICATION
def test_missing_garbled_and_wrong_kit(tmp_path):
    with pytest.raises(SpecificationError, match="no specification"):
        choose(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = [")
    with pytest.raises(SpecificationError, match="not TOML"):
        choose(garbled)
    wrong = tmp_path / "wrong.toml"
    wrong.write_text(SPEC.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(KitError, match="nokit"):
        choose(wrong)
    short = tmp_path / "short.toml"
    short.write_text('kit = "ihp-sg13g2"\n')
    with pytest.raises(SpecificationError, match="lacks"):
        choose(short)
