import math
from pathlib import Path

import pytest

from micqo.characterise import npn
from micqo.characterise.spice import SimulationError, corners

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "characterise" / "npn" / "tests"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
THERMAL = BOLTZMANN * 300.15 / CHARGE  # V at 27 C


@pytest.fixture(scope="module")
def kit_corners():
    return corners()


@pytest.fixture(scope="module")
def bipolar(kit_corners):
    # Two stripe counts keep the run short; every other count takes the same deck.
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(npn, "STRIPES", (1, 10))
        return npn.npn_table(kit_corners, WORK / "npn")


@pytest.fixture(scope="module")
def varactor(kit_corners):
    return npn.eb_varactor_table(kit_corners, WORK / "varactor")


@pytest.fixture(scope="module")
def passives(kit_corners):
    return npn.passives_table(kit_corners, WORK / "passives")


def _at(entry, per_stripe):
    return entry["ic_per_stripe_a"].index(per_stripe)


# NPN TABLE

def test_vbe_slope_is_one_thermal_voltage_per_e_fold(bipolar):
    entry = bipolar["typ"]["1"]
    low, high = _at(entry, 0.02e-3), _at(entry, 0.05e-3)
    per_decade = (entry["vbe_v"][high] - entry["vbe_v"][low]) / math.log10(0.05 / 0.02)
    assert per_decade == pytest.approx(THERMAL * math.log(10), rel=0.1)


def test_gm_matches_current_over_slope(bipolar):
    entry = bipolar["typ"]["1"]
    low, high = _at(entry, 0.02e-3), _at(entry, 0.05e-3)
    slope = (entry["vbe_v"][high] - entry["vbe_v"][low]) / math.log(0.05 / 0.02)
    assert entry["gm_s"][low] == pytest.approx(0.02e-3 / slope, rel=0.05)
    assert entry["gm_s"][low] == pytest.approx(0.02e-3 / THERMAL, rel=0.2)


def test_ft_matches_gm_over_capacitance(bipolar):
    entry = bipolar["typ"]["10"]
    index = _at(entry, 1e-3)
    hand = entry["gm_s"][index] / (2 * math.pi * (entry["cbe_f"][index] + entry["cbc_f"][index]))
    assert entry["ft_hz"][index] == pytest.approx(hand, rel=0.05)


def test_collector_capacitances_match_kit_junctions(bipolar):
    # npn13G2 at Nx = 10: cjc + cjep + cbco at about 0.25 V reverse, cjcp at 1 V reverse
    entry = bipolar["typ"]["10"]
    index = _at(entry, 0.02e-3)
    reverse = 1.0 - entry["vbe_v"][index]
    junction = (1.53e-15 + 3.56e-15) * 2.5 * (1 + reverse / 0.558) ** -0.12
    assert entry["cbc_f"][index] == pytest.approx(junction + 2.36e-15 * 2.5, rel=0.05)
    assert entry["ccs_f"][index] == pytest.approx(4.56e-15 * 2.5 ** 0.8 * (1 + 1.0 / 0.46) ** -0.23, rel=0.1)


def test_ft_peak_lies_inside_the_sweep(bipolar):
    for name, table in bipolar.items():
        for stripes, entry in table.items():
            top = max(entry["ft_hz"])
            assert top <= entry["ft_peak_hz"] < 1.05 * top, (name, stripes)
            assert entry["ic_a"][0] < entry["ft_peak_a"] < npn.PEAK_CEILING * int(stripes), (name, stripes)


def test_cold_corner_needs_more_vbe(bipolar, kit_corners):
    assert kit_corners["fast"].temp < kit_corners["slow"].temp
    fast, slow = bipolar["fast"]["1"], bipolar["slow"]["1"]
    fast_index, slow_index = _at(fast, 1e-3), _at(slow, 1e-3)
    assert fast["ic_a"][fast_index] == slow["ic_a"][slow_index] == 1e-3
    assert fast["vbe_v"][fast_index] > slow["vbe_v"][slow_index] + 0.05


# EMITTER-BASE VARACTOR

def test_dr9_case(varactor):
    entry = varactor["typ"]["10"]
    zero, reverse = entry["v_eb_v"].index(0.0), entry["v_eb_v"].index(1.2)
    assert entry["c_f"][zero] == pytest.approx(22.5e-15, rel=0.02)
    assert entry["c_f"][reverse] == pytest.approx(20.6e-15, rel=0.02)
    assert entry["c_f"][zero] / entry["c_f"][reverse] == pytest.approx(1.095, rel=0.01)


def test_simulated_varactor_follows_depletion_formula(varactor):
    for name, table in varactor.items():
        for stripes, entry in table.items():
            for bias in (0.0, 1.2):
                index = entry["v_eb_v"].index(bias)
                assert entry["c_f"][index] == pytest.approx(entry["c_formula_f"][index], rel=0.03), (name, stripes)


def test_varactor_q_matches_series_resistance(varactor):
    # npn13G2 at Nx = 10: re + rbx + rbi in series with cje, cbeo across the terminals
    entry = varactor["typ"]["10"]
    omega = 2 * math.pi * npn.VARACTOR_FREQUENCY
    series = 7.13 * 0.4 + (6.93 + 22.0) * 0.4 ** 0.95
    junction = 20.568e-15
    hand = entry["c_f"][0] * omega / (omega * junction) ** 2 / series
    assert entry["q"][0] == pytest.approx(hand, rel=0.15)


def test_eb_parameters_at_dr9_case(kit_corners):
    parameters = npn.eb_parameters(10, kit_corners["typ"])
    assert parameters["cje"] == pytest.approx(8.418e-15 * 2.5 ** 0.975)
    assert parameters["cbeo"] == pytest.approx(8.0e-16 * 2.5 ** 0.975)
    assert (parameters["pe"], parameters["me"]) == (0.92, 0.12)
    assert npn.eb_parameters(10, kit_corners["slow"])["cje"] == pytest.approx(1.17 * parameters["cje"])


# PASSIVES

def test_mim_capacitance(passives):
    assert passives["typ"]["cmim"]["area_ff_um2"] == pytest.approx(1.5, rel=0.1)
    assert passives["typ"]["cmim"]["perimeter_af_um"] == pytest.approx(40.0, rel=0.1)


@pytest.mark.parametrize("kind, sheet, tolerance, contact", [
    ("rppd", 260.0, 0.1, 35.0),
    ("rhigh", 1360.0, 0.1, 80.0),
    ("rsil", 7.0, 0.15, 4.5),
])
def test_resistor_sheet_and_head(passives, kind, sheet, tolerance, contact):
    entry = passives["typ"][kind]
    assert entry["sheet_ohm_sq_27c"] == pytest.approx(sheet, rel=tolerance)
    assert entry["head_ohm_27c"] == pytest.approx(contact / entry["width_um"], rel=0.1)


def test_rhigh_temperature_coefficient(passives, kit_corners):
    rise = kit_corners["slow"].temp - 27.0
    entry = passives["slow"]["rhigh"]
    assert entry["sheet_ohm_sq"] / entry["sheet_ohm_sq_27c"] == pytest.approx(1 - 2300e-6 * rise + 2.1e-6 * rise ** 2,
                                                                             rel=0.02)


def test_round5():
    assert npn.round5(1.2345678e-15) == 1.2346e-15
    assert npn.round5(-0.000123456) == -0.00012346


# FAILURES

MODEL_TEXT = {
    "sg13g2_hbt_mod.lib": """* made-up device file
.subckt npn13G2 c b e bn
.param Nx=1
Q1 c b e bn npnmodel
.model npnmodel npn
+ cje = '1e-15*Nx*vbic_cje'
+ pe = 0.9
+ me = 0.2
+ cbeo = '2e-16*Nx'
.ends npn13G2
""",
    "cornerHBT.lib": """* made-up corner file
.LIB hbt_typ
.param vbic_cje = 2.0
.ENDL hbt_typ
.LIB hbt_bcs
.param vbic_cje = 1.5
.ENDL hbt_bcs
.LIB hbt_wcs
.param vbic_cjc = 1.0
.ENDL hbt_wcs
""",
}


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in npn.MODEL_FILES:
        (models / name).write_text(MODEL_TEXT.get(name, "* made-up model file\n"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return models


def test_fake_kit_expressions_are_evaluated(fake_kit, kit_corners):
    parameters = npn.eb_parameters(3, kit_corners["typ"])
    assert parameters == pytest.approx({"cje": 6e-15, "pe": 0.9, "me": 0.2, "cbeo": 6e-16})
    assert npn.eb_parameters(3, kit_corners["fast"])["cje"] == pytest.approx(4.5e-15)


def test_missing_model_file_fails(fake_kit, kit_corners):
    (fake_kit / "sg13g2_hbt_mod.lib").unlink()
    with pytest.raises(SimulationError, match="sg13g2_hbt_mod.lib"):
        npn.eb_parameters(1, kit_corners["typ"])
    with pytest.raises(SimulationError, match="sg13g2_hbt_mod.lib"):
        npn.npn_table(kit_corners, WORK / "unused")


def test_missing_parameter_fails(fake_kit, kit_corners):
    device = fake_kit / "sg13g2_hbt_mod.lib"
    device.write_text(device.read_text().replace("+ me = 0.2\n", ""))
    with pytest.raises(SimulationError, match="sets no me"):
        npn.eb_parameters(1, kit_corners["typ"])


def test_missing_corner_scale_fails(fake_kit, kit_corners):
    with pytest.raises(SimulationError, match="hbt_wcs sets no vbic_cje"):
        npn.eb_parameters(1, kit_corners["slow"])


def test_unparsable_expression_fails(fake_kit, kit_corners):
    device = fake_kit / "sg13g2_hbt_mod.lib"
    device.write_text(device.read_text().replace("'2e-16*Nx'", "'2e-16*(Nx'"))
    with pytest.raises(SimulationError, match="cannot evaluate"):
        npn.eb_parameters(1, kit_corners["typ"])


def test_missing_subcircuit_fails(fake_kit, kit_corners):
    device = fake_kit / "sg13g2_hbt_mod.lib"
    device.write_text(device.read_text().replace(".ends npn13G2", ""))
    with pytest.raises(SimulationError, match="no complete npn13G2"):
        npn.eb_parameters(1, kit_corners["typ"])


def test_wrong_kit_fails(tmp_path, monkeypatch, kit_corners):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="ihp-sg13g2"):
        npn.eb_parameters(1, kit_corners["typ"])
    with pytest.raises(SimulationError, match="ihp-sg13g2"):
        npn.passives_table(kit_corners, WORK / "unused")


def test_missing_ngspice_fails(tmp_path, monkeypatch, kit_corners):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        npn.passives_table(kit_corners, WORK / "unused")
