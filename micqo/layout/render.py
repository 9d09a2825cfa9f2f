from pathlib import Path

import klayout.lay as lay

from micqo.kit import CONDUCTORS, LAYERS, VIAS, KitError, kit_root
from micqo.layout.check import LayoutError

WIDTH = 1200  # px
MIN_HEIGHT = 200  # px, keeps a long thin row legible
MARGIN = 0.03  # of the cell extent, each side

# FALLBACK COLOURS
# Used when the kit's layer properties do not load: layer, name, colour, stipple (0 solid, 1 hollow, 5 light hatch)
PLAIN = [
    ((1, 0), "Activ", 0x00c000, 5),
    ((5, 0), "GatPoly", 0xd00000, 0),
    ((8, 0), "Metal1", 0x3050ff, 5),
    ((10, 0), "Metal2", 0xd0a000, 5),
    ((30, 0), "Metal3", 0x00a0a0, 5),
    ((50, 0), "Metal4", 0xa000a0, 5),
    ((67, 0), "Metal5", 0x808000, 5),
    ((126, 0), "TopMetal1", 0xff8000, 5),
    ((134, 0), "TopMetal2", 0x805020, 5),
    ((36, 0), "MIM", 0x404040, 1),
]


# Marker layers (IND, the nofill blocks) cover the whole coil in the kit's colours, so only these are drawn.
SHOWN = {LAYERS[name] for name in (*CONDUCTORS, *VIAS)} | {(36, 0)}


def _kit_properties():
    try:
        path = kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    except KitError:
        return None
    return path if path.is_file() else None


def _plain(view):
    view.clear_layers()
    for (number, datatype), name, colour, stipple in PLAIN:
        layer = lay.LayerPropertiesNode()
        layer.source = f"{name} {number}/{datatype}@1"
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = stipple
        layer.width = 1
        view.insert_layer(view.end_layers(), layer)


def _show_only_shown(view):
    """Hide every layer but SHOWN; returns how many are left visible."""
    visible = 0
    found = view.begin_layers()
    while not found.at_end():
        node = found.current()
        if not node.has_children():
            shown = (node.source_layer, node.source_datatype) in SHOWN
            node.visible = shown
            visible += shown
        found.next()
    return visible


def render(gds, cell, out, width=WIDTH):
    """Write a PNG of a cell of a GDS with every level of its hierarchy drawn; returns the path and the colours used."""
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise LayoutError(f"no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise LayoutError(f"{gds} is not readable GDS: {error}") from None
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise LayoutError(f"{gds} holds no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), index)

    # COLOURS
    colours = "plain"
    properties = _kit_properties()
    if properties is not None:
        try:
            view.load_layer_props(str(properties), False)
            colours = str(properties)
        except RuntimeError:
            pass
    # A properties file that reads but names no layer would draw a blank image.
    if colours == "plain" or not _show_only_shown(view):
        colours = "plain"
        _plain(view)

    # EXTENT
    box = layout.cell(cell).dbbox()
    if box.empty():
        raise LayoutError(f"cell {cell} in {gds} is empty: nothing to draw")
    box = box.enlarged(MARGIN * box.width(), MARGIN * box.height())
    height = max(MIN_HEIGHT, round(width * box.height() / box.width()))
    view.max_hier()
    view.zoom_box(box)

    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 2, 0, box, False)
    if not out.is_file():
        raise LayoutError(f"KLayout wrote no image to {out}")
    return out, colours
