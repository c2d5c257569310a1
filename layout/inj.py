#!/usr/bin/env python3
"""Draws skitra_inj, the trim-mode injector, into {folder}/skitra_inj.gds."""

import math
import pathlib
import sys

from devices import HEAD, Mos, nwell, res_high_po, tap, via_stack
from draw import Drawing, snap, write

TAIL_FINGERS = 60
DIODE_FINGERS = 6

# mirror row, as in spice/skitra_inj.spice
MIRROR_FINGER = 10.0
MIRROR_LENGTH = 0.5
VSS_BAND = (0.4, 4.6)               # met2 over the sources, in the row's lower half
TAIL_BAND = (5.0, 9.6)              # met2 over the tail drains
TAP_ROW = (-1.485, -1.065)          # every mirror and control diff within 15 um of it
COLUMN_GAP = 0.45                   # n+ diff to the vss columns
COLUMN_LEAST = 26.665               # columns stay clear of the control devices for any row length
COLUMN = 1.5                        # vss outlets at both edges, met1 here and the vss band's met2
COLUMN_TOP = 16.0

# steering pair, thick oxide
STEER_Y = 12.0
STEER_FINGER = 5.0
STEER_FINGERS = 12
STEER_GAP = 1.0                     # diff to diff across the axis
STEER_TAP_GAP = 0.6                 # n+ diff to p+ tap, 0.37 least
STEER_TAP = 0.5
SOURCE_BAND = (0.3, 2.3)            # met2 over the tail side of the steering fingers
DRAIN_BUS = (0.4, 3.4)              # above the steering diff, met1 to met4
HVI_MARGIN = 0.185
STRAP_REACH = 7.5                   # tail band up to the source band on three straps
STRAP = 1.5                         # 0.85 mA/um with the 3.8 mA tail of ff cold
GATE_RISER = 0.7                    # met1 to met3 stack on each steering gate bar
GATE_LINE = 0.7                     # ip and in on met3 down to the bottom edge

# control: reference switch, trim inverter, clamp, reference resistor
CONTROL_TOP = -2.7                  # diff tops of the control devices
SMALL_BOTTOM = -3.54                # diff bottoms of the one-finger devices
NTAP = (-25.2, -24.7)
SWITCH_X = -24.1
SWITCH_FINGER = 6.5
INVP_X = -21.4
INVN_X = -19.5
CLAMP_X = -17.5
VDD_BAND = (-8.9, -6.9)
RESISTOR_Y = -10.8                  # centre line of the horizontal resistor
RESISTOR_X = -24.05                 # its left end, under the switch's drains
RESISTOR_WIDTH = 1.41
RESISTOR_LENGTH = 13.14             # 3.23 kohm at tt, as w=1 l=9
BIAS_DROP = (-8.0, -7.6)
TRIM_DROP = -20.1
BOTTOM = -13.0


def via1(d, x, y):
    """One via1 with met1 and met2 pads around it."""
    for layer, half in (("met1", 0.16), ("met2", 0.16), ("via1", 0.075)):
        d.rect(layer, x - half, y - half, x + half, y + half)


def resistor_across(d, x, y, length, width):
    """res_high_po lying along x from its left end x, centred on y; returns its left and right head li."""
    scratch = Drawing("resistor")
    heads = res_high_po(scratch, 0.0, 0.0, length, width)
    for polygon in scratch.cell.polygons:
        turned = polygon.copy()
        turned.rotate(-math.pi / 2)
        turned.translate(x + HEAD, y)
        d.cell.add(turned)
    return [(snap(x + HEAD + y0), snap(y - x1), snap(x + HEAD + y1), snap(y - x0)) for x0, y0, x1, y1 in heads]


def mirror_row(d):
    """Tail and diode in one row of equal fingers, the diode's drains nearest the axis."""
    count = TAIL_FINGERS + DIODE_FINGERS
    length = count * MIRROR_LENGTH + (count + 1) * 0.29
    row = Mos(d, "nfet_01v8", -length / 2, 0.0, MIRROR_FINGER, MIRROR_LENGTH, count, bar="bottom").draw()
    drains = sorted(range(1, count + 1, 2), key=lambda k: (abs(row.strip_x(k)), row.strip_x(k)))
    diode = set(drains[:DIODE_FINGERS // 2])

    # sources to the vss band, tail drains to the tail band, diode drains down to the bias bar
    bar = row.bar_metal()
    for k in range(count + 1):
        x = row.strip_x(k)
        if k % 2 == 0:
            d.column_cuts("via1", x, *VSS_BAND)
        elif k in diode:
            d.rect("met1", x - 0.13, bar[3] - 0.1, x + 0.13, row.y0 + 0.1)
        else:
            d.column_cuts("via1", x, *TAIL_BAND)
    d.rect("met2", row.strip_x(1) - 0.3, TAIL_BAND[0], row.strip_x(count - 1) + 0.3, TAIL_BAND[1])
    return row


def vss_frame(d, row, taps):
    """Band over the mirror's sources, a tap row below it and a column at each end up to the steering taps."""
    inner = max(row.x1 + COLUMN_GAP, COLUMN_LEAST)
    outer = inner + COLUMN
    d.rect("met2", -outer, VSS_BAND[0], outer, VSS_BAND[1])
    tap(d, -outer, TAP_ROW[0], outer, TAP_ROW[1])
    for side in (-1, 1):
        # the column's own contacts start clear of the tap row's
        tap(d, min(side * inner, side * outer), TAP_ROW[1] + 0.2, max(side * inner, side * outer), VSS_BAND[1])
        for layer in ("tap", "li", "met1"):
            d.side_rect(side, layer, inner, TAP_ROW[0], outer, TAP_ROW[1] + 0.2)
        d.side_rect(side, "met1", inner, VSS_BAND[1] - 0.5, outer, COLUMN_TOP)
        d.side_cuts(side, "via1", inner, VSS_BAND[0], outer, VSS_BAND[1])
        d.side_rect(side, "met1", taps, COLUMN_TOP - 2.0, outer, COLUMN_TOP)
    d.label("met1", "vss", 0.0, (TAP_ROW[0] + TAP_ROW[1]) / 2)


def steering_pair(d, row):
    """xsp left of the axis and xsn mirrored right, their sources on one band, drains on met4 buses."""
    length = STEER_FINGERS * 0.5 + (STEER_FINGERS + 1) * 0.4
    pair = []
    for side in (-1, 1):
        x0 = STEER_GAP / 2 if side > 0 else -STEER_GAP / 2 - length
        pair.append(Mos(d, "nfet_g5v0d10v5", x0, STEER_Y, STEER_FINGER, 0.5, STEER_FINGERS, bar="bottom").draw())
    left, right = pair
    top = STEER_Y + STEER_FINGER
    d.rect("hvntm", left.x0 - 0.185, STEER_Y - 0.185, right.x1 + 0.185, top + 0.185)

    # sources on one band, straps down to the tail band
    band = (STEER_Y + SOURCE_BAND[0], STEER_Y + SOURCE_BAND[1])
    d.rect("met2", left.x0, band[0], right.x1, band[1])
    for mos in pair:
        for x in mos.sources:
            d.column_cuts("via1", x, *band)
    reach = min(STRAP_REACH, row.strip_x(row.nf - 1) - STRAP / 2)
    for x in (-reach, 0.0, reach):
        d.rect("met2", x - STRAP / 2, TAIL_BAND[0], x + STRAP / 2, band[1])

    # drains up to the buses
    bus = (top + DRAIN_BUS[0], top + DRAIN_BUS[1])
    for mos, name in ((left, "dp"), (right, "dn")):
        for x in mos.drains:
            d.rect("met1", x - 0.18, top - 0.1, x + 0.18, bus[0] + 0.2)
        x0, x1 = mos.drains[0] - 0.18, mos.drains[-1] + 0.18
        via_stack(d, x0, bus[0], x1, bus[1], "met1", "met4")
        d.label("met4", name, (x0 + x1) / 2, bus[1] - 0.5)

    # substrate taps at the outer ends, carried out to the vss columns
    for mos, side in ((left, -1), (right, 1)):
        inner = mos.x0 - STEER_TAP_GAP if side < 0 else mos.x1 + STEER_TAP_GAP
        outer = inner + side * STEER_TAP
        tap(d, min(inner, outer), STEER_Y, max(inner, outer), top)
    ring = right.x1 + STEER_TAP_GAP + STEER_TAP + HVI_MARGIN
    d.rect("hvi", -ring, STEER_Y - 1.05, ring, top + 0.4)

    # gate bars to ip and in on met3, down to the bottom edge
    for mos, name in ((left, "ip"), (right, "in")):
        bar = mos.bar_metal()
        x0 = bar[0] if name == "ip" else bar[2] - GATE_RISER
        via_stack(d, x0, bar[3] - GATE_RISER, x0 + GATE_RISER, bar[3], "met1", "met3")
        d.rect("met3", x0, BOTTOM, x0 + GATE_LINE, bar[3])
        d.label("met3", name, x0 + GATE_LINE / 2, BOTTOM + 0.3)
    return right.x1 + STEER_TAP_GAP


def control(d, bias_bar):
    """Reference switch, resistor, trim inverter and the clamp on the bias line."""
    switch = Mos(d, "pfet_01v8", SWITCH_X, CONTROL_TOP - SWITCH_FINGER, SWITCH_FINGER, 0.18, 4, bar="top").draw()
    invp = Mos(d, "pfet_01v8", INVP_X, SMALL_BOTTOM, 0.84, 0.15, 1, bar="bottom").draw()
    invn = Mos(d, "nfet_01v8", INVN_X, SMALL_BOTTOM, 0.42, 0.15, 1, bar="bottom").draw()
    clamp = Mos(d, "nfet_01v8", CLAMP_X, SMALL_BOTTOM, 0.42, 0.15, 1, bar="bottom").draw()
    tap(d, NTAP[0], switch.y0, NTAP[1], switch.y1, "n")
    d.rect("psdm", switch.x0 - 0.125, switch.y0 - 0.125, invp.x1 + 0.125, switch.y1 + 0.125)
    nwell(d, NTAP[0], switch.y0, invp.x1, switch.y1)

    # vdd: the switch's and the inverter's sources on a band to the well tap, out to the left edge
    d.rect("met2", NTAP[0], VDD_BAND[0], invp.strip_x(0) + 0.15, VDD_BAND[1])
    d.cuts("via1", NTAP[0], VDD_BAND[0], NTAP[1], VDD_BAND[1])
    for x in switch.sources:
        d.column_cuts("via1", x, *VDD_BAND)
    x = invp.strip_x(0)
    via1(d, x, invp.y0 + 0.135)
    d.rect("met2", x - 0.15, VDD_BAND[0], x + 0.15, invp.y0 + 0.135)
    d.rect("met1", -COLUMN_LEAST - COLUMN, VDD_BAND[0], NTAP[1], VDD_BAND[1])
    d.label("met1", "vdd", -COLUMN_LEAST - COLUMN + 0.3, (VDD_BAND[0] + VDD_BAND[1]) / 2)

    # bias bar carried out to the drops, for a mirror row of any length
    d.rect("met1", CLAMP_X - 0.5, bias_bar[1], bias_bar[2], bias_bar[3])

    # resistor below the switch: its left head on the switch's drains, its right head up to the bias bar
    left, right = resistor_across(d, RESISTOR_X, RESISTOR_Y, RESISTOR_LENGTH, RESISTOR_WIDTH)
    for head in (left, right):
        d.cuts("mcon", head[0] + 0.05, head[1] + 0.05, head[2] - 0.05, head[3] - 0.05)
        d.rect("met1", head[0], head[1] + 0.05, head[2], head[3] - 0.05)
    for x in switch.drains:
        d.rect("met1", x - 0.13, left[3] - 0.2, x + 0.13, switch.y0 + 0.1)
    d.cuts("via1", BIAS_DROP[0], right[1] + 0.05, BIAS_DROP[1], right[3] - 0.05)
    d.rect("met2", BIAS_DROP[0], right[1] + 0.05, BIAS_DROP[1], bias_bar[3])
    d.cuts("via1", BIAS_DROP[0], bias_bar[1], BIAS_DROP[1], bias_bar[3])

    # clamp: its drain up to the bias bar, source up to the tap row
    x = clamp.drains[0]
    d.rect("met1", x - 0.13, clamp.y1 - 0.1, x + 0.13, clamp.y1 + 0.35)
    via1(d, x, clamp.y1 + 0.2)
    d.rect("met2", x - 0.2, clamp.y1 + 0.2, x + 0.2, bias_bar[3])
    d.cuts("via1", x - 0.2, bias_bar[1], x + 0.2, bias_bar[3])
    for mos in (invn, clamp):
        x = mos.sources[0]
        d.rect("met1", x - 0.13, mos.y1 - 0.1, x + 0.13, TAP_ROW[0] + 0.1)

    # trim: the inverter's gates joined on met1, down to the bottom edge on the axis
    p_bar, n_bar = invp.bar_metal(), invn.bar_metal()
    d.rect("met1", p_bar[0], p_bar[1], n_bar[2], p_bar[3])
    via1(d, TRIM_DROP, (p_bar[1] + p_bar[3]) / 2)
    d.rect("met2", TRIM_DROP - 0.15, BOTTOM, TRIM_DROP + 0.15, (p_bar[1] + p_bar[3]) / 2)
    d.rect("met2", TRIM_DROP - 0.15, BOTTOM, 0.3, BOTTOM + 0.3)
    d.rect("met2", -0.3, BOTTOM, 0.3, BOTTOM + 0.6)
    d.label("met2", "trim", 0.0, BOTTOM + 0.3)

    # trim_bar: both inverter drains, the switch's gate and the clamp's gate
    level = CONTROL_TOP + 0.1
    for mos in (invp, invn):
        x = mos.drains[0]
        d.rect("met1", x - 0.13, mos.y1 - 0.1, x + 0.13, level + 0.2)
        via1(d, x, level)
    s_bar = switch.bar_metal()
    c_bar = clamp.bar_metal()
    reach = c_bar[0] - 0.45
    d.rect("met1", reach - 0.2, c_bar[1], c_bar[2], c_bar[3])
    via1(d, reach, (c_bar[1] + c_bar[3]) / 2)
    riser = s_bar[2] - 0.3
    via1(d, riser, (s_bar[1] + s_bar[3]) / 2)
    d.rect("met2", riser - 0.15, level - 0.15, reach + 0.15, level + 0.15)
    d.rect("met2", riser - 0.15, level, riser + 0.15, (s_bar[1] + s_bar[3]) / 2)
    d.rect("met2", reach - 0.15, (c_bar[1] + c_bar[3]) / 2, reach + 0.15, level)


def draw_inj():
    """skitra_inj: steering pair mirrored about the axis over the tail and diode row, control below."""
    d = Drawing("skitra_inj")
    row = mirror_row(d)
    vss_frame(d, row, steering_pair(d, row))
    control(d, row.bar_metal())
    return d.cell


if __name__ == "__main__":
    write([draw_inj()], pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
