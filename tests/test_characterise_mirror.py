import math

import pytest

from conftest import ROOT
from micqo.characterise import mirror
from micqo.characterise.spice import SimulationError, corners, need, run
from micqo.characterise.tables import echo, worst_corner

WORK = ROOT / "build" / "characterise" / "mos" / "tests"
BOLTZMANN = 1.380649e-23
CURRENT = 2.5e-3  # A, tail
VOLTAGE = 0.3  # V, tail node


@pytest.fixture(scope="module")
def typ():
    return corners()["typ"]


@pytest.fixture(scope="module")
def table(typ):
    return mirror.mirror_table({"typ": typ}, WORK, scales=(1, 4), filters=("none", "r1m_c20p"),
                               currents=(CURRENT,), voltages=(VOLTAGE,))


def _noise(table, scale, name, frequency="1mhz"):
    return table["noise"][scale][name]["typ"][f"noise_{frequency}_a_rthz"][0][0]


def test_thermal_hand_value_at_scale_four(table, typ):
    # The reference leg's noise reaches the output times the small-signal gain of the mirror.
    dc = table["dc"]["x4"]["typ"]
    gm_out, gm_ref, gds_ref = (dc[key][0][0] for key in ("gm_out_s", "gm_ref_s", "gds_ref_s"))
    gain = gm_out / (gm_ref + gds_ref)
    simulated = _noise(table, "x4", "none")
    for gamma in (2 / 3, 1.0):
        hand = math.sqrt(4 * BOLTZMANN * (typ.temp + 273.15) * gamma * (gm_out + gain ** 2 * gm_ref))
        print(f"gamma {gamma:.2f}: hand {hand * 1e12:.1f} pA/rtHz, simulated {simulated * 1e12:.1f}")
        assert hand / 1.5 < simulated < hand * 1.5


def test_scale_one_is_flicker_bound(typ):
    # At 20/0.3 um the kit puts the flicker knee near 7 MHz, so thermal noise alone misses by more than 2;
    # the sum of each device's own thermal and flicker densities must still match the noise analysis.
    devices = ["xref"] + [f"xout{index}" for index in range(mirror.RATIO)]
    control = [f"alter iref dc = {CURRENT / mirror.RATIO:g}", f"alter vtail dc = {VOLTAGE:g}", "op"]
    for device in devices:
        for parameter in ("sid", "sfl", "gm", "gds", "lp_ef"):
            control += echo(f"{parameter}_{device}", f"@n.{device}.nsg13_lv_nmos[{parameter}]")
    control += ["destroy all", "noise v(sense) iref dec 1 1e5 1e6", "setplot noise1"]
    control += echo("noise", "onoise_spectrum[1]")
    figures = run("mirror noise sources", typ, mirror.mirror_body(1, None), "\n".join(control),
                  WORK / "mirror" / "sources")

    def density(device, flicker=True):
        sid, sfl, ef = need(figures, [f"sid_{device}", f"sfl_{device}", f"lp_ef_{device}"], device)
        return sid + (sfl / 1e6 ** ef if flicker else 0.0)

    gm_out = sum(need(figures, [f"gm_{device}" for device in devices[1:]], "outputs"))
    gm_ref, gds_ref = need(figures, ["gm_xref", "gds_xref"], "reference")
    gain = gm_out / (gm_ref + gds_ref)
    total = math.sqrt(sum(density(device) for device in devices[1:]) + gain ** 2 * density("xref"))
    thermal = math.sqrt(sum(density(device, False) for device in devices[1:]) + gain ** 2 * density("xref", False))
    simulated = need(figures, ["noise"], "mirror")[0]
    print(f"simulated {simulated * 1e12:.1f}, sources {total * 1e12:.1f}, thermal {thermal * 1e12:.1f} pA/rtHz")
    assert simulated == pytest.approx(total, rel=0.1)
    assert simulated > 2 * thermal


def test_filter_lowers_noise_at_1mhz(table):
    for scale in ("x1", "x4"):
        assert _noise(table, scale, "r1m_c20p") < 0.7 * _noise(table, scale, "none")


def test_larger_scale_lowers_noise(table):
    for name in ("none", "r1m_c20p"):
        assert _noise(table, "x4", name) < 0.7 * _noise(table, "x1", name)
    assert _noise(table, "x4", "none", "100khz") < _noise(table, "x1", "none", "100khz")


def test_filter_elements_hit_nominal(table):
    values = table["filter_values"]["r1m_c20p"]["typ"]
    assert values["r_ohm"] == pytest.approx(1e6, rel=0.01)
    assert values["c_f"] == pytest.approx(20e-12, rel=0.01)
    assert table["filters"]["r1m_c20p"]["cmim"]["count"] * 8e-12 >= 20e-12


def test_dc_figures(table):
    dc = table["dc"]["x1"]["typ"]
    assert 0.8 * CURRENT < dc["output_current_a"][0][0] < 1.1 * CURRENT
    assert 0.3 < dc["reference_gate_v"][0] < 0.7
    assert 0.05 < dc["vdsat_v"][0][0] < VOLTAGE
    assert table["units"]["x4"]["gate_area_um2"] == pytest.approx(16 * 6.0)


def test_worst_corner_in_either_order():
    values = {"typ": 1.0, "fast": 3.0, "slow": 2.0}
    for order in (values, dict(reversed(values.items()))):
        assert worst_corner(order) == ("fast", 3.0)
        assert worst_corner(order, larger_is_worse=False) == ("typ", 1.0)


def test_worst_noise_in_either_order():
    noise = {
        "typ": {"noise_100khz_a_rthz": [[2.0, 1.0]], "noise_1mhz_a_rthz": [[1.0, 5.0]]},
        "fast": {"noise_100khz_a_rthz": [[1.0, 3.0]], "noise_1mhz_a_rthz": [[4.0, 2.0]]},
    }
    for order in (noise, dict(reversed(noise.items()))):
        worst = mirror.worst_noise(order)
        assert worst["noise_100khz_a_rthz"] == [[2.0, 3.0]]
        assert worst["noise_100khz_corner"] == [["typ", "fast"]]
        assert worst["noise_1mhz_a_rthz"] == [[4.0, 5.0]]
        assert worst["noise_1mhz_corner"] == [["fast", "typ"]]


def test_silent_corner_fails(typ, monkeypatch):
    monkeypatch.setattr(mirror, "run", lambda *arguments: {})
    with pytest.raises(SimulationError, match="at typ: ngspice printed no"):
        mirror.mirror_table({"typ": typ}, WORK / "silent", scales=(1,), filters=("none",),
                            currents=(CURRENT,), voltages=(VOLTAGE,))


def test_missing_noise_figure_fails(typ, monkeypatch):
    real = mirror.run

    def without_noise(*arguments):
        figures = real(*arguments)
        figures.pop("noise1_0_0")
        return figures

    monkeypatch.setattr(mirror, "run", without_noise)
    with pytest.raises(SimulationError, match="noise1_0_0"):
        mirror.mirror_table({"typ": typ}, WORK / "missing", scales=(1,), filters=("none",),
                            currents=(CURRENT,), voltages=(VOLTAGE,))


def test_unknown_filter_fails(typ):
    with pytest.raises(SimulationError, match="r10m"):
        mirror.mirror_table({"typ": typ}, WORK / "unknown", filters=("r10m",))
