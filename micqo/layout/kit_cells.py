import contextlib
import io
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from micqo.kit import KIT, LAYERS, kit_root

LIBRARY = "SG13_dev"


class KitCellError(RuntimeError):
    pass


def load_library():
    """Register the kit's PCell library SG13_dev with the klayout module, once."""
    if LIBRARY in db.Library.library_names():
        return
    python = Path(kit_root()) / "libs.tech" / "klayout" / "python"
    api = python / "pycell4klayout-api" / "source" / "python"
    for folder in (python, api):
        if not folder.is_dir():
            raise KitCellError(f"the kit's PCell sources are not at {folder}")
    for folder in (str(api), str(python)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    # The library writes each PCell's preprocessed source as <module>_pre.py into the temporary folder,
    # runs it and deletes it, so two processes that load it at once (signoff builds its faults side by
    # side) delete each other's files. Each load gets a folder of its own. The library reports a failure
    # on stdout and exits, so its output is kept for the error.
    output = io.StringIO()
    private = tempfile.mkdtemp(prefix="micqo_pcells_")
    saved = tempfile.tempdir
    tempfile.tempdir = private
    try:
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            import pya  # noqa: F401  the library imports pya by that name
            import sg13g2_pycell_lib  # noqa: F401
    except SystemExit:
        raise KitCellError(f"{KIT}: the PCell library {LIBRARY} failed to load: {output.getvalue().strip()}") from None
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)
    if LIBRARY not in db.Library.library_names():
        raise KitCellError(f"{KIT}: the PCell library {LIBRARY} did not register")


def new_layout():
    load_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def pcell(layout, name, **parameters):
    """A variant of one of the kit's PCells; sizes as strings in the kit's units ('5u')."""
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        cell = layout.create_cell(name, LIBRARY, {key: value for key, value in parameters.items()})
    if cell is None:
        raise KitCellError(f"{LIBRARY} has no PCell {name}")
    return cell


def read_layout(path):
    """A GDS read with the kit's library in place, so its PCells come back as PCell variants."""
    layout = new_layout()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        layout.read(str(path))
    return layout
