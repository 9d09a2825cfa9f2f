from pathlib import Path

import klayout.db as db


def read_cell(path, cell, error, what="layout", hint=""):
    """A GDS and one of its cells, or error with the reason: no file, not GDS, no such cell."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no {what} at {path}{hint}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{path} is not readable GDS: {reason}") from None
    if not layout.has_cell(cell):
        raise error(f"{path} holds no cell {cell}")
    return layout, layout.cell(cell)
