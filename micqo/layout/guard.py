from pathlib import Path

import klayout.db as db

from micqo.kit import LAYERS

CONDUCTORS = ("Metal1", "Activ")


class LayoutError(RuntimeError):
    pass


def closed_rings(gds: Path, cell_name: str):
    """Layers whose merged shapes close a loop (a polygon with a hole) in the cell."""
    if not Path(gds).is_file():
        raise LayoutError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"{gds} is not readable GDS: {error}") from None
    if not layout.has_cell(cell_name):
        raise LayoutError(f"{gds} holds no cell {cell_name}")
    cell = layout.cell(cell_name)
    found = []
    for name in CONDUCTORS:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if any(polygon.holes() > 0 for polygon in region.each()):
            found.append(name)
    return found
