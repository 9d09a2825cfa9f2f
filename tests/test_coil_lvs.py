import pytest

from micqo.design import load
from micqo.extract import parse_coils, run_kit_lvs
from micqo.layout.coil import write_coil

from conftest import DESIGN


# DR-3: THE KIT DECK READS OUR GEOMETRY
@pytest.mark.parametrize("name", ["tank_coil", "couple_coil"])
def test_kit_deck_reads_design_geometry(tmp_path, name):
    coils, _ = load(DESIGN)
    coil = coils[name]
    gds = write_coil(tmp_path / f"{name}.gds", name, coil.geometry, coil.ports)
    devices = parse_coils(run_kit_lvs(gds, name, tmp_path / "lvs"), name)
    assert len(devices) == 1
    device = devices[0]
    g = coil.geometry
    print(f"{name}: design w={g.w} s={g.s} d={g.d}, deck w={device.w} s={device.s} d={device.d} nr_r={device.nr_r}")
    assert device.nr_r == g.nr_r
    for extracted, designed in ((device.w, g.w), (device.s, g.s), (device.d, g.d)):
        assert abs(extracted / designed - 1) < 0.01
    assert [net.split("|")[0] for net in device.nets[:3]] == ["LA", "LC", "LB"]
