import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from micqo.coil.spice import write_library
from micqo.design import load
from micqo.extract import ExtractionError, extract_coil, parse_coils, run_kit_lvs
from micqo.kit import LAYERS
from micqo.layout.coil import DBU, write_coil

from conftest import DESIGN

NGSPICE = shutil.which("ngspice")


@pytest.fixture(scope="module")
def couple(tmp_path_factory):
    coils, _ = load(DESIGN)
    coil = coils["couple_coil"]
    folder = tmp_path_factory.mktemp("couple")
    return coil, write_coil(folder / "couple_coil.gds", coil.name, coil.geometry, coil.ports)


def _cut(gds, cell, layer, box, out):
    layout = db.Layout()
    layout.read(str(gds))
    shapes = layout.cell(cell).shapes(layout.layer(*LAYERS[layer]))
    kept = db.Region(shapes) - db.Region(db.Box(*(round(value / DBU) for value in box)))
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(out))
    return out


def _next_to_lb(g):
    edge = g.tap_gap + g.w + 1.0
    lane = g.ring_inner(g.nr_r - 1) / 2
    return (edge, -(lane + g.w + 1), edge + g.s, -(lane - 1))


def _crossunder(g):
    lane = g.d / 2 + g.w / 2
    return (-1.0, lane - g.w, 1.0, lane + g.pitch + g.w)


def _extract(coil, gds, tmp_path):
    return extract_coil(coil.name, coil.port_order(), gds, tmp_path / "extracted.spice", tmp_path / "lvs")


def _differential(tmp_path, coil, netlist):
    """L in nH seen from LA to LB at 8.34 GHz, tap and GND at AC ground, through ngspice."""
    library = write_library(tmp_path / "coils.spice", [coil.geometry])
    la, lb, tap, ground = coil.port_order()
    deck = "\n".join([
        "* extracted coil, differential drive",
        f".include {library}",
        f".include {netlist}",
        f"X1 a b t 0 {coil.name}",
        "Vtap t 0 dc 0",
        "Ia 0 a dc 0 ac 1",
        "Ib b 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 8.34e9 8.34e9",
        "let l_nh = imag(v(a) - v(b)) / (2 * pi * 8.34e9) * 1e9",
        "print l_nh",
        ".endc",
        ".end",
        "",
    ])
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run([NGSPICE, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.search(r"^l_nh\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    return float(found.group(1))


def test_intact_coil_has_no_break(couple, tmp_path, design_data):
    coil, gds = couple
    path, device, notes = _extract(coil, gds, tmp_path)
    assert notes == []
    assert "open_" not in path.read_text()
    intact = _differential(tmp_path, coil, path)
    print(f"intact couple_coil: {intact:.4f} nH")
    assert intact == pytest.approx(design_data["cells"]["couple_coil"]["target_nh"], rel=0.02)


def test_cut_next_to_lb_opens_half_b(couple, tmp_path):
    coil, gds = couple
    g = coil.geometry
    cut = _cut(gds, coil.name, "TopMetal2", _next_to_lb(g), tmp_path / "cut.gds")
    assert parse_coils(run_kit_lvs(cut, coil.name, tmp_path / "deck"), coil.name) == []
    path, device, notes = _extract(coil, cut, tmp_path)
    text = path.read_text()
    assert re.search(r"^XL1 LA TAIL LB GND inductor3 .* open_b=1$", text, re.MULTILINE)
    assert "open_a" not in text
    assert any("measured from the inductor marker" in note for note in notes)
    assert (device.w, device.s, device.d, device.nr_r) == pytest.approx((g.w, g.s, g.d, g.nr_r), abs=0.01)
    broken = _differential(tmp_path, coil, path)
    print(f"couple_coil cut next to LB: {broken:.3f} nH")
    assert not 0.5 < broken < 1.5


def test_cut_in_crossunder_opens_half_b(couple, tmp_path):
    """The kit deck merges TopMetal1 and TopMetal2 in two dimensions and still finds the coil."""
    coil, gds = couple
    cut = _cut(gds, coil.name, "TopMetal1", _crossunder(coil.geometry), tmp_path / "cut.gds")
    assert len(parse_coils(run_kit_lvs(cut, coil.name, tmp_path / "deck"), coil.name)) == 1
    path, device, notes = _extract(coil, cut, tmp_path)
    assert re.search(r"^XL1 .* open_b=1$", path.read_text(), re.MULTILINE)
    assert not any("measured" in note for note in notes)
    broken = _differential(tmp_path, coil, path)
    print(f"couple_coil cut in the cross-under: {broken:.3f} nH")
    assert not 0.5 < broken < 1.5


def test_lost_device_without_a_break_fails(couple, tmp_path, monkeypatch):
    coil, gds = couple
    monkeypatch.setattr("micqo.extract.run_kit_lvs", lambda *args: "* Extracted by KLayout\n")
    with pytest.raises(ExtractionError, match="found 0 inductor3"):
        _extract(coil, gds, tmp_path)
    assert not (tmp_path / "extracted.spice").exists()


def test_garbled_layout_fails_in_the_trace(couple, tmp_path, monkeypatch):
    coil, gds = couple
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    monkeypatch.setattr("micqo.extract.run_kit_lvs", lambda *args: "* Extracted by KLayout\n")
    with pytest.raises(ExtractionError, match="not readable GDS"):
        _extract(coil, garbled, tmp_path)
