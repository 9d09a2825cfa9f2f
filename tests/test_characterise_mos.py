import pytest

from conftest import ROOT
from micqo.characterise import mos
from micqo.characterise.spice import Corner, SimulationError, corners

WORK = ROOT / "build" / "characterise" / "mos" / "tests"
GATE = (1.2, 1.8)
CONTROL = (0.0, 1.2)


@pytest.fixture(scope="module")
def typ():
    return corners()["typ"]


@pytest.fixture(scope="module")
def table(typ):
    return mos.mos_varactor_table({"typ": typ}, WORK / "grid", gate_voltages=GATE, control_voltages=CONTROL)


def test_strong_inversion_against_oxide(table, typ):
    # Cox from toxo and epsroxo of the kit's RF model card; w is the width over all fingers.
    oxide = mos.oxide_capacitance(typ)
    for name, geometry in table["geometry"].items():
        hand = oxide * geometry["w_m"] * geometry["l_m"]
        simulated = table["figures"][name]["typ"]["c_f"][CONTROL.index(0.0)][GATE.index(1.8)]
        print(name, f"{simulated * 1e15:.2f} fF against Cox W L {hand * 1e15:.2f} fF")
        assert simulated == pytest.approx(hand, rel=0.25)


def test_tuning_ratio_at_tank_bias(table):
    for name, figures in table["figures"].items():
        print(name, figures["typ"]["c_ratio"], figures["typ"]["c_gate_ratio"])
        assert figures["typ"]["c_ratio"] > 2
        assert figures["typ"]["c_gate_ratio"] > 2


def test_quality_falls_with_length(table):
    # The channel resistance seen from the gate grows with the length squared; the gate resistance does not.
    quality = [figures["typ"]["q"][CONTROL.index(0.0)][GATE.index(1.2)] for figures in table["figures"].values()]
    print(quality)
    for shorter, longer in zip(quality, quality[1:]):
        assert shorter > 1.5 * longer > 0


def test_silent_corner_fails(typ, monkeypatch):
    real = mos.run

    def silent_slow(title, corner, body, control, folder):
        return {} if corner.name == "slow" else real(title, corner, body, control, folder)

    monkeypatch.setattr(mos, "run", silent_slow)
    slow = Corner("slow", "ss", 125.0, "wcs", "wcs", "wcs")
    with pytest.raises(SimulationError, match="at slow"):
        mos.mos_varactor_table({"typ": typ, "slow": slow}, WORK / "silent", units=(mos.UNITS[0],),
                               gate_voltages=(1.2,), control_voltages=(0.0,))


def test_garbled_figure_fails(typ, monkeypatch):
    real = mos.varactor_deck

    def garbled(*arguments):
        body, control = real(*arguments)
        return body, control + '\necho "c_sd_0 = 3.1e-14fF"'

    monkeypatch.setattr(mos, "varactor_deck", garbled)
    with pytest.raises(SimulationError, match="unreadable figure"):
        mos.mos_varactor_table({"typ": typ}, WORK / "garbled", units=(mos.UNITS[0],),
                               gate_voltages=(1.2,), control_voltages=(0.0,))


def test_unknown_process_fails():
    wrong = Corner("typ", "nokit", 27.0, "typ", "typ", "typ")
    log = WORK / "wrong" / "varactor" / "w5_l0.25_ng2" / "typ" / "run.out"
    log.unlink(missing_ok=True)
    with pytest.raises(SimulationError):
        mos.mos_varactor_table({"typ": wrong}, WORK / "wrong", units=(mos.UNITS[0],),
                               gate_voltages=(1.2,), control_voltages=(0.0,))
    assert "mos_nokit not found" in log.read_text()
    with pytest.raises(SimulationError, match="mos_nokit"):
        mos.oxide_capacitance(wrong)
