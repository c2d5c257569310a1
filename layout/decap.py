#!/usr/bin/env python3
"""Draws skitra_decap, one decoupling tile, into {folder}/skitra_decap.gds."""

import math
import pathlib
import sys

from devices import BAR_CONTACT, BAR_FAR, BAR_METAL, BAR_NEAR, Mos, tap, via_stack
from draw import GRID, Drawing, snap, write

# mos capacitors, as in spice/skitra_decap.spice
FINGERS = 67
FINGER = 15.0
LENGTH = 2.0
STRIP = 0.5
DIRECT_ROWS = 4
DAMPED_ROWS = 3
ROW_GAP = 2.55                      # diff to diff: two gate bars and a substrate tap
TAP_ROW = (1.065, 1.485)            # above a row's diff, every diff within 15 um of a tap

# met2 bands over a row: supply over each gate bar, vss over the middle
GATE_BAND = 3.5                     # into the fingers from the diff's edge
BAND_GAP = 0.4

# columns: supply at the left and right edges, vss rails at the bottom and top edges
SUPPLY = (0.0, 5.0)
DAMP = (5.5, 9.0)
ROW_START = 10.0
VSS_LEFT = (9.3, 9.9)               # via2 from the vss bands' left ends to the plate
VSS_COLUMN = (0.4, 1.2)             # beyond the rows' end, met1 to the tap rows and via2 to the plate
SUPPLY_SPACE = 1.3                  # bottom plate to the right supply column's met3, 1.2 least
RAIL = 3.0

# damping resistor, res_generic_po w=8 l=1 across the gap between supply and damp
DAMPER_WIDTH = 8.0
DAMPER_LENGTH = 1.0
DAMPER_POLY = (1.0, 8.7)

# mim over the tile
PLATE_LEFT = 6.4                    # bottom plate 1.4 from the left supply column's met3, 1.2 least
CAPM_MARGIN = 0.3                   # capm to the via2 around it, 0.1 least
MIM_UNITS = (6, 5)                  # capm units across and up, each under 30 um a side
MIM_GAP = 1.0                       # capm to capm on one plate, 0.84 least


def gate_contacts(d, mos, y0, y1):
    """A row of licon and mcon across every gate, between y0 and y1."""
    for finger in range(mos.nf):
        x = mos.gate_x(finger)
        d.cuts("licon", x - mos.l / 2, y0 - 0.12, x + mos.l / 2, y1 + 0.12, rows=1)
        d.cuts("mcon", x - mos.l / 2 + 0.05, y0 - 0.06, x + mos.l / 2 - 0.05, y1 + 0.06, rows=1)


def top_bar(d, mos):
    """A second gate bar above the fingers, so that each finger is fed from both ends."""
    x0 = mos.gate_x(0) - mos.l / 2
    x1 = mos.gate_x(mos.nf - 1) + mos.l / 2
    for finger in range(mos.nf):
        x = mos.gate_x(finger)
        d.rect("poly", x - mos.l / 2, mos.y1, x + mos.l / 2, mos.y1 + BAR_NEAR)
    d.rect("poly", x0, mos.y1 + BAR_NEAR, x1, mos.y1 + BAR_FAR)
    contact = (mos.y1 + BAR_CONTACT[0], mos.y1 + BAR_CONTACT[1])
    gate_contacts(d, mos, *contact)
    d.rect("npc", x0 - 0.1, contact[0] - 0.1, x1 + 0.1, contact[1] + 0.1)
    metal = (x0, mos.y1 + BAR_METAL[0], x1, mos.y1 + BAR_METAL[1])
    d.rect("li", *metal)
    d.rect("met1", *metal)
    return metal


def bottom_bar(d, mos):
    """The row's own bar, with contacts across the whole gate."""
    x0 = mos.gate_x(0) - mos.l / 2
    x1 = mos.gate_x(mos.nf - 1) + mos.l / 2
    contact = (mos.y0 - BAR_CONTACT[1], mos.y0 - BAR_CONTACT[0])
    gate_contacts(d, mos, *contact)
    metal = (x0, mos.y0 - BAR_METAL[1], x1, mos.y0 - BAR_METAL[0])
    d.rect("li", *metal)
    d.rect("met1", *metal)
    return metal


def damper(d, y0):
    """res_generic_po, current along x from the supply column to the damp column."""
    x0, x1 = DAMPER_POLY
    middle = (SUPPLY[1] + DAMP[0]) / 2
    body = (middle - DAMPER_LENGTH / 2, middle + DAMPER_LENGTH / 2)
    y1 = y0 + DAMPER_WIDTH
    d.rect("poly", x0, y0, x1, y1)
    d.rect("rmark", body[0], y0, body[1], y1)
    for head in ((x0 + 0.1, SUPPLY[1] - 0.3), (DAMP[0] + 0.3, x1 - 0.1)):
        d.cuts("licon", head[0], y0 + 0.1, head[1], y1 - 0.1)
        d.rect("li", head[0], y0 + 0.1, head[1], y1 - 0.1)
        d.cuts("mcon", head[0], y0 + 0.1, head[1], y1 - 0.1)
        d.rect("npc", head[0] - 0.1, y0, head[1] + 0.1, y1)


def draw_decap():
    """skitra_decap: seven rows of mos capacitors under one mim, supply at the sides, vss at the ends."""
    d = Drawing("skitra_decap")
    rows = []
    for index in range(DIRECT_ROWS + DAMPED_ROWS):
        y0 = snap(RAIL + TAP_ROW[0] + index * (FINGER + ROW_GAP))
        mos = Mos(d, "nfet_01v8", ROW_START, y0, FINGER, LENGTH, FINGERS, bar="bottom", strip=STRIP).draw()
        rows.append((mos, "supply" if index < DIRECT_ROWS else "damp", bottom_bar(d, mos), top_bar(d, mos)))
    end = rows[0][0].x1
    column = (end + VSS_COLUMN[0], end + VSS_COLUMN[1])
    right = (column[1] + SUPPLY_SPACE, column[1] + SUPPLY_SPACE + SUPPLY[1] - SUPPLY[0])
    rail_top = rows[-1][0].y1 + TAP_ROW[0]
    top = rail_top + RAIL

    # vss: tap rails at the bottom and top edges, tap rows between the rows, a column at the rows' end
    for y0, y1 in ((0.0, RAIL), (rail_top, top)):
        tap(d, DAMP[0], y0, column[1], y1)
        d.rect("met2", DAMP[0], y0, column[1], y1)
        d.cuts("via1", DAMP[0], y0, column[1], y1)
        d.cuts("via2", PLATE_LEFT, y0, column[1], y1)
    for mos, *_ in rows[:-1]:
        tap(d, ROW_START, mos.y1 + TAP_ROW[0], column[0], mos.y1 + TAP_ROW[1])
    d.rect("met1", column[0], 0.0, column[1], top)

    # gate bands: met2 over each bar, joined across the gap between rows of one gate
    bands = []
    for mos, gate, lower, upper in rows:
        bands.append([gate, lower[1], mos.y0 + GATE_BAND, lower])
        bands.append([gate, mos.y1 - GATE_BAND, upper[3], upper])
    joined = [bands[0]]
    for band in bands[1:]:
        if band[0] == joined[-1][0] and band[1] - joined[-1][2] < ROW_GAP:
            joined[-1] = [band[0], joined[-1][1], band[2], joined[-1][3], band[3]]
        else:
            joined.append(band)
    for gate, y0, y1, *bars in joined:
        for bar in bars:
            d.cuts("via1", bar[0], bar[1], bar[2], bar[3])
        if gate == "supply":
            # direct rows are fed from both sides
            d.rect("met2", SUPPLY[0], y0, right[1], y1)
            d.cuts("via1", SUPPLY[0], y0, SUPPLY[1], y1)
            d.cuts("via1", right[0], y0, right[1], y1)
        else:
            d.rect("met2", DAMP[0], y0, end, y1)
            d.cuts("via1", DAMP[0], y0, DAMP[1], y1)

    # vss bands over the middle of each row, on every strip, to the plate at both ends
    for mos, *_ in rows:
        y0, y1 = mos.y0 + GATE_BAND + BAND_GAP, mos.y1 - GATE_BAND - BAND_GAP
        d.rect("met2", VSS_LEFT[0], y0, column[1], y1)
        for k in range(mos.nf + 1):
            d.column_cuts("via1", mos.strip_x(k), y0, y1)
        d.cuts("via1", column[0], y0, column[1], y1)
        d.cuts("via2", column[0], y0, column[1], y1)
        d.cuts("via2", VSS_LEFT[0], y0, VSS_LEFT[1], y1)

    # supply columns, the damp column and the damper beside the left one
    for x0, x1 in (SUPPLY, right):
        d.rect("met1", x0, 0.0, x1, top)
        via_stack(d, x0, 0.0, x1, top, "met2", "met4")
    damped = [band for band in joined if band[0] == "damp"]
    d.rect("met1", DAMP[0], damped[0][1], DAMP[1], damped[-1][2])
    d.rect("met2", DAMP[0], damped[0][1], DAMP[1], damped[-1][2])
    damper(d, snap((damped[0][1] + damped[-1][2] - DAMPER_WIDTH) / 2))

    # mim: bottom plate on vss over the whole tile between the supply columns, top plate joined to both
    capm = (VSS_LEFT[1] + CAPM_MARGIN, RAIL + CAPM_MARGIN, column[0] - CAPM_MARGIN, rail_top - CAPM_MARGIN)
    d.rect("met3", PLATE_LEFT, 0.0, column[1], top)
    across, up = MIM_UNITS
    unit_w = math.floor((capm[2] - capm[0] - (across - 1) * MIM_GAP) / across / GRID) * GRID
    unit_l = math.floor((capm[3] - capm[1] - (up - 1) * MIM_GAP) / up / GRID) * GRID
    for column_index in range(across):
        for row_index in range(up):
            x0 = capm[0] + column_index * (unit_w + MIM_GAP)
            y0 = capm[1] + row_index * (unit_l + MIM_GAP)
            d.rect("capm", x0, y0, x0 + unit_w, y0 + unit_l)
            d.cuts("via3", x0 + 0.21, y0 + 0.21, x0 + unit_w - 0.21, y0 + unit_l - 0.21)
    d.rect("met4", SUPPLY[0], capm[1] + 0.2, right[1], capm[3] - 0.2)

    d.label("met1", "supply", (SUPPLY[0] + SUPPLY[1]) / 2, top / 2)
    d.label("met4", "supply", (SUPPLY[0] + SUPPLY[1]) / 2, top / 2)
    d.label("met1", "vss", (ROW_START + end) / 2, RAIL / 2)
    return d.cell


if __name__ == "__main__":
    write([draw_decap()], pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
