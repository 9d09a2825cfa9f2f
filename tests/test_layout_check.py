import klayout.db as db
import pytest

from micqo.coil import trace
from micqo.design import load
from micqo.equations.area import coil_side
from micqo.kit import LAYERS
from micqo.layout.check import (
    GAP_LIMIT, MIN_CLEARANCE, PATH_LIMIT, XOR_LIMIT, CoilResult, LayoutError, Ring, check_layout, find_coils,
    guard_ring, loop_layers, symmetry_xor,
)
from micqo.layout.coil import DBU, GUARD_GAP, GUARD_WIDTH, CoilShapes, draw_coil, write_coil
from micqo.layout.floorplan import coil_placements

from conftest import DESIGN


@pytest.fixture(scope="module")
def coils():
    return load(DESIGN)[0]


@pytest.fixture
def tank(tmp_path, coils):
    return _draw(tmp_path, coils["tank_coil"])


def _draw(folder, coil):
    return write_coil(folder / f"{coil.name}.gds", coil.name, coil.geometry, coil.ports)


def _box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def _edit(gds, path, edit):
    """Copy of a one-cell layout with edit(layout, cell) applied."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    edit(layout, cell)
    layout.write(str(path))
    return path


def _layer(layout, name):
    return layout.layer(*LAYERS[name])


def _reshape(layout, cell, name, change):
    """Replace a layer's shapes by change(region)."""
    index = _layer(layout, name)
    region = change(db.Region(cell.shapes(index)))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def _only(gds, name="tank_coil"):
    (coil,) = find_coils(gds, name)
    return coil


def _ring_sides(inner, gap=GUARD_GAP, width=GUARD_WIDTH, shift=0.0):
    outer = inner + width
    sides = [
        (-outer, -outer, outer, -inner),
        (-outer, -inner, -inner, inner),
        (inner, -inner, outer, inner),
        (-outer, inner, -gap / 2, outer),
        (gap / 2, inner, outer, outer),
    ]
    return [(x1 + shift, y1, x2 + shift, y2) for x1, y1, x2, y2 in sides]


def _strip_ring(layout, cell):
    for name in ("Activ", "pSD", "Metal1", "Cont"):
        cell.shapes(_layer(layout, name)).clear()


def _add_ring(layout, cell, inner, **options):
    """Activ, pSD and Metal1 of a guard ring with one break at the top."""
    ring = db.Region()
    for side in _ring_sides(inner, **options):
        ring.insert(_box(*side))
    ring.merge()
    cell.shapes(_layer(layout, "Activ")).insert(ring)
    cell.shapes(_layer(layout, "pSD")).insert(ring.sized(round(0.2 / DBU)))
    cell.shapes(_layer(layout, "Metal1")).insert(ring)


def _redrawn(tank_gds, tmp_path, coils, label, clearances, **options):
    """Tank coil with its ring replaced by rings at the given clearances from the winding."""
    half = coils["tank_coil"].geometry.outer / 2

    def edit(layout, cell):
        _strip_ring(layout, cell)
        for clearance in clearances:
            _add_ring(layout, cell, half + clearance, **options)

    return _edit(tank_gds, tmp_path / f"{label}.gds", edit)


def _pair(tmp_path, coils, offset, label, first="tank_coil", second="couple_coil"):
    """Top cell with one coil at the origin and the other at offset um."""
    layout = db.Layout()
    layout.dbu = DBU
    for name in dict.fromkeys((first, second)):
        layout.read(str(_draw(tmp_path, coils[name])))
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(layout.cell(first).cell_index(), db.Trans()))
    place = db.Trans(db.Point(round(offset[0] / DBU), round(offset[1] / DBU)))
    top.insert(db.CellInstArray(layout.cell(second).cell_index(), place))
    path = tmp_path / f"{label}.gds"
    layout.write(str(path))
    return path, layout, top


def _drawn_ring():
    return Ring(pieces=1, breaks=1, break_width=10.0, metal1_pieces=1, metal1_breaks=1, metal1_aligned=True,
                clearance=30.0)


def _results(gds, top):
    return {result.name: result for result in check_layout(gds, top)}


def _part_failures(result, words):
    return [failure for failure in result.failures if words in failure]


# DESIGN COILS
@pytest.mark.parametrize("name", ["tank_coil", "couple_coil"])
def test_design_coil_passes_every_part(tmp_path, coils, name):
    coil = _only(_draw(tmp_path, coils[name]), name)
    assert symmetry_xor(coil) == 0.0
    ring = guard_ring(coil)
    assert (ring.pieces, ring.holes, ring.breaks, ring.metal1_pieces, ring.metal1_breaks) == (1, 0, 1, 1, 1)
    assert ring.metal1_aligned
    assert ring.break_width == pytest.approx(GUARD_GAP, abs=0.002)
    assert ring.clearance == pytest.approx(30.0, abs=1e-6)
    assert loop_layers(coil) == []


@pytest.mark.parametrize("name", ["tank_coil", "couple_coil"])
def test_design_coil_passes_the_check(tmp_path, coils, name):
    (result,) = check_layout(_draw(tmp_path, coils[name]), name)
    assert result.passed, result.failures
    assert abs(result.length_a - result.length_b) < 1e-6
    assert result.line().startswith(f"{name}: PASS symmetric (xor 0.000 um2), halves ")
    assert result.line().endswith(", ring one break 10.0 um, clearance 30.0 um, no loop")


# SYMMETRY
def _shifted_slice(tank_gds, tmp_path, coils, label, height, shift):
    """Tank coil with a slice of the outer turn's right flat moved outwards."""
    half = coils["tank_coil"].geometry.outer / 2
    w = coils["tank_coil"].geometry.w
    window = db.Region(_box(half - w - 1, -height / 2, half + 1, height / 2))

    def edit(layout, cell):
        _reshape(layout, cell, "TopMetal2",
                 lambda tm2: (tm2 - window) + (tm2 & window).moved(round(shift / DBU), 0))

    return _edit(tank_gds, tmp_path / f"{label}.gds", edit)


def test_moved_segment_is_asymmetric(tank, tmp_path, coils):
    coil = _only(_shifted_slice(tank, tmp_path, coils, "moved", 40.0, 0.5))
    xor = symmetry_xor(coil)
    assert xor == pytest.approx(4 * 0.5 * 40.0, rel=1e-6)
    failures = CoilResult("tank_coil", xor, 600.0, 600.0, ring=_drawn_ring()).failures
    assert failures == [f"TopMetal1 and TopMetal2 differ from their mirror image by {xor:.3f} um2, over 1.000 um2"]


@pytest.mark.parametrize("height, passes", [(52.0, False), (48.0, True)])
def test_xor_limit_one_grid_step(tank, tmp_path, coils, height, passes):
    coil = _only(_shifted_slice(tank, tmp_path, coils, f"step{height:.0f}", height, 0.005))
    xor = symmetry_xor(coil)
    assert xor == pytest.approx(4 * 0.005 * height, rel=1e-6)
    assert (xor <= XOR_LIMIT) == passes
    result = CoilResult("tank_coil", xor, 600.0, 600.0, ring=_drawn_ring())
    assert bool(_part_failures(result, "mirror image")) != passes


def test_vias_are_left_out_of_the_symmetry(tank, tmp_path):
    def edit(layout, cell):
        cell.shapes(_layer(layout, "TopVia2")).insert(_box(-60.0, 20.0, -50.0, 30.0))

    assert symmetry_xor(_only(_edit(tank, tmp_path / "via.gds", edit))) == 0.0


# PATH LENGTHS
@pytest.mark.parametrize("a, b, passes", [
    (600.0, 600.0 + PATH_LIMIT + 0.01, False),
    (600.0 + PATH_LIMIT + 0.01, 600.0, False),
    (600.0, 600.0 + PATH_LIMIT - 0.01, True),
    (600.0 + PATH_LIMIT - 0.01, 600.0, True),
])
def test_path_limit_both_orders(a, b, passes):
    result = CoilResult("tank_coil", 0.0, a, b, ring=_drawn_ring())
    assert bool(_part_failures(result, "halves")) != passes


def _longer_feed(tank_gds, tmp_path, coils, port, extra):
    """Tank coil with the TopMetal1 feed of LA or LB drawn extra um longer at its outer end."""
    shapes = CoilShapes(coils["tank_coil"].geometry)
    x = shapes.ports[port][1]
    w = coils["tank_coil"].geometry.w

    def edit(layout, cell):
        cell.shapes(_layer(layout, "TopMetal1")).insert(
            _box(x - w / 2, shapes.lead_end - extra, x + w / 2, shapes.lead_end))

    return _edit(tank_gds, tmp_path / f"{port}{extra:.3f}.gds", edit)


@pytest.mark.parametrize("port, extra, passes", [
    ("LB", PATH_LIMIT + 0.02, False),
    ("LA", PATH_LIMIT + 0.02, False),
    ("LB", PATH_LIMIT - 0.02, True),
])
def test_feed_longer_than_the_path_limit(tank, tmp_path, coils, port, extra, passes):
    (result,) = check_layout(_longer_feed(tank, tmp_path, coils, port, extra), "tank_coil")
    longer, shorter = (result.length_b, result.length_a) if port == "LB" else (result.length_a, result.length_b)
    assert longer - shorter == pytest.approx(extra, abs=0.002)
    assert bool(_part_failures(result, "halves")) != passes
    assert result.passed == passes


def test_open_winding_fails_with_the_trace_message(tank, tmp_path, coils):
    half = coils["tank_coil"].geometry.outer / 2

    def edit(layout, cell):
        _reshape(layout, cell, "TopMetal2", lambda tm2: tm2 - db.Region(_box(half - 20, 30, half + 1, 31)))

    (result,) = check_layout(_edit(tank, tmp_path / "open.gds", edit), "tank_coil")
    assert not result.passed
    assert result.trace_error
    assert f"winding not traced: {result.trace_error}" in result.failures
    assert "halves not traced" in result.line()


def test_missing_trace_reader_stops_the_check(tank, monkeypatch):
    monkeypatch.delattr(trace, "read_winding", raising=False)
    with pytest.raises(LayoutError, match="no read_winding"):
        check_layout(tank, "tank_coil")


# GUARD RING
def _top_of_ring(coils):
    return CoilShapes(coils["tank_coil"].geometry).guard_inner


def test_metal1_across_the_gap_is_a_closed_ring(tank, tmp_path, coils):
    top = _top_of_ring(coils)

    def edit(layout, cell):
        cell.shapes(_layer(layout, "Metal1")).insert(_box(-GUARD_GAP / 2, top, GUARD_GAP / 2, top + GUARD_WIDTH))

    coil = _only(_edit(tank, tmp_path / "bridged.gds", edit))
    ring = guard_ring(coil)
    assert ring.breaks == 1 and ring.metal1_breaks == 0
    result = CoilResult(coil.name, 0.0, 600.0, 600.0, ring=ring, loop_layers=loop_layers(coil))
    assert result.failures == ["Metal1 over the guard ring is closed across the break",
                               "closed loop round the coil through Metal1"]


def test_metal2_strap_through_via1_is_a_loop(tank, tmp_path, coils):
    top = _top_of_ring(coils)

    def edit(layout, cell):
        cell.shapes(_layer(layout, "Metal2")).insert(_box(-8.0, top, 8.0, top + GUARD_WIDTH))
        for x in (-7.5, 6.5):
            cell.shapes(_layer(layout, "Via1")).insert(_box(x, top + 0.5, x + 1.0, top + 1.5))

    coil = _only(_edit(tank, tmp_path / "strap.gds", edit))
    result = CoilResult(coil.name, 0.0, 600.0, 600.0, ring=guard_ring(coil), loop_layers=loop_layers(coil))
    assert result.failures == ["closed loop round the coil through Metal1, Via1, Metal2"]


def test_metal1_broken_away_from_the_activ_break(tank, tmp_path, coils):
    top = _top_of_ring(coils)

    def edit(layout, cell):
        bottom = db.Region(_box(-GUARD_GAP / 2, -top - GUARD_WIDTH, GUARD_GAP / 2, -top))
        across = db.Region(_box(-GUARD_GAP / 2, top, GUARD_GAP / 2, top + GUARD_WIDTH))
        _reshape(layout, cell, "Metal1", lambda metal1: (metal1 - bottom) + across)

    coil = _only(_edit(tank, tmp_path / "elsewhere.gds", edit))
    ring = guard_ring(coil)
    assert (ring.breaks, ring.metal1_breaks, ring.metal1_aligned) == (1, 1, False)
    assert loop_layers(coil) == ["Activ", "Cont", "Metal1"]


def test_no_guard_ring(tank, tmp_path):
    coil = _only(_edit(tank, tmp_path / "bare.gds", _strip_ring))
    ring = guard_ring(coil)
    assert ring.pieces == 0
    assert CoilResult(coil.name, 0.0, 600.0, 600.0, ring=ring).failures == [
        f"no guard ring: no Activ under pSD encloses the marker with breaks up to {GAP_LIMIT:.1f} um closed"]


def test_two_breaks(tank, tmp_path, coils):
    top = _top_of_ring(coils)
    cut = db.Region(_box(-GUARD_GAP / 2, -top - GUARD_WIDTH, GUARD_GAP / 2, -top))

    def edit(layout, cell):
        for name in ("Activ", "Metal1"):
            _reshape(layout, cell, name, lambda region: region - cut)

    ring = guard_ring(_only(_edit(tank, tmp_path / "two.gds", edit)))
    assert (ring.pieces, ring.breaks, ring.metal1_breaks) == (2, 2, 2)
    failures = CoilResult("tank_coil", 0.0, 600.0, 600.0, ring=ring).failures
    assert failures == ["guard ring has 2 breaks, not one", "Metal1 over the guard ring has 2 breaks, not one"]


def test_ring_without_a_break(tank, tmp_path, coils):
    top = _top_of_ring(coils)

    def edit(layout, cell):
        for name in ("Activ", "pSD", "Metal1"):
            cell.shapes(_layer(layout, name)).insert(_box(-GUARD_GAP / 2, top, GUARD_GAP / 2, top + GUARD_WIDTH))

    coil = _only(_edit(tank, tmp_path / "closed.gds", edit))
    ring = guard_ring(coil)
    assert (ring.breaks, ring.holes, ring.metal1_breaks) == (0, 1, 0)
    assert "guard ring closed: its Activ has no break" in CoilResult("tank_coil", 0.0, 600.0, 600.0, ring=ring).failures
    assert loop_layers(coil) == ["Activ", "Metal1"]


@pytest.mark.parametrize("gap, closes", [(GAP_LIMIT + 0.1, False), (GAP_LIMIT - 0.1, True)])
def test_break_width_limit(tank, tmp_path, coils, gap, closes):
    ring = guard_ring(_only(_redrawn(tank, tmp_path, coils, f"gap{gap}", [30.0], gap=gap)))
    if closes:
        assert (ring.breaks, ring.metal1_breaks, ring.metal1_aligned) == (1, 1, True)
        assert ring.break_width == pytest.approx(gap, abs=0.002)
    else:
        assert ring.pieces == 0


@pytest.mark.parametrize("clearance, passes", [(MIN_CLEARANCE - 0.05, False), (MIN_CLEARANCE + 0.05, True)])
def test_ring_moved_in(tank, tmp_path, coils, clearance, passes):
    ring = guard_ring(_only(_redrawn(tank, tmp_path, coils, f"in{clearance}", [clearance])))
    assert ring.clearance == pytest.approx(clearance, abs=1e-6)
    failures = CoilResult("tank_coil", 0.0, 600.0, 600.0, ring=ring).failures
    assert failures == ([] if passes else [f"guard ring {clearance:.3f} um from the winding, under 25.0 um"])


@pytest.mark.parametrize("clearances, nearest", [
    ([30.0, 24.0], 24.0),  # second ring inside the clearance, within the gap fill of the first
    ([24.0, 30.0], 24.0),
    ([30.0, 60.0], 30.0),  # farther ring stands apart
    ([60.0, 30.0], 30.0),
    ([40.0, 14.0], 14.0),
])
def test_nearest_ring_sets_the_clearance(tank, tmp_path, coils, clearances, nearest):
    label = "rings" + "_".join(f"{value:.0f}" for value in clearances)
    ring = guard_ring(_only(_redrawn(tank, tmp_path, coils, label, clearances)))
    assert (ring.pieces, ring.breaks) == (1, 1)
    assert ring.clearance == pytest.approx(nearest, abs=1e-6)


@pytest.mark.parametrize("shift", [2.0, -2.0])
def test_off_centre_ring_reads_its_nearer_side(tank, tmp_path, coils, shift):
    ring = guard_ring(_only(_redrawn(tank, tmp_path, coils, f"shift{shift}", [30.0], shift=shift)))
    assert ring.clearance == pytest.approx(28.0, abs=1e-6)


# LOOPS
def test_shorted_turn(tank, tmp_path, coils):
    shapes = CoilShapes(coils["tank_coil"].geometry)
    x = shapes.ports["LB"][1] + coils["tank_coil"].geometry.w / 2

    def edit(layout, cell):
        cell.shapes(_layer(layout, "TopMetal1")).insert(_box(-x, shapes.lead_end, x, shapes.lead_end + 1.0))

    coil = _only(_edit(tank, tmp_path / "shorted.gds", edit))
    assert symmetry_xor(coil) == 0.0
    assert loop_layers(coil) == ["TopMetal1", "TopVia2", "TopMetal2"]


def test_distant_closed_ring_is_a_loop(tank, tmp_path):
    def edit(layout, cell):
        frame = db.Region(_box(-400.0, -400.0, 400.0, 400.0)) - db.Region(_box(-395.0, -395.0, 395.0, 395.0))
        cell.shapes(_layer(layout, "Metal3")).insert(frame)

    assert loop_layers(_only(_edit(tank, tmp_path / "frame.gds", edit))) == ["Metal3"]


def test_two_loops_list_the_layers_of_both(tank, tmp_path, coils):
    top = _top_of_ring(coils)

    def edit(layout, cell):
        cell.shapes(_layer(layout, "Metal1")).insert(_box(-GUARD_GAP / 2, top, GUARD_GAP / 2, top + GUARD_WIDTH))
        frame = db.Region(_box(-400.0, -400.0, 400.0, 400.0)) - db.Region(_box(-395.0, -395.0, 395.0, 395.0))
        cell.shapes(_layer(layout, "Metal3")).insert(frame)

    assert loop_layers(_only(_edit(tank, tmp_path / "both.gds", edit))) == ["Metal1", "Metal3"]


@pytest.mark.parametrize("x, loop", [(0.0, ["Metal5"]), (40.0, [])])
def test_plate_in_the_opening(tank, tmp_path, x, loop):
    """A plate over the centre holds loops round it; one beside the centre does not."""
    def edit(layout, cell):
        cell.shapes(_layer(layout, "Metal5")).insert(_box(x - 10.0, -15.0, x + 10.0, 5.0))

    assert loop_layers(_only(_edit(tank, tmp_path / f"plate{x:.0f}.gds", edit))) == loop


def test_neighbour_ring_across_the_gap(tmp_path, coils):
    tank_ring = CoilShapes(coils["tank_coil"].geometry).guard_outer
    couple_ring = CoilShapes(coils["couple_coil"].geometry).guard_outer
    gds, _, _ = _pair(tmp_path, coils, (0.0, tank_ring - 1.0 + couple_ring), "stacked")
    results = _results(gds, "top")
    assert results["tank_coil"].loop_layers == ["Activ", "Metal1"]
    assert "closed loop round the coil through Activ, Metal1" in results["tank_coil"].failures
    assert results["couple_coil"].loop_layers == []


def test_loop_between_rings_winds_round_no_coil(tmp_path, coils):
    tank_ring = CoilShapes(coils["tank_coil"].geometry).guard_outer
    couple_ring = CoilShapes(coils["couple_coil"].geometry).guard_outer
    gds, layout, top = _pair(tmp_path, coils, (tank_ring + 5.0 + couple_ring, 0.0), "bars")
    for y in (-40.0, 40.0):
        top.shapes(_layer(layout, "Metal1")).insert(_box(tank_ring - 1.0, y, tank_ring + 6.0, y + 2.0))
    layout.write(str(gds))
    for coil in find_coils(gds, "top"):
        assert loop_layers(coil) == []
        ring = guard_ring(coil)
        assert (ring.breaks, ring.metal1_breaks, ring.metal1_aligned) == (1, 1, True)


# FINDING COILS
@pytest.mark.parametrize("offset", [(600.0, 0.0), (-600.0, 0.0)])
def test_two_coils_far_apart_pass_in_a_fixed_order(tmp_path, coils, offset):
    gds, _, _ = _pair(tmp_path, coils, offset, "apart")
    found = find_coils(gds, "top")
    assert [coil.name for coil in found] == ["couple_coil", "tank_coil"]
    for coil in found:
        assert symmetry_xor(coil) == 0.0
        assert loop_layers(coil) == []
        ring = guard_ring(coil)
        assert ring.breaks == 1 and ring.clearance == pytest.approx(30.0, abs=1e-6)
    results = check_layout(gds, "top")
    assert [result.name for result in results] == ["couple_coil", "tank_coil"]
    assert all(result.passed for result in results), [result.failures for result in results]


def test_two_placements_of_one_cell_are_named_by_position(tmp_path, coils):
    gds, _, _ = _pair(tmp_path, coils, (600.0, 0.0), "twice", second="tank_coil")
    assert [coil.name for coil in find_coils(gds, "top")] == ["tank_coil at (0.0, -3.5)", "tank_coil at (600.0, -3.5)"]


def test_rotated_placement(tmp_path, coils):
    layout = db.Layout()
    layout.read(str(_draw(tmp_path, coils["tank_coil"])))
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(layout.cell("tank_coil").cell_index(), db.Trans(db.Trans.R90, 100000, 0)))
    gds = tmp_path / "rotated.gds"
    layout.write(str(gds))
    coil = _only(gds, "top")
    assert symmetry_xor(coil) == 0.0
    assert guard_ring(coil).clearance == pytest.approx(30.0, abs=1e-6)
    assert loop_layers(coil) == []


def test_missing_and_garbled_layout(tmp_path):
    with pytest.raises(LayoutError, match="no layout at"):
        check_layout(tmp_path / "absent.gds", "tank_coil")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    with pytest.raises(LayoutError, match="is not readable GDS"):
        check_layout(garbled, "tank_coil")


def test_missing_top_cell(tank):
    with pytest.raises(LayoutError, match="holds no cell nocell"):
        check_layout(tank, "nocell")


def test_layout_without_a_coil(tank, tmp_path):
    def edit(layout, cell):
        cell.shapes(_layer(layout, "IND")).clear()

    with pytest.raises(LayoutError, match="holds no coil under tank_coil"):
        check_layout(_edit(tank, tmp_path / "unmarked.gds", edit), "tank_coil")


def test_marker_without_its_tap_text(tank, tmp_path):
    def edit(layout, cell):
        texts = cell.shapes(_layer(layout, "IND.text"))
        for shape in [shape for shape in texts.each() if shape.text_string == "LC"]:
            texts.erase(shape)

    with pytest.raises(LayoutError, match="LC is missing or repeated"):
        check_layout(_edit(tank, tmp_path / "untapped.gds", edit), "tank_coil")


# REPORT LINE
def test_line_names_each_failing_part():
    ring = Ring(pieces=1, breaks=1, break_width=10.0, metal1_pieces=1, metal1_breaks=0, clearance=24.0)
    result = CoilResult("couple_coil", 2.5, 500.0, 500.25, ring=ring, loop_layers=["Metal1"])
    assert not result.passed
    assert result.line() == ("couple_coil: FAIL asymmetric (xor 2.500 um2), halves 500.000 / 500.250 um, "
                             "ring one break 10.0 um, Metal1 closed, clearance 24.0 um, loop through Metal1")
    assert len(result.failures) == 5


@pytest.mark.parametrize("figures, words", [
    ({"xor_area": float("nan")}, "XOR area nan"),
    ({"length_b": float("nan")}, "half lengths"),
    ({"length_a": None}, "half lengths"),
    ({"ring": Ring(pieces=1, breaks=1, metal1_pieces=1, metal1_breaks=1, metal1_aligned=True,
                   clearance=float("nan"))}, "no clearance measured"),
])
def test_garbled_figures_fail(figures, words):
    values = {"name": "tank_coil", "xor_area": 0.0, "length_a": 600.0, "length_b": 600.0, "ring": _drawn_ring()}
    values.update(figures)
    result = CoilResult(**values)
    assert not result.passed
    assert _part_failures(result, words)
    assert result.line().startswith("tank_coil: FAIL ")


# PLACED IN QVCO
CORE_MARGIN = 20.0  # core ring to the coil cells on either side
CORE_HALF_HEIGHT = 100.0
GND_Y = 60.0  # GND strips, clear of every slit and feed


def _qvco(coils, gap, turned_q=False):
    """Coil row as qvco places it: tank I, coupling coil, tank Q, a closed core ring in each gap and a GND strip
    from each core ring to the coil rings beside it."""
    layout = db.Layout()
    layout.dbu = DBU
    for name in ("tank_coil", "couple_coil"):
        draw_coil(layout, layout.create_cell(name), coils[name].geometry, coils[name].ports)
    placements = coil_placements(coils["tank_coil"].geometry, coils["couple_coil"].geometry, gap)
    top = layout.create_cell("qvco")
    for key, placement in placements.items():
        trans = placement.trans
        if turned_q and key == "tank_q":
            trans = db.DCplxTrans(1, 270, False, trans.disp)
        top.insert(db.DCellInstArray(layout.cell(placement.cell).cell_index(), trans))

    # CORE RINGS
    inner = coil_side(coils["couple_coil"].geometry) / 2  # coupling ring's outer edge
    outer = inner + gap  # tank ring's outer edge
    half = gap / 2 - CORE_MARGIN
    core = layout.create_cell("vco_core")
    ring = db.Region(_box(-half, -CORE_HALF_HEIGHT, half, CORE_HALF_HEIGHT))
    ring -= ring.sized(-round(GUARD_WIDTH / DBU))
    for name in ("Activ", "Metal1"):
        core.shapes(_layer(layout, name)).insert(ring)
    core.shapes(_layer(layout, "pSD")).insert(ring.sized(round(0.2 / DBU)))
    middle = inner + gap / 2
    top.insert(db.DCellInstArray(core.cell_index(), db.DCplxTrans(1, 0, False, -middle, 0)))
    top.insert(db.DCellInstArray(core.cell_index(), db.DCplxTrans(1, 180, True, middle, 0)))

    # GND TREE
    for sign in (-1, 1):
        for near, far in ((inner - 1.0, inner + CORE_MARGIN + 1.0), (outer - CORE_MARGIN - 1.0, outer + 1.0)):
            x1, x2 = sorted((sign * near, sign * far))
            top.shapes(_layer(layout, "Metal1")).insert(_box(x1, GND_Y, x2, GND_Y + 3.0))
    return layout, top, placements


@pytest.fixture(scope="module")
def gap():
    return load(DESIGN)[1]["qvco"]["parameters"]["coil_gap_um"]


@pytest.fixture(scope="module")
def qvco(tmp_path_factory, coils, gap):
    layout, _, _ = _qvco(coils, gap)
    path = tmp_path_factory.mktemp("qvco") / "qvco.gds"
    layout.write(str(path))
    return path


def _qvco_with(tmp_path, coils, gap, label, edit):
    layout, top, placements = _qvco(coils, gap)
    edit(layout, top, placements)
    path = tmp_path / f"{label}.gds"
    layout.write(str(path))
    return path


def test_qvco_as_placed_passes(qvco, tmp_path, coils):
    results = check_layout(qvco, "qvco")
    assert [result.name.split(" at ")[0] for result in results] == ["couple_coil", "tank_coil", "tank_coil"]
    for result in results:
        assert result.passed, (result.name, result.failures)
        assert result.xor_area == 0.0
        assert result.ring.breaks == 1 and result.ring.clearance == pytest.approx(30.0, abs=1e-6)
    (alone,) = check_layout(_draw(tmp_path, coils["tank_coil"]), "tank_coil")
    for tank in results[1:]:
        assert (tank.length_a, tank.length_b) == (alone.length_a, alone.length_b)


def test_placements_are_turned_and_mirrored(qvco):
    couple, tank_i, tank_q = find_coils(qvco, "qvco")
    assert couple.trans.angle == 0 and not couple.trans.is_mirror()
    assert tank_i.trans.angle == 90 and not tank_i.trans.is_mirror()
    assert tank_q.trans.is_mirror()
    assert tank_i.centre.x == -tank_q.centre.x and tank_i.centre.y == tank_q.centre.y


def test_metal1_across_tank_i_break(tmp_path, coils, gap):
    shapes = CoilShapes(coils["tank_coil"].geometry)

    def edit(layout, top, placements):
        bridge = db.DBox(-GUARD_GAP / 2 - 1.0, shapes.guard_inner, GUARD_GAP / 2 + 1.0, shapes.guard_outer)
        top.shapes(_layer(layout, "Metal1")).insert(bridge.transformed(placements["tank_i"].trans))

    couple, tank_i, tank_q = check_layout(_qvco_with(tmp_path, coils, gap, "bridged", edit), "qvco")
    assert tank_i.loop_layers == ["Metal1"]
    assert "closed loop round the coil through Metal1" in tank_i.failures
    assert "Metal1 over the guard ring is closed across the break" in tank_i.failures
    assert couple.passed and tank_q.passed


def test_strip_from_core_ring_round_the_break_of_the_coupling_ring(tmp_path, coils, gap):
    """The coupling ring, the GND strip to core I's ring, core I's ring and one more strip from its top to the
    coupling ring beyond the break enclose the coupling coil; no ring is closed on its own."""
    ring = CoilShapes(coils["couple_coil"].geometry)
    core_x = -(coil_side(coils["couple_coil"].geometry) + gap) / 2
    over = ring.guard_outer + 10.0

    def edit(layout, top, placements):
        metal1 = top.shapes(_layer(layout, "Metal1"))
        metal1.insert(_box(GUARD_GAP / 2 + 5.0, ring.guard_inner, GUARD_GAP / 2 + 8.0, over + 3.0))
        metal1.insert(_box(core_x, over, GUARD_GAP / 2 + 8.0, over + 3.0))
        metal1.insert(_box(core_x, CORE_HALF_HEIGHT - 1.0, core_x + 3.0, over + 3.0))

    couple, tank_i, tank_q = check_layout(_qvco_with(tmp_path, coils, gap, "round", edit), "qvco")
    assert couple.loop_layers == ["Metal1"]
    assert "closed loop round the coil through Metal1" in couple.failures
    assert tank_i.passed and tank_q.passed


def test_via_stack_across_tank_q_break(tmp_path, coils, gap):
    shapes = CoilShapes(coils["tank_coil"].geometry)

    def edit(layout, top, placements):
        trans = placements["tank_q"].trans
        strap = db.DBox(-GUARD_GAP / 2 - 2.0, shapes.guard_inner, GUARD_GAP / 2 + 2.0, shapes.guard_outer)
        top.shapes(_layer(layout, "Metal2")).insert(strap.transformed(trans))
        for x in (-GUARD_GAP / 2 - 1.5, GUARD_GAP / 2 + 0.5):
            via = db.DBox(x, shapes.guard_inner + 0.5, x + 1.0, shapes.guard_inner + 1.5)
            top.shapes(_layer(layout, "Via1")).insert(via.transformed(trans))

    couple, tank_i, tank_q = check_layout(_qvco_with(tmp_path, coils, gap, "strapped", edit), "qvco")
    assert tank_q.loop_layers == ["Metal1", "Via1", "Metal2"]
    assert couple.passed and tank_i.passed


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="each coil is compared with its own mirror image, and a tank turned -90 degrees is as "
                          "symmetric as its mirror image; only a comparison of the two tank placements would see it")
def test_tank_q_turned_instead_of_mirrored(tmp_path, coils, gap):
    layout, _, _ = _qvco(coils, gap, turned_q=True)
    gds = tmp_path / "turned.gds"
    layout.write(str(gds))
    assert not all(result.passed for result in check_layout(gds, "qvco"))


def test_missing_qvco_layout_or_cell(tmp_path, qvco, coils):
    with pytest.raises(LayoutError, match="no layout at"):
        check_layout(tmp_path / "qvco.gds", "qvco")
    with pytest.raises(LayoutError, match="holds no cell qvco"):
        check_layout(_draw(tmp_path, coils["tank_coil"]), "qvco")
    with pytest.raises(LayoutError, match="holds no cell qvco_top"):
        check_layout(qvco, "qvco_top")


# COMMAND
def _built_qvco(project, coils, gap):
    layout, _, _ = _qvco(coils, gap)
    layout.write(str(project / "build" / "gds" / "qvco.gds"))


def test_check_command_prints_one_line_per_coil(project, capsys, coils, gap):
    from micqo.cli import main

    assert main(["layout", "qvco"]) == 0
    _built_qvco(project, coils, gap)
    capsys.readouterr()
    assert main(["check", "qvco"]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert [line.split(":")[0].split(" at ")[0] for line in lines] == [
        "tank_coil", "couple_coil", "qvco/couple_coil", "qvco/tank_coil", "qvco/tank_coil"]
    assert all(": PASS " in line for line in lines)


def test_check_command_fails_on_a_bridged_ring(project, capsys, coils, gap):
    from micqo.cli import main

    assert main(["layout", "qvco"]) == 0
    _built_qvco(project, coils, gap)
    gds = project / "build" / "gds" / "couple_coil.gds"
    layout = db.Layout()
    layout.read(str(gds))
    top = CoilShapes(coils["couple_coil"].geometry).guard_inner
    bridge = db.Box(round(-6 / DBU), round(top / DBU), round(6 / DBU), round((top + GUARD_WIDTH) / DBU))
    layout.cell("couple_coil").shapes(layout.layer(*LAYERS["Metal1"])).insert(bridge)
    layout.write(str(gds))
    capsys.readouterr()
    assert main(["check", "qvco"]) == 1
    out = capsys.readouterr().out
    assert "\ntank_coil: PASS" in "\n" + out and "\ncouple_coil: FAIL" in "\n" + out
    assert "qvco/couple_coil: PASS" in out


def test_check_command_without_layout_fails(project, capsys):
    from micqo.cli import main

    assert main(["check", "qvco"]) == 2
    assert "no layout" in capsys.readouterr().err


def test_check_command_without_the_qvco_layout_fails(project, capsys):
    from micqo.cli import main

    assert main(["layout", "qvco"]) == 0
    (project / "build" / "gds" / "qvco.gds").unlink(missing_ok=True)
    capsys.readouterr()
    assert main(["check", "qvco"]) == 2
    captured = capsys.readouterr()
    assert "tank_coil: PASS" in captured.out and "couple_coil: PASS" in captured.out
    assert "no layout at build/gds/qvco.gds" in captured.err


def test_layout_then_check_passes(project, capsys):
    from micqo.cli import main

    assert main(["layout", "qvco"]) == 0
    # Listed as a miss, not skipped, while micqo layout draws the coil cells only.
    if not (project / "build" / "gds" / "qvco.gds").is_file():
        pytest.xfail("micqo layout wrote no build/gds/qvco.gds")
    capsys.readouterr()
    assert main(["check", "qvco"]) == 0, capsys.readouterr()


# RENDER
def _drawn_fraction(png):
    import matplotlib.image

    pixels = matplotlib.image.imread(str(png))[:, :, :3]
    return pixels.shape[1], float((pixels.min(axis=2) < 0.9).mean())


@pytest.mark.parametrize("kit", [True, False])
def test_render_draws_the_coil(tank, tmp_path, monkeypatch, kit):
    from micqo.layout.render import render

    if not kit:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    path, colours = render(tank, "tank_coil", tmp_path / "tank.png")
    assert (colours == "plain") != kit
    width, drawn = _drawn_fraction(path)
    assert width == 1200
    assert 0.02 < drawn < 0.6


def test_render_command(tank, tmp_path, capsys):
    from micqo.cli import main

    out = tmp_path / "views" / "tank.png"
    assert main(["render", str(tank), "tank_coil", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert main(["render", str(tank), "nocell", str(tmp_path / "none.png")]) == 2
    assert "holds no cell nocell" in capsys.readouterr().err
    assert main(["render", str(tmp_path / "absent.gds"), "tank_coil", str(tmp_path / "none.png")]) == 2
    assert not (tmp_path / "none.png").exists()
