import os
from pathlib import Path

KIT = "ihp-sg13g2"
GRID = 0.005  # um, the kit's manufacturing grid

# LAYERS (number, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "IND": (27, 0),
    "IND.pin": (27, 2),
    "IND.text": (27, 25),
    "PWell.block": (46, 21),
    "TEXT": (63, 0),
    "TopVia2": (133, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "NoRCX": (148, 0),
    "Activ.nofill": (1, 23),
    "GatPoly.nofill": (5, 23),
    "Metal1.nofill": (8, 23),
    "Metal2.nofill": (10, 23),
    "Metal3.nofill": (30, 23),
    "Metal4.nofill": (50, 23),
    "Metal5.nofill": (67, 23),
    "TopMetal1.nofill": (126, 23),
    "TopMetal2.nofill": (134, 23),
}


# CONDUCTOR STACK
# Each via layer joins the conductors below and above it; Cont lands on Activ or GatPoly.
VIAS = {
    "Cont": (("Activ", "GatPoly"), "Metal1"),
    "Via1": (("Metal1",), "Metal2"),
    "Via2": (("Metal2",), "Metal3"),
    "Via3": (("Metal3",), "Metal4"),
    "Via4": (("Metal4",), "Metal5"),
    "TopVia1": (("Metal5",), "TopMetal1"),
    "TopVia2": (("TopMetal1",), "TopMetal2"),
}
CONDUCTORS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
FILL = 22  # datatype of metal fill, which conducts like the drawing


class KitError(Exception):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"unknown kit '{name}': micqo draws for {KIT} only")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} holds no {KIT}")
    return path


def lvs_deck():
    return kit_root() / "libs.tech" / "klayout" / "tech" / "lvs"


def ngspice_models():
    return kit_root() / "libs.tech" / "ngspice" / "models"
