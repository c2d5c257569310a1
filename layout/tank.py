#!/usr/bin/env python3
"""Draws skitra_tank, the fixed tank mims of the drains, into {folder}/skitra_tank.gds."""

import pathlib
import sys

from devices import mim, tap
from draw import Drawing, write

SIDE = 8.52                         # as in spice/skitra_tank.spice
AXIS_GAP = 1.0                      # capm edge to the axis, 0.84 least between the two
PLATE = 0.2                         # met3 around capm
RAIL = (-3.4, -1.6)                 # vss tap rail under the plate's lower margin
DROP = (-3.4, -0.5)                 # via2 to the plate, 0.1 least from capm


def draw_tank():
    """skitra_tank: dp's mim on the left of the axis, dn's mirrored on the right."""
    d = Drawing("skitra_tank")
    outer = AXIS_GAP + SIDE + PLATE
    top = SIDE + PLATE

    # one bottom plate under both mims, down to the rail
    d.rect("met3", -outer, DROP[0], outer, top)
    d.rect("met2", -outer, DROP[0], outer, DROP[1])
    d.cuts("via2", -outer, DROP[0], outer, DROP[1])
    tap(d, -outer, RAIL[0], outer, RAIL[1])
    d.rect("met2", -outer, RAIL[0], outer, RAIL[1])
    d.cuts("via1", -outer, RAIL[0], outer, RAIL[1])
    d.label("met1", "vss", 0.0, (RAIL[0] + RAIL[1]) / 2)

    # top plates carried up to the top edge
    for side, name in ((-1, "dp"), (1, "dn")):
        x0 = AXIS_GAP if side > 0 else -AXIS_GAP - SIDE
        _, plate = mim(d, x0, 0.0, SIDE, SIDE)
        d.rect("met4", plate[0], plate[1], plate[2], top)
        d.label("met4", name, (plate[0] + plate[2]) / 2, top - 0.5)
    return d.cell


if __name__ == "__main__":
    write([draw_tank()], pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
