#!/usr/bin/env python3
"""Draws skitra_predrv into build/gds/skitra_predrv.gds."""

import pathlib
import sys

from devices import Mos, nwell, res_high_po, tap
from draw import CUTS, Drawing, snap, write

HALF_WIDTH = 92.385                 # as the pair above

# rails and rows, bottom to top
VSS_LOW = (0.0, 3.0)
VSS_LOW_TAP = (0.9, 1.5)
VDD_LOW = (3.6, 7.6)
VDD_LOW_TAP = (6.8, 7.4)
LOGIC_P_TOP = 14.2                  # every logic pfet ends here, gate bar above
LOGIC_N_BOTTOM = 18.2               # every logic nfet starts here, gate bar below
VSS_MID = (24.8, 31.8)
VSS_MID_TAPS = ((25.0, 25.6), (31.0, 31.6))
LAST_N_BOTTOM = 32.4
LAST_P_BOTTOM = 41.4
VDD_TOP = (47.0, 54.0)
VDD_TOP_TAP = (47.1, 47.7)
TOP = VDD_TOP[1]

# the gap between facing gate bars, where each column's input lands
JOINT = (LOGIC_P_TOP + 0.39, LOGIC_N_BOTTOM - 0.39)
PAD_Y = 16.2
DRIVE_ON_Y = 15.0
TRACK_Y = {"normal": 9.0, "rfin": 9.0, "trim": 10.2, "en": 11.4, "tmode": 12.6, "tmode_bar": 13.8,
           "ip": 21.0}
TRACK = 0.5
SPINE = 0.37
PAD = 0.5

# columns, as distances from the axis
DECODE = {"drive_on": 1.5, "b": 3.5, "en": 5.5, "inv": 8.0, "tmode_inv": 10.5}
GATE = {"b": 30.0, "a": 32.0}
STAGE1 = 37.5
STAGE2 = 50.0
TAP_GATE = {"b": 62.0, "a": 64.0}
TAP_INV = 68.0
LAST = 50.0
RISERS = ((41.8, 42.8), (57.2, 58.2))
GATE_EXIT = (26.0, 66.0)            # gp and gn leave the top edge here, over met1 of the rail only
GATE_BAND = 2.6                     # last stage's drain bands, along the side of the gate bus
PAD_OFFSET = 0.7                    # input pad inboard of a small column's centre

# pull-downs, as strings of straight pieces in series
PIECE_PITCH = 1.0
EN_PULLDOWN = {"u": 1.675, "pieces": 10, "length": 10.0, "bottom": 34.48}
GATE_PULLDOWN = {"u": 14.175, "pieces": 5, "length": 10.8, "bottom": 33.08}

# edge column: vss strap on met2, vdd strap on met3, ip and trim up to the top on met4
VSS_STRAP = (HALF_WIDTH - 4.0, HALF_WIDTH)
VDD_STRAP = (HALF_WIDTH - 8.0, HALF_WIDTH - 5.0)
VDD_MET2_END = HALF_WIDTH - 4.4
IP_LINE = (HALF_WIDTH - 2.2, HALF_WIDTH - 1.5)
TRIM_LINE = (HALF_WIDTH - 1.0, HALF_WIDTH - 0.3)

VIAS = {"met1": "via1", "met2": "via2", "met3": "via3"}
METALS = ["li", "met1", "met2", "met3", "met4"]


def device(d, side, kind, centre, y0, w, l, nf, bar):
    """A Mos centred on a column at distance centre from the axis."""
    width = nf * l + (nf + 1) * 0.29
    return Mos(d, kind, side * centre - width / 2, y0, w, l, nf, bar=bar).draw()


def strip(mos, side, j):
    """x of strip j, counted from the axis outwards."""
    return mos.strip_x(j if side > 0 else mos.nf - j)


def stack(d, x, y, lower, upper, size=PAD):
    """Square pads from lower to upper metal with one cut of each via, centred on x, y."""
    chain = METALS[METALS.index(lower):METALS.index(upper) + 1]
    half = size / 2
    for metal in chain:
        if metal != "li":
            d.rect(metal, x - half, y - half, x + half, y + half)
    for metal in chain[:-1]:
        cut = "mcon" if metal == "li" else VIAS[metal]
        half_cut = CUTS[cut][0] / 2
        d.rect(cut, x - half_cut, y - half_cut, x + half_cut, y + half_cut)


def vrect(d, layer, x, width, y0, y1):
    d.rect(layer, x - width / 2, y0, x + width / 2, y1)


def to_rail(d, mos, xs, rail_y):
    """Strips carried on met1 to a rail below or above the diff."""
    for x in xs:
        if rail_y < mos.y0:
            d.rect("met1", x - 0.13, rail_y, x + 0.13, mos.y0 + 0.05)
        else:
            d.rect("met1", x - 0.13, mos.y1 - 0.05, x + 0.13, rail_y)


def band(d, mos, xs, x_from, x_to, y0=None, y1=None):
    """A met2 band over a diff, tied to the given strips by via1."""
    y0 = mos.y0 + 0.05 if y0 is None else y0
    y1 = mos.y1 - 0.05 if y1 is None else y1
    for x in xs:
        d.column_cuts("via1", x, y0, y1)
    left = min(x_from, x_to, *[x - 0.185 for x in xs])
    right = max(x_from, x_to, *[x + 0.185 for x in xs])
    d.rect("met2", left, y0, right, y1)
    return y0, y1


def source_straps(d, xs, y0, y1, rail_y, width=0.37):
    """Source strips doubled on met2 over part of the diff and carried to a rail's met2."""
    for x in xs:
        d.column_cuts("via1", x, y0, y1)
        d.rect("met2", x - width / 2, min(y0, rail_y), x + width / 2, max(y1, rail_y))


def joint(d, p, n, x_from=None, x_to=None):
    """Facing gate bars joined on met1 across the gap, optionally widened to host a pad."""
    xs = [p.bar_metal()[0], p.bar_metal()[2], n.bar_metal()[0], n.bar_metal()[2]]
    if x_from is not None:
        xs += [x_from, x_to]
    d.rect("met1", min(xs), JOINT[0], max(xs), JOINT[1])


def column_pad(d, side, centre, p, n, net_y=None, pad_u=None):
    """An input landing on a column's joint through met2 and via1, fed by a met3 drop."""
    u = centre - PAD_OFFSET if pad_u is None else pad_u
    x = side * u
    joint(d, p, n, x - PAD / 2, x + PAD / 2)
    stack(d, x, PAD_Y, "met1", "met2")
    if net_y is not None:
        stack(d, x, PAD_Y, "met2", "met3")
        vrect(d, "met3", x, PAD, min(net_y, PAD_Y) - PAD / 2, max(net_y, PAD_Y) + PAD / 2)
        stack(d, x, net_y, "met3", "met4")
    return x


def track(d, name, x0, x1):
    y = TRACK_Y[name]
    x0, x1 = sorted((x0, x1))
    d.rect("met4", x0 - PAD / 2, y - TRACK / 2, x1 + PAD / 2, y + TRACK / 2)


def pair(d, side, centre, pfet, nfet):
    """A column: pfet below with its bar on top, nfet above with its bar below."""
    wp, lp, nfp = pfet
    wn, ln, nfn = nfet
    p = device(d, side, "pfet_01v8", centre, LOGIC_P_TOP - wp, wp, lp, nfp, "top")
    n = device(d, side, "nfet_01v8", centre, LOGIC_N_BOTTOM, wn, ln, nfn, "bottom")
    return p, n


def sources_to_rails(d, side, p, n):
    to_rail(d, p, [strip(p, side, j) for j in range(0, p.nf + 1, 2)], VDD_LOW[1] - 0.1)
    to_rail(d, n, [strip(n, side, j) for j in range(0, n.nf + 1, 2)], VSS_MID[0] + 0.1)


def output_bands(d, side, p, n, split, x_from=None, x_to=None):
    """Drain bands of a column; split ones keep the gate's side of each diff and give
    the far side to met2 straps that double the sources into their rails."""
    bands = []
    for mos, rail in ((p, VDD_LOW[1] - 0.5), (n, VSS_MID[0] + 0.5)):
        y0, y1 = mos.y0 + 0.05, mos.y1 - 0.05
        sources = [strip(mos, side, j) for j in range(0, mos.nf + 1, 2)]
        if split and mos is p:
            y0 = snap(mos.y1 - mos.w / 2)
            source_straps(d, sources, mos.y0 + 0.05, y0 - 0.3, rail)
        elif split:
            y1 = snap(mos.y0 + mos.w / 2)
            source_straps(d, sources, y1 + 0.3, mos.y1 - 0.05, rail)
        drains = [strip(mos, side, j) for j in range(1, mos.nf + 1, 2)]
        ends = (mos.x0, mos.x1) if x_from is None else (x_from, x_to)
        bands.append(band(d, mos, drains, *ends, y0, y1))
    return bands


def inverter(d, side, centre, pfet, nfet, split=False):
    """An inverter column with its output on a met2 spine just outboard of it."""
    p, n = pair(d, side, centre, pfet, nfet)
    sources_to_rails(d, side, p, n)
    outer = max(abs(p.x0), abs(p.x1), abs(n.x0), abs(n.x1))
    spine = side * (outer + 0.45 + SPINE / 2)
    output_bands(d, side, p, n, split, spine - SPINE / 2, spine + SPINE / 2)
    d.rect("met2", spine - SPINE / 2, p.y0 + 0.05, spine + SPINE / 2, n.y1 - 0.05)
    return p, n, spine


def nand(d, side, centres, pfet, nfet):
    """A nand of nf=1 or nf=2 columns: pfets in parallel, nfets in series from the
    innermost (source on vss) to the outermost (drain on the output)."""
    columns = [pair(d, side, centre, pfet, nfet) for centre in centres]
    nf = nfet[2]
    for p, n in columns:
        to_rail(d, p, [strip(p, side, j) for j in range(0, p.nf + 1, 2)], VDD_LOW[1] - 0.1)
    outer = max(abs(columns[-1][0].x0), abs(columns[-1][0].x1), abs(columns[-1][1].x0), abs(columns[-1][1].x1))
    spine = side * (outer + 0.45 + SPINE / 2)
    first = columns[0][1]
    to_rail(d, first, [strip(first, side, j) for j in range(0, nf + 1, 2)], VSS_MID[0] + 0.1)
    if nf == 1:
        # neighbours' facing strips bridged on met1
        for (_, inner), (_, outer_n) in zip(columns, columns[1:]):
            x0, x1 = strip(inner, side, 1), strip(outer_n, side, 0)
            d.rect("met1", min(x0, x1) - 0.13, inner.y0 + 0.05, max(x0, x1) + 0.13, inner.y1 - 0.05)
        last = columns[-1][1]
        band(d, last, [strip(last, side, 1)], spine - SPINE / 2, spine + SPINE / 2)
        n_top = last.y1 - 0.05
    else:
        # two columns of two fingers: the stack on a lower band, the output on an upper one
        inner, last = columns[0][1], columns[1][1]
        middle = snap(inner.y0 + inner.w / 2)
        band(d, inner, [strip(inner, side, 1)] + [strip(last, side, j) for j in (0, 2)],
             strip(inner, side, 1), strip(last, side, 2), inner.y0 + 0.05, middle - 0.3)
        band(d, last, [strip(last, side, 1)], strip(last, side, 1), spine + side * SPINE / 2,
             middle + 0.3, last.y1 - 0.05)
        n_top = last.y1 - 0.05
    pfets = [p for p, _ in columns]
    xs = [strip(p, side, j) for p in pfets for j in range(1, p.nf + 1, 2)]
    band(d, pfets[0], xs, spine - SPINE / 2, spine + SPINE / 2, pfets[0].y0 + 0.05, pfets[0].y1 - 0.05)
    d.rect("met2", spine - SPINE / 2, pfets[0].y0 + 0.05, spine + SPINE / 2, n_top)
    return columns, spine


def feed(d, spine, pad_x):
    """A spine carried to the next column's pad on met2."""
    d.rect("met2", min(spine, pad_x) - PAD / 2, PAD_Y - PAD / 2, max(spine, pad_x) + PAD / 2, PAD_Y + PAD / 2)


def pulldown(d, side, spec):
    """A res_high_po string: returns the (x, li head) of its first and last free heads."""
    pieces, length, bottom = spec["pieces"], spec["length"], spec["bottom"]
    heads = []
    for i in range(pieces):
        x = side * (spec["u"] + i * PIECE_PITCH)
        heads.append((x, res_high_po(d, x, bottom, length)))
    for i in range(pieces - 1):
        end = 1 if i % 2 == 0 else 0
        box_a, box_b = heads[i][1][end], heads[i + 1][1][end]
        d.rect("li", min(box_a[0], box_b[0]), box_a[1], max(box_a[2], box_b[2]), box_a[3])
    # the free ends: the first piece's bottom, the last piece's far end
    last_free = 1 if pieces % 2 else 0
    return (heads[0][0], heads[0][1][0]), (heads[-1][0], heads[-1][1][last_free])


def head_contact(d, head, upper):
    """mcon down a head's li, met1 over it, and vias up to upper metal."""
    x0, y0, x1, y1 = head
    d.cuts("mcon", x0, y0 + 0.2, x1, y1 - 0.2)
    box = (x0 - 0.06, y0 + 0.1, x1 + 0.06, y1 - 0.1)
    d.rect("met1", *box)
    chain = METALS[METALS.index("met1"):METALS.index(upper) + 1]
    for lower, higher in zip(chain, chain[1:]):
        d.rect(higher, *box)
        d.cuts(VIAS[lower], *box)
    return box


def draw_rails(d):
    w = HALF_WIDTH
    # substrate and well taps
    tap(d, -w + 0.5, VSS_LOW_TAP[0], w - 0.5, VSS_LOW_TAP[1], "p")
    tap(d, -w + 1.5, VDD_LOW_TAP[0], w - 1.5, VDD_LOW_TAP[1], "n")
    nwell(d, -w + 1.5, VDD_LOW_TAP[0], w - 1.5, LOGIC_P_TOP)
    tap(d, -w + 0.5, VSS_MID_TAPS[0][0], w - 0.5, VSS_MID_TAPS[0][1], "p")
    # rails on met1 and met2; vdd's met2 stops short of the vss strap
    for rail, met2_end in ((VSS_LOW, w), (VDD_LOW, VDD_MET2_END), (VSS_MID, w)):
        d.rect("met1", -w, rail[0], w, rail[1])
        d.rect("met2", -met2_end, rail[0], met2_end, rail[1])
        d.cuts("via1", -met2_end, rail[0], met2_end, rail[1], rows=6)

    # the top rail's met2 stays clear of the gate exits, against gate to vdd capacitance
    d.rect("met1", -w, VDD_TOP[0], w, VDD_TOP[1])
    inner, outer = GATE_EXIT[0] - 0.4, GATE_EXIT[1] + 0.4
    d.rect("met2", -inner, VDD_TOP[0], inner, VDD_TOP[1])
    d.cuts("via1", -inner, VDD_TOP[0], inner, VDD_TOP[1], rows=6)
    for side in (-1, 1):
        d.side_rect(side, "met2", outer, VDD_TOP[0], VDD_MET2_END, VDD_TOP[1])
        d.side_cuts(side, "via1", outer, VDD_TOP[0], VDD_MET2_END, VDD_TOP[1], rows=6)
    for side in (-1, 1):
        d.side_rect(side, "met2", VSS_STRAP[0], VSS_LOW[0], VSS_STRAP[1], VSS_MID[1])
        d.side_rect(side, "met3", VDD_STRAP[0], VDD_LOW[0], VDD_STRAP[1], VDD_TOP[1])
        for rail in (VDD_LOW, VDD_TOP):
            d.side_cuts(side, "via2", VDD_STRAP[0], rail[0], VDD_STRAP[1], rail[1])

        # the mid rail carries both last-stage returns out to the edge, so it is tripled there
        outer_rail = (RISERS[1][1] + 0.5, VSS_MID[0], VDD_STRAP[0] - 0.5, VSS_MID[1])
        d.side_rect(side, "met3", *outer_rail)
        d.side_cuts(side, "via2", *outer_rail)


def draw_decode(d):
    """Mode decode on the axis: normal on the left, trim on the right, tmode's inverter left."""
    small = (0.84, 0.15, 1)
    pads = {}
    for side, name, middle in ((-1, "normal", "tmode_bar"), (1, "trim", "tmode")):
        centres = [DECODE["drive_on"], DECODE["b"], DECODE["en"]]
        columns, spine = nand(d, side, centres, small, small)
        pads[(side, "drive_on")] = column_pad(d, side, DECODE["drive_on"], *columns[0])
        pads[(side, middle)] = column_pad(d, side, DECODE["b"], *columns[1], TRACK_Y[middle])
        pads[(side, "en")] = column_pad(d, side, DECODE["en"], *columns[2], TRACK_Y["en"])
        p, n, out = inverter(d, side, DECODE["inv"], (4.0, 0.18, 1), (2.0, 0.15, 1))
        feed(d, spine, column_pad(d, side, DECODE["inv"], p, n))
        d.rect("met2", out - SPINE / 2, TRACK_Y[name] - PAD / 2, out + SPINE / 2, p.y0 + 0.1)
        stack(d, out, TRACK_Y[name], "met2", "met4")

    # tmode inverter, left only
    p, n, out = inverter(d, -1, DECODE["tmode_inv"], (1.0, 0.15, 1), (0.42, 0.15, 1))
    pads["tmode_inv"] = column_pad(d, -1, DECODE["tmode_inv"], p, n, TRACK_Y["tmode"])
    stack(d, out, TRACK_Y["tmode_bar"], "met2", "met4")
    track(d, "tmode_bar", out, pads[(-1, "tmode_bar")])

    # drive_on in from the bottom edge to both nand stacks
    vrect(d, "met3", 0.0, PAD, VSS_LOW[0], DRIVE_ON_Y + PAD / 2)
    stack(d, 0.0, DRIVE_ON_Y, "met2", "met3")
    left, right = pads[(-1, "drive_on")], pads[(1, "drive_on")]
    d.rect("met2", left - PAD / 2, DRIVE_ON_Y - PAD / 2, right + PAD / 2, DRIVE_ON_Y + PAD / 2)
    for x in (left, right):
        vrect(d, "met2", x, PAD, DRIVE_ON_Y - PAD / 2, PAD_Y)
    d.label("met3", "drive_on", 0.0, 0.3)

    # en and tmode from the bottom edge up to their pull-downs, tapped on the way
    for side, name in ((-1, "en"), (1, "tmode")):
        first, last = pulldown(d, side, EN_PULLDOWN)
        x, head = first
        box = head_contact(d, head, "met3")
        d.rect("met3", x - PAD / 2, VSS_LOW[0], x + PAD / 2, box[3])
        stack(d, x, TRACK_Y[name], "met3", "met4")
        d.label("met3", name, x, 0.3)
        x, head = last
        d.cuts("mcon", head[0], head[1] + 0.2, head[2], head[3] - 0.2)
        d.rect("met1", head[0] - 0.06, VSS_MID[1] - 0.2, head[2] + 0.06, head[3] - 0.1)
    track(d, "en", pads[(-1, "en")], pads[(1, "en")])
    track(d, "tmode", pads["tmode_inv"], pads[(1, "tmode")])


def draw_chain(d, side):
    """One chain from its gate nand to the last stage, with its tap and pull-down."""
    # gate nand, normal on the inner column, rfin on the outer
    columns, spine = nand(d, side, [GATE["b"], GATE["a"]], (6.0, 0.15, 2), (6.0, 0.15, 2))
    normal = column_pad(d, side, GATE["b"], *columns[0], TRACK_Y["normal"])
    rfin = column_pad(d, side, GATE["a"], *columns[1])
    vrect(d, "met3", rfin, PAD, VSS_LOW[0], PAD_Y + PAD / 2)
    stack(d, rfin, PAD_Y, "met2", "met3")
    stack(d, rfin, TRACK_Y["rfin"], "met3", "met4")
    d.label("met3", "rfin_p" if side < 0 else "rfin_n", rfin, 0.3)

    # stage 1
    p, n, out = inverter(d, side, STAGE1, (5.5, 0.18, 8), (3.5, 0.15, 4), split=True)
    feed(d, spine, column_pad(d, side, STAGE1, p, n, pad_u=STAGE1 - 1.7))

    # stage 2, its output on a met3 plate with two risers to the last stage's gates
    p, n = pair(d, side, STAGE2, (5.0, 0.15, 28), (6.0, 0.15, 10))
    sources_to_rails(d, side, p, n)
    feed(d, out, column_pad(d, side, STAGE2, p, n, pad_u=STAGE2 - 5.8))
    for mos, (y0, y1) in zip((p, n), output_bands(d, side, p, n, split=True)):
        d.cuts("via2", mos.x0, y0, mos.x1, y1)
    d.rect("met3", p.x0, snap(p.y1 - p.w / 2), p.x1, p.y1 - 0.05)
    d.rect("met3", n.x0, p.y1 - 0.05, n.x1, VSS_MID[1] - 0.2)
    d.side_rect(side, "met3", RISERS[0][0], VSS_MID[1] - 2.2, RISERS[1][1], VSS_MID[1] - 0.2)
    for u0, u1 in RISERS:
        d.side_rect(side, "met3", u0, VSS_MID[1] - 2.2, u1, LAST_P_BOTTOM - 0.5)

    # last stage: nfet on the mid rail, pfet under the top rail, gates joined between
    n = device(d, side, "nfet_01v8", LAST, LAST_N_BOTTOM, 5.0, 0.15, 30, "top")
    p = device(d, side, "pfet_01v8", LAST, LAST_P_BOTTOM, 5.0, 0.18, 112, "bottom")
    to_rail(d, n, [strip(n, side, j) for j in range(0, n.nf + 1, 2)], VSS_MID[1] - 0.1)
    to_rail(d, p, [strip(p, side, j) for j in range(0, p.nf + 1, 2)], VDD_TOP[0] + 0.1)
    bus = (p.x0, n.y1 + 0.39, p.x1, p.y0 - 0.39)
    d.rect("met1", *bus)
    d.rect("met2", *bus)
    d.cuts("via1", *bus)
    for u0, u1 in RISERS:
        d.side_cuts(side, "via2", u0, bus[1] + 0.1, u1, LAST_P_BOTTOM - 0.6)
    tap(d, n.x0 - 0.5, VSS_MID_TAPS[1][0], n.x1 + 0.5, VSS_MID_TAPS[1][1], "p")
    tap(d, p.x0, VDD_TOP_TAP[0], p.x1, VDD_TOP_TAP[1], "n")
    nwell(d, p.x0, p.y0, p.x1, VDD_TOP_TAP[1])

    # gate: drains on met2 bands under one met3 sheet that leaves the top edge.
    # Each band covers only the top of its fingers, which keeps gp off the source strips
    # and leaves the nfet room to double its sources on met2 down to the mid rail.
    for mos in (n, p):
        y0, y1 = band(d, mos, [strip(mos, side, j) for j in range(1, mos.nf + 1, 2)], mos.x0, mos.x1,
                      mos.y1 - GATE_BAND, mos.y1 - 0.2)
        d.cuts("via2", mos.x0, y0, mos.x1, y1)
        d.rect("met3", mos.x0, y0, mos.x1, y1)
    d.rect("met3", n.x0, n.y1 - GATE_BAND, n.x1, p.y1 - GATE_BAND + 0.3)
    source_straps(d, [strip(n, side, j) for j in range(0, n.nf + 1, 2)], n.y0 + 0.05,
                  n.y1 - GATE_BAND - 0.3, VSS_MID[1] - 0.5)
    d.side_rect(side, "met3", GATE_EXIT[0], p.y1 - 1.0, GATE_EXIT[1], TOP)
    name = "gp" if side < 0 else "gn"
    d.label("met3", name, side * sum(GATE_EXIT) / 2, TOP - 0.5)

    # gate pull-down inboard of the last stage, its far end under the mid rail
    first, last = pulldown(d, side, GATE_PULLDOWN)
    x, head = first
    d.cuts("mcon", head[0], head[1] + 0.2, head[2], head[3] - 0.2)
    d.rect("met1", head[0] - 0.06, VSS_MID[1] - 0.2, head[2] + 0.06, head[3] - 0.1)
    x, head = last
    box = head_contact(d, head, "met3")
    inner = min(abs(p.x0), abs(p.x1))
    d.side_rect(side, "met3", abs(x) - 0.3, box[1] - 0.2, inner + 0.1, box[3] + 0.2)

    # tap: nand of rfin and trim, then its inverter out to the edge
    columns, spine = nand(d, side, [TAP_GATE["b"], TAP_GATE["a"]], (4.0, 0.15, 2), (4.0, 0.15, 2))
    column_pad(d, side, TAP_GATE["b"], *columns[0], TRACK_Y["trim"])
    column_pad(d, side, TAP_GATE["a"], *columns[1], TRACK_Y["rfin"])
    p, n, out = inverter(d, side, TAP_INV, (5.0, 0.18, 6), (5.0, 0.15, 2))
    feed(d, spine, column_pad(d, side, TAP_INV, p, n, pad_u=TAP_INV - 1.9))
    stack(d, out, TRACK_Y["ip"], "met2", "met4")
    ip_x = side * (IP_LINE[0] + IP_LINE[1]) / 2
    track(d, "ip", out, ip_x)
    d.side_rect(side, "met4", IP_LINE[0], TRACK_Y["ip"] - TRACK / 2, IP_LINE[1], TOP)
    d.label("met4", "ip" if side < 0 else "in", ip_x, TOP - 0.3)

    # rfin along to the tap
    track(d, "rfin", rfin, side * (TAP_GATE["a"] - PAD_OFFSET))
    return normal


def draw_predrv():
    """skitra_predrv: the gp chain on the left, gn mirrored on the right, mode decode on the axis."""
    d = Drawing("skitra_predrv")
    draw_rails(d)
    draw_decode(d)
    normal = [draw_chain(d, side) for side in (-1, 1)]

    # normal and trim across the axis
    track(d, "normal", *normal)
    trim_x = (TRIM_LINE[0] + TRIM_LINE[1]) / 2
    track(d, "trim", -trim_x, trim_x)
    for side in (-1, 1):
        d.side_rect(side, "met4", TRIM_LINE[0], TRACK_Y["trim"] - TRACK / 2, TRIM_LINE[1], TOP)
    d.label("met4", "trim", -trim_x, TOP - 0.3)

    d.label("met1", "vdd", -HALF_WIDTH + 0.5, (VDD_TOP[0] + VDD_TOP[1]) / 2)
    d.label("met1", "vss", -HALF_WIDTH + 0.5, (VSS_MID[0] + VSS_MID[1]) / 2)
    return d.cell


if __name__ == "__main__":
    write([draw_predrv()], pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
