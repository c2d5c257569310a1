#!/usr/bin/env python3
"""Draws skitra_bank_bias into build/gds/skitra_bank_bias.gds."""

import pathlib
import sys

from draw import LAYERS, Drawing, snap, write
from devices import Mos, nwell, res_high_po, tap

# rails
VSS_TAP = (0.125, 0.625)            # psdm from y = 0
VDD_TAP = (4.6, 5.1)

# bit inverters, in a row across the axis
INVERTER_PITCH = 2.2
N_BOTTOM = 1.05
GATE_GAP = 1.5                      # nfet diff to pfet diff, the two gate bars between them
INPUT_OFFSET = -0.7                 # trim line left of its nfet
INPUT_ORDER = (3, 2, 1, 0)          # left to right

# resistor rows, bit 0 on top; each row starts and ends further out than the one above,
# so that every switch node rises to the top edge clear of the rows above it
ROW_Y = {0: 4.05, 1: 3.15, 2: 2.25, 3: 1.35}
ROW_INNER = 6.2
ROW_STAGGER = 2.6
LENGTH = 50.0
HEAD = 2.08
TRACK = 0.4                         # met3 of the inverter outputs and the switch nodes

BY_NUMBER = {value: name for name, value in LAYERS.items()}


def horizontal_resistor(d, side, u0, y, length):
    """A res_high_po along x from u0 outwards on one side, centred on y.

    Drawn upright by the shared helper in a scratch cell and transposed, so the
    head geometry stays the verified one. Returns the inner and outer head li.
    """
    scratch = Drawing("scratch")
    heads = res_high_po(scratch, 0.0, HEAD, length)

    def place(x0, y0, x1, y1):
        return side * (u0 + y0), y + x0, side * (u0 + y1), y + x1

    for polygon in scratch.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        d.rect(BY_NUMBER[(polygon.layer, polygon.datatype)], *place(x0, y0, x1, y1))
    return [place(*head) for head in heads]


def head_stack(d, head):
    """li head up to met3 over its middle 1.2 um."""
    x0, y0, x1, y1 = head
    x0, x1 = sorted((x0, x1))
    middle = (x0 + x1) / 2
    d.cuts("mcon", x0 + 0.1, y0, x1 - 0.1, y1)
    d.rect("met1", x0 + 0.05, y0 - 0.03, x1 - 0.05, y1 + 0.03)
    box = (middle - 0.6, (y0 + y1) / 2 - TRACK / 2, middle + 0.6, (y0 + y1) / 2 + TRACK / 2)
    d.rect("met2", *box)
    d.rect("met3", *box)
    d.cuts("via1", *box)
    d.cuts("via2", *box)
    return middle


def draw_bank_bias():
    """skitra_bank_bias: bit inverters on the axis, swp resistors to the left, swn mirrored on the right."""
    d = Drawing("skitra_bank_bias")

    # bit inverters
    first = snap(-(len(INPUT_ORDER) - 1) * INVERTER_PITCH / 2 - 0.365)
    n_top = N_BOTTOM + 0.42
    for position, bit in enumerate(INPUT_ORDER):
        x0 = first + position * INVERTER_PITCH
        n = Mos(d, "nfet_01v8", x0, N_BOTTOM, 0.42, 0.15, 1, bar="top").draw()
        p = Mos(d, "pfet_01v8", x0, n_top + GATE_GAP, 0.84, 0.15, 1, bar="bottom").draw()

        # gate and trim input
        nb, pb = n.bar_metal(), p.bar_metal()
        x_in = x0 + INPUT_OFFSET
        d.rect("met1", x_in - 0.25, nb[1], nb[2], pb[3])
        d.rect("li", nb[0], nb[1], nb[2], pb[3])
        gate = n.gate_x(0)
        d.rect("npc", gate - 0.265, nb[3] - 0.1, gate + 0.265, pb[1] + 0.1)
        d.rect("met2", x_in - 0.15, 0.0, x_in + 0.15, pb[3])
        d.column_cuts("via1", x_in, nb[1], pb[3])
        d.label("met2", f"trim{bit}", x_in, 0.3)

        # sources to the rails
        source = n.sources[0]
        d.rect("met1", source - 0.13, VSS_TAP[0], source + 0.13, n.y1 - 0.05)
        source = p.sources[0]
        d.rect("met1", source - 0.13, p.y0 + 0.05, source + 0.13, VDD_TAP[1])

        # output up to this bit's row
        drain = n.drains[0]
        d.rect("met1", drain - 0.13, n.y0 - 0.2, drain + 0.13, n.y1 - 0.05)
        d.column_cuts("via1", drain, n.y0 - 0.2, n.y1 - 0.05)
        d.column_cuts("via1", drain, p.y0 + 0.05, p.y1 - 0.05)
        row = ROW_Y[bit]
        d.rect("met2", drain - 0.2, n.y0 - 0.2, drain + 0.2, max(p.y1 - 0.05, row + TRACK / 2))
        d.cuts("via2", drain - 0.2, row - TRACK / 2, drain + 0.2, row + TRACK / 2)
    column = (first - 1.2, first + (len(INPUT_ORDER) - 1) * INVERTER_PITCH + 0.73 + 0.2)
    nwell(d, column[0] + 0.3, n_top + GATE_GAP, column[1], VDD_TAP[1])
    tap(d, column[0] + 0.3, VDD_TAP[0], column[1], VDD_TAP[1], "n")

    # resistors, far heads up to the top edge
    top = VDD_TAP[1] + 0.18
    ports = {}
    for bit, row in ROW_Y.items():
        inner = ROW_INNER + bit * ROW_STAGGER
        for side, name in ((-1, "swp"), (1, "swn")):
            near, far = horizontal_resistor(d, side, inner, row, LENGTH)
            head_stack(d, near)
            middle = head_stack(d, far)
            d.rect("met3", middle - TRACK / 2, row - TRACK / 2, middle + TRACK / 2, top)
            d.label("met3", f"{name}{bit}", middle, top - 0.2)
            ports[(side, bit)] = middle

        # output to the near heads on both sides
        reach = inner + HEAD
        d.rect("met3", -reach, row - TRACK / 2, reach, row + TRACK / 2)

    # rails
    width = max(abs(x) for x in ports.values()) + 1.0
    tap(d, -width, VSS_TAP[0], width, VSS_TAP[1], "p")
    d.rect("met1", -width, VDD_TAP[0], width, VDD_TAP[1])
    d.label("met1", "vss", 0.0, sum(VSS_TAP) / 2)
    d.label("met1", "vdd", 0.0, sum(VDD_TAP) / 2)
    return d.cell


if __name__ == "__main__":
    write([draw_bank_bias()], pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
