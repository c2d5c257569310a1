#!/usr/bin/env python3
"""Draws the cells of skitra_core into build/gds/{cell}.gds: the pair and the bank here, the other blocks from their own scripts."""

import pathlib
import sys

import bank_bias
import decap
import det
import inj
import predrv
import tank
from draw import CUTS, LAYERS, Drawing, snap, write  # noqa: F401

# thick-oxide switch fingers
GATE_LENGTH = 0.5
STRIP = 0.4                         # narrow source and drain strips, for less junction capacitance
PITCH = GATE_LENGTH + STRIP
ENDCAP = 0.15                       # poly beyond diff, 0.13 least
CONTACT_INSET = 0.12                # first licon and mcon inside a strip's ends
STRIP_LI = 0.29
STRIP_MET1 = 0.36                   # 0.7 mA/um average with 0.25 mA a strip

# gate contact bar below the fingers, relative to the diff's lower edge
BAR_TOP = -0.30
BAR_BOTTOM = -0.85
BAR_CONTACT = (-0.64, -0.47)        # 0.47 from diff, 0.19 least
BAR_LI = (-0.72, -0.39)
BAR_MIDDLE = (BAR_CONTACT[0] + BAR_CONTACT[1]) / 2
GATE_PAD = (-1.0, -0.25)            # met1 pad under a drain strip, between the source strips

# substrate ring and rails
TAP = 0.5
TAP_GAP = 0.6                       # n+ diff to p+ tap, 0.37 least with hvntm between
IMPLANT_OVERLAP = 0.125
HVNTM_OVERLAP = 0.185
HVI_OVERLAP = 0.185
VSS_RAIL = (-5.4, -1.4)             # 4 um of met1, doubled on met2 in the pair
BOTTOM_TAP = (-2.15, -1.65)
TOP_TAP_GAP = 0.6
BUS_GAP = 0.3                       # drain bus above the top tap, not over it

# mim units
UNIT = 6.3                          # as in spice/skitra_bank.spice
UNITS = (1, 2, 4, 8)                # units a half for bits 0 to 3
UNIT_GAP = 1.0                      # capm to capm on one plate, 0.84 least
PLATE_OVERLAP = 0.2                 # met3 around capm, 0.14 least
TOP_PLATE_INSET = 0.2               # met4 inside capm
TOP_CONTACT_INSET = 0.3             # via3 inside capm, 0.14 least
CAPM_ABOVE_BUS = 0.3                # capm above the via2 rows, 0.1 least

# finger widths, as in the schematics
PAIR_FINGER = 10.0
BANK_FINGER = 11.0

# buses
PAIR_BUS = 4.0                      # met1 to met4, at most 0.6 mA/um average on any of them
BANK_BUS = 3.0
GATE_STRAP = 2.0                    # few narrow straps across the vss rail, against gate to vss capacitance
GATE_STRAPS = 6
TRIM_LINE = 0.6


class SwitchRow:
    """A row of thick-oxide nfet fingers, mirrored about the axis.

    Segments run from the axis outwards. Each has an even number of fingers,
    so it begins and ends on a source strip, which it shares with its
    neighbour. A dummy finger on vss closes each end.
    """

    def __init__(self, drawing, y0, width, segments):
        self.d = drawing
        self.y0 = y0
        self.width = width
        self.segments = []
        strip = 0
        for fingers, drains, gate in segments:
            if fingers < 2 or fingers % 2:
                raise ValueError(f"{gate}: a segment needs an even finger count, not {fingers}")
            self.segments.append({"first": strip, "last": strip + fingers, "drains": drains, "gate": gate})
            strip += fingers
        self.outer_strip = strip + 1
        self.half_length = self.outer_strip * PITCH + STRIP / 2
        self.tap_inner = self.half_length + TAP_GAP
        self.tap_outer = self.tap_inner + TAP
        self.bottom_tap = (y0 + BOTTOM_TAP[0], y0 + BOTTOM_TAP[1])
        self.top_tap = (y0 + width + TOP_TAP_GAP, y0 + width + TOP_TAP_GAP + TAP)
        self.rail = (y0 + VSS_RAIL[0], y0 + VSS_RAIL[1])
        self.bus_bottom = self.top_tap[1] + BUS_GAP

    @staticmethod
    def centre(strip):
        return strip * PITCH

    @staticmethod
    def gate_centre(gate):
        return gate * PITCH - PITCH / 2

    @staticmethod
    def drain_strips(segment):
        return range(segment["first"] + 1, segment["last"], 2)

    def drain_span(self, segment, margin=STRIP_MET1 / 2):
        strips = self.drain_strips(segment)
        return self.centre(strips[0]) - margin, self.centre(strips[-1]) + margin

    def draw(self):
        d, y0, width = self.d, self.y0, self.width
        half = self.half_length

        # diffusion and implants
        d.rect("diff", -half, y0, half, y0 + width)
        d.rect("nsdm", -half - IMPLANT_OVERLAP, y0 - IMPLANT_OVERLAP, half + IMPLANT_OVERLAP, y0 + width + IMPLANT_OVERLAP)
        d.rect("hvntm", -half - HVNTM_OVERLAP, y0 - HVNTM_OVERLAP, half + HVNTM_OVERLAP, y0 + width + HVNTM_OVERLAP)

        # gates, a contact bar for each segment, a dummy on vss at each end
        contact = (y0 + BAR_CONTACT[0], y0 + BAR_CONTACT[1])
        for side in (-1, 1):
            for gate in range(1, self.outer_strip + 1):
                u = self.gate_centre(gate)
                d.side_rect(side, "poly", u - GATE_LENGTH / 2, y0 + BAR_BOTTOM, u + GATE_LENGTH / 2, y0 + width + ENDCAP)
            for segment in self.segments:
                inner = self.centre(segment["first"]) + STRIP / 2
                outer = self.centre(segment["last"]) - STRIP / 2
                d.side_rect(side, "poly", inner, y0 + BAR_BOTTOM, outer, y0 + BAR_TOP)
                for gate in range(segment["first"] + 1, segment["last"] + 1):
                    u = self.gate_centre(gate)
                    d.side_rect(side, "licon", u - 0.085, contact[0], u + 0.085, contact[1])
                d.side_rect(side, "li", self.gate_centre(segment["first"] + 1) - 0.25, y0 + BAR_LI[0],
                            self.gate_centre(segment["last"]) + 0.25, y0 + BAR_LI[1])
            dummy = self.centre(self.outer_strip)
            d.side_rect(side, "poly", dummy - PITCH + STRIP / 2, y0 + BAR_BOTTOM, dummy + STRIP / 2, y0 + BAR_TOP)
            d.side_rect(side, "licon", dummy - 0.085, contact[0], dummy + 0.085, contact[1])
            d.side_rect(side, "li", dummy - 0.25, y0 + BAR_LI[0], dummy + 0.25, y0 + BAR_LI[1])
            d.side_rect(side, "mcon", dummy - 0.085, contact[0], dummy + 0.085, contact[1])
        d.rect("npc", -half, contact[0] - 0.1, half, contact[1] + 0.1)

        # source and drain strips: sources fall to the vss rail, drains rise to their bus
        drains = {strip for segment in self.segments for strip in self.drain_strips(segment)}
        for side in (-1, 1):
            for strip in range(0 if side > 0 else 1, self.outer_strip + 1):
                u = side * self.centre(strip)
                d.rect("li", u - STRIP_LI / 2, y0 + 0.04, u + STRIP_LI / 2, y0 + width - 0.04)
                d.column_cuts("licon", u, y0, y0 + width)
                d.column_cuts("mcon", u, y0 + CONTACT_INSET - 0.06, y0 + width - CONTACT_INSET + 0.06)
                if strip in drains:
                    d.rect("met1", u - STRIP_MET1 / 2, y0 + 0.05, u + STRIP_MET1 / 2, self.bus_bottom + 0.5)
                else:
                    d.rect("met1", u - STRIP_MET1 / 2, self.rail[1] - 0.5, u + STRIP_MET1 / 2, y0 + width - 0.05)

        # gate pads under the drain strips, up to met2
        middle = y0 + BAR_MIDDLE
        for side in (-1, 1):
            for strip in drains:
                u = self.centre(strip)
                d.side_rect(side, "mcon", u - 0.085, contact[0], u + 0.085, contact[1])
                d.side_rect(side, "met1", u - 0.5, y0 + GATE_PAD[0], u + 0.5, y0 + GATE_PAD[1])
                d.side_rect(side, "via1", u - 0.075, middle - 0.075, u + 0.075, middle + 0.075)

        # substrate ring: li all round, met1 on the rail and the sides only, so that
        # the drain strips cross the top edge with nothing to step around
        outer, inner = self.tap_outer, self.tap_inner
        bottom, top = self.bottom_tap, self.top_tap
        for layer in ("tap", "li"):
            d.rect(layer, -outer, bottom[0], outer, bottom[1])
            d.rect(layer, -outer, top[0], outer, top[1])
            d.both_sides(layer, inner, bottom[0], outer, top[1])
        grow = IMPLANT_OVERLAP
        d.rect("psdm", -outer - grow, bottom[0] - grow, outer + grow, bottom[1] + grow)
        d.rect("psdm", -outer - grow, top[0] - grow, outer + grow, top[1] + grow)
        d.both_sides("psdm", inner - grow, bottom[0] - grow, outer + grow, top[1] + grow)
        d.cuts("licon", -inner + 0.1, bottom[0], inner - 0.1, bottom[1])
        d.cuts("licon", -inner + 0.1, top[0], inner - 0.1, top[1])
        d.cuts("mcon", -inner + 0.1, bottom[0], inner - 0.1, bottom[1])
        for side in (-1, 1):
            d.side_cuts(side, "licon", inner, bottom[1] + 0.1, outer, top[0] - 0.1)
            d.side_cuts(side, "mcon", inner, bottom[1] + 0.1, outer, top[0] - 0.1)
        d.rect("met1", -outer, self.rail[0], outer, self.rail[1])
        d.both_sides("met1", inner, self.rail[0], outer, top[1])
        return self


def drain_bus(d, row, segment, side, height, metals, rows=3):
    """Stacked drain bus over one segment's drain strips, above the top tap."""
    u0, u1 = row.drain_span(segment)
    top = row.bus_bottom + height
    for metal in metals:
        d.side_rect(side, metal, u0, row.bus_bottom, u1, top)
    vias = {"met1": "via1", "met2": "via2", "met3": "via3"}
    for lower in metals[:-1]:
        d.side_cuts(side, vias[lower], u0, row.bus_bottom, u1, top, rows)
    return u0, u1


def draw_pair():
    """skitra_pair: two 100-finger switches, dp on the left, dn mirrored on the right."""
    d = Drawing("skitra_pair")
    row = SwitchRow(d, 0.0, PAIR_FINGER, [(100, ("dp", "dn"), ("gp", "gn"))]).draw()
    segment = row.segments[0]

    # drain buses on met1 to met4
    for side, name in ((-1, "dp"), (1, "dn")):
        u0, u1 = drain_bus(d, row, segment, side, PAIR_BUS, ["met1", "met2", "met3", "met4"])
        d.label("met4", name, side * (u0 + u1) / 2, row.bus_bottom + PAIR_BUS / 2)

    # vss rail doubled on met2
    d.rect("met2", -row.tap_outer, row.rail[0], row.tap_outer, row.rail[1])
    d.cuts("via1", -row.tap_outer, row.rail[0], row.tap_outer, row.rail[1], rows=4)
    d.label("met1", "vss", 0.0, (row.rail[0] + row.rail[1]) / 2)

    # gate buses on met3: one over the pads, straps across the vss rail to one below it
    inner_bus = (GATE_PAD[0] - 0.05, GATE_PAD[1] + 0.05)
    outer_bus = (row.rail[0] - 2.6, row.rail[0] - 0.6)
    for side, name in ((-1, "gp"), (1, "gn")):
        for strip in row.drain_strips(segment):
            u = row.centre(strip)
            d.side_rect(side, "met2", u - 0.3, GATE_PAD[0] + 0.1, u + 0.3, GATE_PAD[1] - 0.1)
            d.side_rect(side, "via2", u - 0.1, BAR_MIDDLE - 0.1, u + 0.1, BAR_MIDDLE + 0.1)
        u0, u1 = row.drain_span(segment, margin=0.5)
        d.side_rect(side, "met3", u0, inner_bus[0], u1, inner_bus[1])
        d.side_rect(side, "met3", u0, outer_bus[0], u1, outer_bus[1])
        pitch = (u1 - u0 - GATE_STRAP) / (GATE_STRAPS - 1)
        for strap in range(GATE_STRAPS):
            left = u0 + strap * pitch
            d.side_rect(side, "met3", left, outer_bus[0], left + GATE_STRAP, inner_bus[1])
        d.label("met3", name, side * (u0 + u1) / 2, (outer_bus[0] + outer_bus[1]) / 2)

    ring = row.tap_outer + HVI_OVERLAP
    d.rect("hvi", -ring, row.bottom_tap[0] - HVI_OVERLAP, ring, row.top_tap[1] + HVI_OVERLAP)
    return d.cell


def mim_top(row):
    return row.bus_bottom + BANK_BUS + CAPM_ABOVE_BUS + UNIT + PLATE_OVERLAP


def draw_mims(d, row, segment, side, count):
    """One bit's units in a line over its segment, on one met3 plate fed from the drain bus."""
    bus_u0, bus_u1 = row.drain_span(segment)
    bus_top = row.bus_bottom + BANK_BUS
    middle = (row.centre(segment["first"]) + row.centre(segment["last"])) / 2
    span = count * UNIT + (count - 1) * UNIT_GAP
    first = snap(middle - span / 2)
    capm_bottom = bus_top + CAPM_ABOVE_BUS
    capm_top = capm_bottom + UNIT
    plate = (first - PLATE_OVERLAP, row.bus_bottom, first + span + PLATE_OVERLAP, capm_top + PLATE_OVERLAP)
    if plate[0] < bus_u0 or plate[2] > bus_u1:
        raise ValueError(f"{count} units do not fit over the drain bus of {segment['gate']}")
    d.side_rect(side, "met3", *plate)
    d.side_cuts(side, "via2", plate[0], row.bus_bottom, plate[2], bus_top, rows=3)
    for unit in range(count):
        u = first + unit * (UNIT + UNIT_GAP)
        d.side_rect(side, "capm", u, capm_bottom, u + UNIT, capm_top)
        inset = TOP_CONTACT_INSET - CUTS["via3"][2]
        d.side_cuts(side, "via3", u + inset, capm_bottom + inset, u + UNIT - inset, capm_top - inset)
    top_plate = (first + TOP_PLATE_INSET, capm_bottom + TOP_PLATE_INSET,
                 first + span - TOP_PLATE_INSET, capm_top - TOP_PLATE_INSET)
    d.side_rect(side, "met4", *top_plate)
    return plate, top_plate


def draw_bank():
    """skitra_bank: 4 binary bits of unit mims and switches, dp on the left, dn mirrored."""
    d = Drawing("skitra_bank")
    lower = SwitchRow(d, 0.0, BANK_FINGER, [
        (10, ("swp0", "swn0"), "trim0"),
        (20, ("swp1", "swn1"), "trim1"),
        (40, ("swp2", "swn2"), "trim2"),
    ]).draw()
    upper_origin = snap(mim_top(lower) + 0.6 - VSS_RAIL[0])
    upper = SwitchRow(d, upper_origin, BANK_FINGER, [(80, ("swp3", "swn3"), "trim3")]).draw()

    # switch drains, plates and top plates
    top_plates = []
    for row, bits in ((lower, (0, 1, 2)), (upper, (3,))):
        for segment, bit in zip(row.segments, bits):
            for side, name in zip((-1, 1), segment["drains"]):
                drain_bus(d, row, segment, side, BANK_BUS, ["met1", "met2"])
                plate, top_plate = draw_mims(d, row, segment, side, UNITS[bit])
                d.label("met3", name, side * (plate[0] + plate[2]) / 2, row.bus_bottom + BANK_BUS / 2)
            top_plates.append(top_plate)

    # dp and dn: a met4 bus along the top, straps down to the lower plates
    bus_bottom = top_plates[-1][3] - 1.0
    bus_top = bus_bottom + 4.0
    u_inner = min(plate[0] for plate in top_plates)
    u_outer = max(plate[2] for plate in top_plates)
    for side, name in ((-1, "dp"), (1, "dn")):
        d.side_rect(side, "met4", u_inner, bus_bottom, u_outer, bus_top)
        for plate in top_plates[:-1]:
            middle = (plate[0] + plate[2]) / 2
            strap = min(3.0, plate[2] - plate[0])
            d.side_rect(side, "met4", middle - strap / 2, plate[1], middle + strap / 2, bus_top)
        d.label("met4", name, side * (u_inner + u_outer) / 2, (bus_bottom + bus_top) / 2)

    # gate buses on met2: the lower row's drop to nested trim lines below its rail,
    # the upper row's run out to straps down the sides
    strap_inner = upper.tap_outer + 0.6
    strap_outer = strap_inner + 1.0
    lines = {bit: lower.rail[0] - 0.8 - bit * (TRIM_LINE + 0.4) for bit in range(4)}
    for row in (lower, upper):
        bus = (row.y0 + GATE_PAD[0] + 0.1, row.y0 + GATE_PAD[1] - 0.1)
        for segment in row.segments:
            u0, u1 = row.drain_span(segment, margin=0.3)
            if segment["first"] == 0:
                u0 = 0.0
            if row is upper:
                u1 = strap_outer
            d.both_sides("met2", u0, bus[0], u1, bus[1])
    for bit, segment in enumerate(lower.segments):
        strips = lower.drain_strips(segment)
        drop = lower.centre(strips[len(strips) // 2])
        d.both_sides("met2", drop - 0.3, lines[bit], drop + 0.3, lower.y0 + GATE_PAD[1] - 0.1)
        d.rect("met2", -drop - 0.3, lines[bit], drop + 0.3, lines[bit] + TRIM_LINE)
    d.both_sides("met2", strap_inner, lines[3], strap_outer, upper.y0 + GATE_PAD[1] - 0.1)
    d.rect("met2", -strap_outer, lines[3], strap_outer, lines[3] + TRIM_LINE)
    for bit, line in lines.items():
        d.label("met2", f"trim{bit}", -12.0 * bit, line + TRIM_LINE / 2)

    # vss: the lower rail carried out to straps up the sides into the upper ring
    d.rect("met1", -upper.tap_outer, lower.rail[0], upper.tap_outer, lower.rail[1])
    d.both_sides("met1", upper.tap_inner, lower.rail[0], upper.tap_outer, upper.rail[1])
    d.label("met1", "vss", 0.0, (lower.rail[0] + lower.rail[1]) / 2)

    ring = upper.tap_outer + HVI_OVERLAP
    d.rect("hvi", -ring, lower.bottom_tap[0] - HVI_OVERLAP, ring, upper.top_tap[1] + HVI_OVERLAP)
    return d.cell


def draw_all():
    """Every drawn cell of skitra_core, each a block of its own."""
    return [draw_pair(), draw_bank(), predrv.draw_predrv(), inj.draw_inj(), det.draw_det(),
            bank_bias.draw_bank_bias(), decap.draw_decap(), tank.draw_tank()]


if __name__ == "__main__":
    write(draw_all(), pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
