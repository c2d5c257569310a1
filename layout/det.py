#!/usr/bin/env python3
"""Draws skitra_det into build/gds/skitra_det.gds."""

import pathlib
import sys

from draw import Drawing, write
from devices import Mos, mim, nwell, res_high_po, tap

# rails
VSS_RAIL = (0.185, 0.885)           # along the bottom, and up the left edge
VSS_LEFT = (0.0, 1.0)
VDD_LEFT = (1.4, 2.4)

# thick-oxide band
TAP1 = VSS_RAIL
ROW1 = 1.5
TAP2 = (6.8, 7.3)
ROW2 = 7.9
TAP3 = (13.15, 13.65)
HVI_TOP = 13.835
MIRROR_FINGER = 4.0
TAIL_FINGERS = 25                   # a row; two rows make the tail's 50

# thin-oxide row
ROW = 15.5
FOLLOWER_FINGER = 5.0
FEED = (14.0, 14.3)                 # met2, switch drains to the feed resistor
BIAS_OFF = (13.85, 14.25)           # met3 along the whole cell
VDET_STRAP = (21.0, 21.4)           # met2 over the follower
VDD_STRAP = (21.7, 22.1)            # met2 over the follower, met3 along the cell
VDET_OUT = (22.45, 22.85)           # met3, the path's output over the replica

# mims; the via islands keep 1.4 from every capm, beyond the 1.34 that Magic applies to other met3
ISLAND = (23.2, 23.8)
CAPM = 25.2
VSS_TOP = (35.6, 36.4)              # met3 joining every mim plate on vss

# path and replica, one pitch apart
PATH_X = 31.0
PITCH = 40.0


def via1(d, x, y0, y1):
    d.column_cuts("via1", x, y0, y1)


def via2(d, x, y0, y1):
    """A via2 on a met2 line 0.3 wide, the met2 widened around it."""
    d.rect("met2", x - 0.2, y0, x + 0.2, y1)
    d.cuts("via2", x - 0.2, y0, x + 0.2, y1)


def pad(d, layers, x0, y0, x1, y1):
    """Metal on several layers over one rectangle, with the vias between them."""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": "via1", "met2": "via2", "met3": "via3"}
    for layer in layers:
        d.rect(layer, x0, y0, x1, y1)
    for lower in layers[:-1]:
        if order[order.index(lower) + 1] in layers:
            d.cuts(cuts[lower], x0, y0, x1, y1)


def draw_group(d, gx, replica):
    """One detector path: mirrors and hold switch, follower row, then the mims on top."""
    # thick-oxide rows
    bleed = Mos(d, "nfet_g5v0d10v5", gx, ROW1, MIRROR_FINGER, 1.0, 1, bar="top").draw()
    tail_a = Mos(d, "nfet_g5v0d10v5", gx + 3.0, ROW1, MIRROR_FINGER, 1.0, TAIL_FINGERS, bar="top").draw()
    hold_off = Mos(d, "nfet_g5v0d10v5", gx, ROW2, 1.0, 0.5, 1, bar="top").draw()
    tail_b = Mos(d, "nfet_g5v0d10v5", gx + 3.0, ROW2, MIRROR_FINGER, 1.0, TAIL_FINGERS, bar="top").draw()

    # sources
    for device, rail in ((bleed, TAP1), (tail_a, TAP1), (hold_off, TAP2), (tail_b, TAP2)):
        for x in device.sources:
            d.rect("met1", x - 0.18, rail[0] + 0.1, x + 0.18, device.y0 + 0.1)

    # tail drains
    right = gx + 39.2
    for device, strap in ((tail_a, (3.3, 3.7)), (tail_b, (9.7, 10.1))):
        d.rect("met2", device.drains[0] - 0.2, strap[0], right, strap[1])
        for x in device.drains:
            via1(d, x, *strap)
    top = VDET_OUT[1] if not replica else VDET_STRAP[1]
    d.rect("met2", right - 0.4, 3.3, right, top)

    # upper mirror row's gates to the bias line
    bar = tail_b.bar_metal()
    d.rect("met1", gx + 2.2, bar[1], bar[0] + 0.1, bar[3])
    d.rect("met2", gx + 2.25, 5.89, gx + 2.55, bar[3])
    via1(d, gx + 2.4, 5.89, 6.22)
    via1(d, gx + 2.4, bar[1], bar[3])

    # hold net
    hold_x = gx + 1.6
    via1(d, bleed.drains[0], ROW1 + 0.5, ROW1 + 3.5)
    via1(d, hold_off.drains[0], ROW2 + 0.05, ROW2 + 0.95)
    d.rect("met2", hold_off.drains[0] - 0.15, ROW2 + 0.05, hold_x + 0.15, ROW2 + 0.95)
    d.rect("met2", hold_x - 0.15, ROW1 + 0.5, hold_x + 0.15, ISLAND[1])

    # hold switch gate
    bar = hold_off.bar_metal()
    gate = hold_off.gate_x(0)
    d.rect("met2", gate - 0.15, bar[1], gate + 0.15, BIAS_OFF[1])
    via1(d, gate, bar[1], bar[3])
    via2(d, gate, *BIAS_OFF)

    # diode, feed resistor and follower
    diode = Mos(d, "nfet_01v8", gx + 3.4, ROW, FOLLOWER_FINGER, 0.15, 2, bar="top").draw()
    follower = Mos(d, "nfet_01v8", gx + 7.3, ROW, FOLLOWER_FINGER, 0.15, 30, bar="bottom").draw()
    hold_line = follower.bar_metal()
    d.rect("met1", hold_x - 0.3, hold_line[1], hold_line[0] + 0.1, hold_line[3])
    via1(d, hold_x, hold_line[1], hold_line[3])
    for x in diode.sources:
        d.rect("met1", x - 0.13, hold_line[1], x + 0.13, ROW + 0.1)
    sense_bar = diode.bar_metal()
    d.rect("met1", diode.drains[0] - 0.13, diode.y1 - 0.1, diode.drains[0] + 0.13, sense_bar[1] + 0.05)

    feed_x = gx + 5.6
    feed_head, sense_head = res_high_po(d, feed_x, ROW + 2.08, 1.73)
    for head in (feed_head, sense_head):
        x0, y0, x1, y1 = head
        d.cuts("mcon", x0, y0 + 0.15, x1, y1 - 0.15)
        d.rect("met1", x0 - 0.03, y0 + 0.1, x1 + 0.03, y1 - 0.1)
    d.rect("met1", sense_bar[0], sense_bar[1], sense_head[2] + 0.03, sense_bar[3])
    d.rect("met2", feed_x - 0.15, FEED[0], feed_x + 0.15, feed_head[1] + 1.2)
    via1(d, feed_x, feed_head[1] + 0.3, feed_head[1] + 1.2)

    # sense up to its island under cin
    d.rect("met1", gx + 4.7, sense_bar[1], gx + 5.1, ISLAND[1])

    # follower straps
    for k in range(follower.nf + 1):
        x = follower.strip_x(k)
        strap = VDET_STRAP if k % 2 == 0 else VDD_STRAP
        d.rect("met1", x - 0.13, follower.y1 - 0.1, x + 0.13, strap[1] + 0.05)
        via1(d, x, strap[0], strap[1] + 0.05)

    # feed switch
    switch = Mos(d, "pfet_01v8", gx + 22.3, ROW, FOLLOWER_FINGER, 0.18, 8, bar="bottom").draw()
    well_tap = (switch.x0, switch.y1 + 0.3, switch.x1, switch.y1 + 0.8)
    tap(d, *well_tap, "n")
    nwell(d, switch.x0, switch.y0, switch.x1, well_tap[3])
    for x in switch.sources:
        d.rect("met1", x - 0.13, switch.y1 - 0.1, x + 0.13, VDD_STRAP[1] + 0.05)
        via1(d, x, VDD_STRAP[0], VDD_STRAP[1] + 0.05)
    for x in switch.drains:
        d.rect("met2", x - 0.15, FEED[0], x + 0.15, ROW + 0.75)
        via1(d, x, ROW + 0.05, ROW + 0.75)
    d.rect("met2", feed_x - 0.15, FEED[0], switch.drains[-1] + 0.15, FEED[1])
    d.rect("met2", follower.strip_x(1) - 0.2, VDD_STRAP[0], switch.sources[-1] + 0.2, VDD_STRAP[1])
    d.cuts("via2", follower.strip_x(1) - 0.2, VDD_STRAP[0], switch.sources[-1] + 0.2, VDD_STRAP[1])
    bar = switch.bar_metal()
    d.rect("met1", bar[0], bar[1], gx + 27.0, bar[3])
    gate_drop(d, gx + 26.8, bar)

    # output pull-down
    pull = Mos(d, "nfet_01v8", gx + 28.0, ROW, 2.0, 0.15, 1, bar="bottom").draw()
    x = pull.sources[0]
    via1(d, x, ROW + 0.05, ROW + 0.75)
    d.rect("met2", x - 0.15, TAP3[0] + 0.05, x + 0.15, ROW + 0.75)
    via1(d, x, TAP3[0], TAP3[1])
    x = pull.drains[0]
    d.rect("met1", x - 0.13, pull.y1 - 0.1, x + 0.13, VDET_STRAP[1] + 0.05)
    via1(d, x, VDET_STRAP[0], VDET_STRAP[1] + 0.05)
    bar = pull.bar_metal()
    d.rect("met1", bar[0], bar[1], gx + 29.4, bar[3])
    gate_drop(d, gx + 29.15, bar)
    d.rect("met2", follower.strip_x(0) - 0.15, VDET_STRAP[0], right, VDET_STRAP[1])

    # chold, cin and cdiv
    hold_plate, hold_top = mim(d, gx + 0.3, CAPM, 2.0, 2.0)
    in_plate, in_top = mim(d, gx + 4.0, CAPM, 8.5, 8.5)
    div_plate, div_top = mim(d, gx + 14.2, CAPM, 5.3, 5.3)

    # hold island and strap
    pad(d, ["met2", "met3", "met4"], gx + 0.6, ISLAND[0], gx + 2.1, ISLAND[1])
    d.rect("met4", gx + 0.6, ISLAND[0], gx + 2.1, hold_top[1] + 0.2)

    # sense island under the top plates of cin and cdiv
    pad(d, ["met1", "met2", "met3", "met4"], gx + 4.0, ISLAND[0], gx + 6.0, ISLAND[1])
    d.rect("met4", gx + 4.0, ISLAND[0], gx + 16.8, ISLAND[1])
    d.rect("met4", gx + 15.8, ISLAND[0], gx + 16.8, div_top[1] + 0.2)
    d.rect("met4", gx + 4.0, ISLAND[0], gx + 6.0, in_top[1] + 0.2)

    # vss plates up to the top line
    plates = [hold_plate, div_plate] + ([in_plate] if replica else [])
    for plate in plates:
        d.rect("met3", plate[0], plate[3] - 0.1, plate[2], VSS_TOP[0] + 0.1)
    return in_plate


def gate_drop(d, x, bar):
    """A gate bar's met1 down to the bias_off line on met3."""
    d.rect("met2", x - 0.15, BIAS_OFF[0], x + 0.15, bar[3])
    via1(d, x, bar[1], bar[3])
    via2(d, x, *BIAS_OFF)


def draw_bias(d):
    """Bias diode, its switched resistor and cap, and the bias_on inverter at the left."""
    # bias diode
    diode = Mos(d, "nfet_g5v0d10v5", PATH_X - 8.6, ROW1, MIRROR_FINGER, 1.0, 5, bar="top").draw()
    for x in diode.sources:
        d.rect("met1", x - 0.18, TAP1[0] + 0.1, x + 0.18, diode.y0 + 0.1)
    for x in diode.drains:
        d.rect("met2", x - 0.15, ROW1 + 2.6, x + 0.15, 6.22)
        via1(d, x, ROW1 + 2.6, ROW1 + 3.9)
        via1(d, x, 5.89, 6.22)

    # resistor in four straight pieces joined at their heads
    pieces = [4.0, 5.2, 6.4, 7.6]
    heads = [res_high_po(d, x, 3.8, 9.25) for x in pieces]
    for lower, upper in heads:
        for x0, y0, x1, y1 in (lower, upper):
            d.cuts("mcon", x0, y0 + 0.15, x1, y1 - 0.15)
            d.rect("met1", x0 - 0.03, y0 + 0.1, x1 + 0.03, y1 - 0.1)
    for first, second, end in ((0, 1, 1), (1, 2, 0), (2, 3, 1)):
        a, b = heads[first][end], heads[second][end]
        y0, y1 = (a[3] - 0.6, a[3]) if end else (a[1], a[1] + 0.6)
        d.rect("li", a[0], y0, b[2], y1)
    bias_head, top_head = heads[0][0], heads[3][0]
    d.rect("met1", pieces[0] - 0.15, bias_head[3] - 0.3, pieces[0] + 0.15, 6.22)

    # bias_off pull-down on the bias line
    pull = Mos(d, "nfet_01v8", 9.6, 2.4, 0.42, 0.15, 1, bar="top").draw()
    d.rect("met1", pull.sources[0] - 0.13, VSS_RAIL[1] - 0.1, pull.sources[0] + 0.13, pull.y0 + 0.1)
    x = pull.drains[0]
    d.rect("met1", x - 0.13, pull.y0 + 0.05, 10.8, pull.y1 - 0.05)
    d.rect("met1", 10.5, pull.y0 + 0.05, 10.8, 6.22)

    # inverter
    off_n = Mos(d, "nfet_01v8", 12.0, 2.4, 0.42, 0.15, 1, bar="top").draw()
    off_p = Mos(d, "pfet_01v8", 12.0, 9.0, 0.84, 0.15, 1, bar="bottom").draw()
    switch = Mos(d, "pfet_01v8", 9.4, 9.0, 6.0, 0.18, 2, bar="bottom").draw()
    d.rect("met1", off_n.sources[0] - 0.13, VSS_RAIL[1] - 0.1, off_n.sources[0] + 0.13, off_n.y0 + 0.1)

    # bias_on
    for device in (off_n, off_p):
        bar = device.bar_metal()
        d.rect("met1", bar[0], bar[1], 13.5, bar[3])
        via1(d, 13.3, bar[1], bar[3])
    d.rect("met2", 13.15, 0.0, 13.45, off_p.bar_metal()[3])
    d.label("met2", "bias_on", 13.3, 0.2)

    # bias_off
    x = off_n.drains[0]
    d.rect("met1", x - 0.13, 2.1, x + 0.13, off_n.y1 - 0.05)
    via1(d, x, 2.1, off_n.y1 - 0.05)
    via1(d, x, off_p.y0 + 0.05, off_p.y1 - 0.05)
    d.rect("met2", x - 0.15, 2.1, x + 0.15, BIAS_OFF[1])
    via2(d, x, *BIAS_OFF)
    gate = pull.gate_x(0)
    d.rect("met2", gate - 0.15, 7.3, x + 0.15, 7.6)
    d.rect("met2", gate - 0.15, pull.bar_metal()[1], gate + 0.15, switch.bar_metal()[3])
    via1(d, gate, *pull.bar_metal()[1::2])
    via1(d, gate, *switch.bar_metal()[1::2])

    # bias_top
    x = switch.drains[0]
    via1(d, x, 11.8, 12.2)
    d.rect("met2", 8.45, 11.8, x + 0.15, 12.2)
    d.rect("met2", 8.45, 2.3, 8.75, 12.2)
    d.rect("met2", top_head[0] - 0.1, 2.3, 8.75, 2.7)
    via1(d, pieces[3], 2.3, 2.7)

    # well, tap and vdd
    well_tap = (9.4, 15.4, off_p.x1, 15.9)
    tap(d, *well_tap, "n")
    nwell(d, 9.4, 9.0, off_p.x1, well_tap[3])
    for x in switch.sources + off_p.sources:
        d.rect("met1", x - 0.13, switch.y1 - 0.1 if x < 12 else off_p.y1 - 0.1, x + 0.13, well_tap[1] + 0.1)
    d.rect("met2", VDD_LEFT[0], well_tap[1], well_tap[2], well_tap[3])
    d.cuts("via1", VDD_LEFT[0], well_tap[1], VDD_LEFT[1], well_tap[3])
    d.cuts("via1", 10.0, well_tap[1], well_tap[2], well_tap[3])

    # bias cap, top plate to the bias line
    plate, top = mim(d, 3.4, 18.7, 15.0, 15.0)
    d.rect("met3", plate[0], plate[3] - 0.1, plate[2], VSS_TOP[0] + 0.1)
    d.rect("met4", top[2] - 0.2, 24.0, 20.9, 25.0)
    pad(d, ["met1", "met2", "met3", "met4"], 19.9, 24.0, 20.9, 25.0)
    d.rect("met1", 20.25, 5.89, 20.55, 25.0)


def draw_det():
    """skitra_det: the path and its replica side by side, the bias at the left."""
    d = Drawing("skitra_det")
    replica_x = PATH_X + PITCH
    right = replica_x + 40.3

    draw_bias(d)
    rfout = draw_group(d, PATH_X, replica=False)
    draw_group(d, replica_x, replica=True)

    # bias line
    d.rect("met1", 3.85, 5.89, replica_x + 37.75, 6.22)

    # thick-oxide band taps
    band = (PATH_X - 9.4, right - 0.2)
    for rail in (TAP1, TAP2, TAP3):
        tap(d, band[0] + 0.185, rail[0], band[1] - 0.185, rail[1], "p")
    d.rect("met1", band[1] - 0.7, TAP1[0], band[1] - 0.185, TAP3[1])
    d.rect("hvi", band[0], 0.0, band[1], HVI_TOP)
    tap(d, 0.2, VSS_RAIL[0], band[0] - 0.8, VSS_RAIL[1], "p")

    # rails
    d.rect("met1", 0.0, VSS_RAIL[0], right, VSS_RAIL[1])
    d.rect("met1", VSS_LEFT[0], 0.0, VSS_LEFT[1], VSS_TOP[1])
    d.rect("met1", VDD_LEFT[0], 1.3, VDD_LEFT[1], VSS_TOP[0] - 0.5)
    d.label("met1", "vss", right / 2, sum(VSS_RAIL) / 2)
    d.label("met1", "vdd", sum(VDD_LEFT) / 2, 20.0)

    # vss line over the mims
    d.rect("met3", 0.0, VSS_TOP[0], right, VSS_TOP[1])
    pad(d, ["met1", "met2", "met3"], VSS_LEFT[0], VSS_TOP[0], VSS_LEFT[1], VSS_TOP[1])

    # vdd on met2 under the bias cap, then on met3 along the follower straps. The met3 is
    # 0.8 wide up to the path because it carries both groups' 0.42 mA there.
    wide = (VDD_STRAP[0] - 0.4, VDD_STRAP[1])
    d.rect("met2", VDD_LEFT[0], wide[0], 24.5, wide[1])
    d.cuts("via1", VDD_LEFT[0], wide[0], VDD_LEFT[1], wide[1])
    d.cuts("via2", 23.5, wide[0], 24.5, wide[1])
    d.rect("met3", 23.5, wide[0], PATH_X + 7.3, wide[1])
    d.rect("met3", 23.5, VDD_STRAP[0], replica_x + 26.5, VDD_STRAP[1])

    # bias_off along the cell
    d.rect("met3", 12.3, BIAS_OFF[0], replica_x + 29.4, BIAS_OFF[1])

    # outputs to the right edge
    d.cuts("via2", PATH_X + 38.8, VDET_OUT[0], PATH_X + 39.2, VDET_OUT[1])
    d.rect("met3", PATH_X + 38.6, VDET_OUT[0], right, VDET_OUT[1])
    d.label("met3", "vdet", right - 0.2, sum(VDET_OUT) / 2)
    d.cuts("via2", replica_x + 38.8, VDET_STRAP[0], replica_x + 39.2, VDET_STRAP[1])
    d.rect("met3", replica_x + 38.6, VDET_STRAP[0] - 0.1, right, VDET_STRAP[1] + 0.1)
    d.label("met3", "vdet_ref", right - 0.2, sum(VDET_STRAP) / 2)

    # rfout from cin's bottom plate to the top edge
    middle = (rfout[0] + rfout[2]) / 2
    d.rect("met3", rfout[0], rfout[3] - 0.1, rfout[2], rfout[3] + 0.4)
    d.cuts("via3", middle - 1.25, rfout[3], middle + 1.25, rfout[3] + 0.4)
    d.rect("met4", middle - 1.25, rfout[3], middle + 1.25, VSS_TOP[1])
    d.label("met4", "rfout", middle, VSS_TOP[1] - 0.2)
    return d.cell


if __name__ == "__main__":
    write([draw_det()], pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
