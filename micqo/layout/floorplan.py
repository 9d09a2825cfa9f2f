from dataclasses import dataclass

import klayout.db as db

from micqo.equations.area import coil_side

# COIL ROW
# The coupling coil sits at the origin with its ports down. Each tank coil is turned so that its ports
# face the coupling coil, tank Q as the mirror image of tank I about x = 0, cell edges the design's gap
# apart. The cores sit in the two gaps beside the tank ports, the tail and bias in the strip under the
# coupling coil.


@dataclass(frozen=True)
class Placement:
    instance: str  # schematic instance name
    cell: str
    trans: db.DCplxTrans  # cell frame to qvco frame, um

    def point(self, x, y):
        """A point of the cell's frame in the qvco frame, um."""
        p = self.trans * db.DPoint(x, y)
        return p.x, p.y


def coil_placements(tank, couple, gap):
    """Tank I, coupling coil and tank Q as placed in qvco: {key: Placement}."""
    offset = (coil_side(tank) + coil_side(couple)) / 2 + gap
    return {
        "tank_i": Placement("xtank_i", "tank_coil", db.DCplxTrans(1, 90, False, -offset, 0)),
        "couple": Placement("xcouple", "couple_coil", db.DCplxTrans(1, 0, False, 0, 0)),
        # R90 then a mirror about x = 0: (x, y) to (y, x)
        "tank_q": Placement("xtank_q", "tank_coil", db.DCplxTrans(1, 90, True, offset, 0)),
    }
