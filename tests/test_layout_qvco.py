import copy

import klayout.db as db
import pytest

from conftest import ROOT
from micqo.design import load
from micqo.extract import ExtractionError, varactor_rfmode
from micqo.kit import LAYERS
from micqo.layout.draw import DrawError
from micqo.layout.floorplan import coil_placements
from micqo.layout.qvco import COIL_CELLS, MARKER_LAYERS, write_qvco
from micqo.schematic import drawn, load_kit

DESIGN = ROOT / "designs" / "qvco.json"
EXTRACTED = ROOT / "build" / "extracted" / "qvco.spice"
VARACTOR_FINGERS = 88  # 2 x 2 x 11 instances of two fingers


@pytest.fixture(scope="module")
def drawn_layouts(tmp_path_factory):
    coils, data = load(DESIGN)
    folder = tmp_path_factory.mktemp("gds")
    return write_qvco(data, drawn(data, load_kit()), coils, folder), coils, data


def _flat(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    top.flatten(-1, True)
    return layout, top


def outside_difference(first, second):
    """Layers whose shapes or texts differ outside the coil markers of the first layout: {layer: (count, count)}."""
    layout_a, top_a = _flat(*first)
    layout_b, top_b = _flat(*second)
    markers = db.Region(top_a.shapes(layout_a.layer(*LAYERS["IND"]))).merged()
    if markers.is_empty():
        raise AssertionError(f"{first[0]} holds no coil marker")
    differences = {}
    numbers = {(info.layer, info.datatype) for layout in (layout_a, layout_b)
               for info in (layout.get_info(index) for index in layout.layer_indexes())}
    for number in sorted(numbers - MARKER_LAYERS):
        regions = []
        texts = []
        for layout, top in ((layout_a, top_a), (layout_b, top_b)):
            index = layout.find_layer(*number)
            if index is None:
                regions.append(db.Region())
                texts.append(set())
                continue
            regions.append(db.Region(top.shapes(index)) - markers)
            texts.append({(shape.text.string, shape.text.x, shape.text.y)
                          for shape in top.shapes(index).each(db.Shapes.STexts)
                          if not markers.interacting(db.Region(shape.text.bbox().enlarged(1, 1))).count()})
        if not (regions[0] ^ regions[1]).is_empty() or texts[0] != texts[1]:
            differences[number] = (regions[0].count() + len(texts[0]), regions[1].count() + len(texts[1]))
    return differences


# COIL-FREE COPY
def test_coil_free_copy_differs_only_inside_markers(drawn_layouts):
    paths, _, _ = drawn_layouts
    assert outside_difference((paths["qvco"], "qvco"), (paths["qvco_nocoil"], "qvco_nocoil")) == {}


def test_coil_free_copy_holds_no_winding(drawn_layouts):
    paths, _, _ = drawn_layouts
    layout, top = _flat(paths["qvco_nocoil"], "qvco_nocoil")
    markers = db.Region(top.shapes(layout.layer(*LAYERS["IND"])))
    assert markers.is_empty()
    full, full_top = _flat(paths["qvco"], "qvco")
    inside = db.Region(full_top.shapes(full.layer(*LAYERS["IND"]))).merged()
    winding = db.Region(top.shapes(layout.layer(*LAYERS["TopMetal2"]))) & inside
    assert winding.is_empty()


def test_difference_outside_markers_is_found(drawn_layouts, tmp_path):
    paths, _, _ = drawn_layouts
    layout = db.Layout()
    layout.read(str(paths["qvco_nocoil"]))
    top = layout.cell("qvco_nocoil")
    top.shapes(layout.layer(*LAYERS["Metal3"])).insert(db.Box(0, 160000, 1000, 161000))
    changed = tmp_path / "changed.gds"
    layout.write(str(changed))
    differences = outside_difference((paths["qvco"], "qvco"), (changed, "qvco_nocoil"))
    assert list(differences) == [LAYERS["Metal3"]]


def test_label_moved_outside_markers_is_found(drawn_layouts, tmp_path):
    paths, _, _ = drawn_layouts
    layout = db.Layout()
    layout.read(str(paths["qvco_nocoil"]))
    top = layout.cell("qvco_nocoil")
    index = layout.layer(*LAYERS["Metal1.text"])
    top.shapes(index).insert(db.Text("GND", db.Trans(db.Vector(5000, -172000))))
    changed = tmp_path / "label.gds"
    layout.write(str(changed))
    assert LAYERS["Metal1.text"] in outside_difference((paths["qvco"], "qvco"), (changed, "qvco_nocoil"))


# PLACEMENT
def test_coils_placed_as_the_k_lines_assume(drawn_layouts):
    paths, coils, data = drawn_layouts
    layout = db.Layout()
    layout.read(str(paths["qvco"]))
    placed = {}
    for instance in layout.cell("qvco").each_inst():
        placed[instance.cell.name] = instance.dcplx_trans
    expected = coil_placements(coils["tank_coil"].geometry, coils["couple_coil"].geometry,
                               float(data["qvco"]["parameters"]["coil_gap_um"]))
    for key, placement in expected.items():
        trans = placed[COIL_CELLS[key]]
        assert (trans.disp.x, trans.disp.y) == pytest.approx((placement.trans.disp.x, placement.trans.disp.y), abs=1e-3)
        assert (trans.angle, trans.is_mirror()) == (placement.trans.angle, placement.trans.is_mirror())


def test_sizes_outside_the_slots_fail(tmp_path):
    coils, data = load(DESIGN)
    changed = copy.deepcopy(data)
    changed["qvco"]["parameters"]["c1_ff"] = 600.0
    with pytest.raises(DrawError, match="c1 MIM"):
        write_qvco(changed, drawn(changed, load_kit()), coils, tmp_path)


# VARACTORS AFTER EXTRACTION
def test_extracted_varactors_carry_rfmode():
    text = EXTRACTED.read_text()
    assert varactor_rfmode(text, VARACTOR_FINGERS) == VARACTOR_FINGERS


def test_extracted_varactors_without_rfmode_fail():
    text = EXTRACTED.read_text().replace(" rfmode=1", "")
    with pytest.raises(ExtractionError):
        varactor_rfmode(text, VARACTOR_FINGERS)



# DEVICE NAMES AFTER EXTRACTION
def test_extracted_hbts_carry_schematic_names():
    lines = [line.split() for line in EXTRACTED.read_text().splitlines() if "npn13g2" in line.lower()]
    names = {words[0] for words in lines}
    for core, nets in (("XCORE_I", ("IP", "xcore_i_bp", "xcore_i_ce")), ("XCORE_Q", ("QP", "xcore_q_bp", "xcore_q_ce"))):
        assert f"{core}.XQP0" in names and f"{core}.XQN0" in names
        line = next(words for words in lines if words[0] == f"{core}.XQP0")
        assert tuple(line[1:4]) == nets


def test_unmatched_device_keeps_its_name():
    from micqo.extract import _named

    line = "X7 tail gate GND GND sg13_lv_nmos w=5u l=0.3u ng=8"
    assert _named(line, {("sg13_lv_nmos", ("tail", "gate", "gnd", "gnd")): []}, set()) == line
    named = _named(line, {("sg13_lv_nmos", ("tail", "gate", "gnd", "gnd")): ["XMTAIL0"]}, set())
    assert named.startswith("XMTAIL0 tail gate")


# COIL-FREE SCHEMATIC
def test_coil_free_schematic_drops_the_coils_only():
    from micqo.extract import QVCO_COILS, coil_free_schematic

    text = (ROOT / "netlists" / "qvco.spice").read_text()
    free = coil_free_schematic(text, "qvco", QVCO_COILS, "qvco_nocoil")
    assert ".SUBCKT qvco_nocoil" in free and "tank_coil" not in free and "couple_coil" not in free
    assert free.count("vco_core") == 2 and "xmtail0" in free


def test_coil_free_schematic_fails_on_a_missing_coil():
    from micqo.extract import QVCO_COILS, coil_free_schematic

    text = (ROOT / "netlists" / "qvco.spice").read_text().replace("xcouple", "xother")
    with pytest.raises(ExtractionError, match="xcouple"):
        coil_free_schematic(text, "qvco", QVCO_COILS, "qvco_nocoil")


# KIT LIBRARY
def test_library_loads_side_by_side(tmp_path):
    import subprocess
    import sys

    script = ("from micqo.layout.kit_cells import new_layout, pcell\n"
              "layout = new_layout()\nprint(pcell(layout, 'cmim', w='5u', l='5u').name)")
    runs = [subprocess.Popen([sys.executable, "-c", script], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.DEVNULL,
                             text=True) for _ in range(4)]
    outputs = [run.communicate(timeout=300)[0] for run in runs]
    assert [run.returncode for run in runs] == [0, 0, 0, 0]
    assert all(output.strip().endswith("cmim") for output in outputs)
