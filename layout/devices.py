"""Device drawings shared by the blocks: finger rows, taps, wells, poly resistors and mims."""

from draw import CUTS, Drawing, snap  # noqa: F401

# finger rows: source and drain strip, poly end cap, implant around diff
KINDS = {
    "nfet_01v8": {"implant": "nsdm", "strip": 0.29, "li": 0.17, "met1": 0.26},
    "pfet_01v8": {"implant": "psdm", "strip": 0.29, "li": 0.17, "met1": 0.26},
    "nfet_g5v0d10v5": {"implant": "nsdm", "strip": 0.4, "li": 0.29, "met1": 0.36},
}
ENDCAP = 0.15                       # poly beyond diff, 0.13 least
IMPLANT = 0.125                     # sdm around diff and tap
HVNTM = 0.185                       # tip implant around 5 v n+ diff
WELL = 0.18                         # nwell around p+ diff and n tap

# gate bar, as offsets away from the diff's edge on the bar's side
BAR_NEAR = 0.30                     # poly bar, 0.075 least to diff
BAR_FAR = 0.85
BAR_CONTACT = (0.47, 0.64)          # licon and mcon, 0.19 least to diff (0.235 for p+)
BAR_METAL = (0.39, 0.72)            # li and met1 over the contacts
BAR_PAD = 0.33                      # least poly bar width for a contact

# poly resistors
HEAD = 2.08                         # res_high_po head beyond the marker
HEAD_CONTACT = 2.0                  # licon 0.19 x 2.0 from the marker edge
RPM_WIDTH = 1.27                    # least rpm width
RPM_OVERLAP = 0.2                   # rpm around resistor poly

# mims
PLATE_OVERLAP = 0.2                 # met3 around capm, 0.14 least
TOP_PLATE_INSET = 0.2               # met4 inside capm
TOP_CONTACT_INSET = 0.3             # via3 inside capm, 0.14 least


class Mos:
    """One device as a row of fingers along x, its gates joined by a bar below or above.

    Strip k (0 to nf) is a source when k is even and a drain when odd. Each strip
    carries li and a met1 strip over the diff's height; the gate bar carries
    li and met1. Wells, taps and the thick-oxide marker belong to the block.
    """

    def __init__(self, d, kind, x0, y0, w, l, nf, bar="bottom", strip=None):
        if kind not in KINDS:
            raise ValueError(f"unknown device kind {kind}")
        if nf < 1 or w <= 0 or l <= 0:
            raise ValueError(f"{kind}: no fingers in w={w} l={l} nf={nf}")
        if bar not in ("bottom", "top"):
            raise ValueError(f"gate bar {bar}")
        self.d, self.kind = d, kind
        spec = KINDS[kind]
        self.strip = strip or spec["strip"]
        self.li, self.met1 = spec["li"], spec["met1"]
        self.x0, self.y0, self.w, self.l, self.nf, self.bar = snap(x0), snap(y0), snap(w), l, nf, bar
        self.pitch = snap(l + self.strip)
        self.x1 = snap(self.x0 + nf * l + (nf + 1) * self.strip)
        self.y1 = snap(self.y0 + self.w)

    def strip_x(self, k):
        return snap(self.x0 + self.strip / 2 + k * self.pitch)

    def gate_x(self, i):
        return snap(self.x0 + self.strip + i * self.pitch + self.l / 2)

    @property
    def sources(self):
        return [self.strip_x(k) for k in range(0, self.nf + 1, 2)]

    @property
    def drains(self):
        return [self.strip_x(k) for k in range(1, self.nf + 1, 2)]

    def away(self, offset):
        """y at an offset from the diff's edge on the bar's side, away from the diff."""
        return self.y0 - offset if self.bar == "bottom" else self.y1 + offset

    def bar_metal(self):
        """The gate bar's met1 rectangle."""
        x0 = min(self.gate_x(0) - 0.25, self.gate_x(0) - BAR_PAD / 2)
        x1 = max(self.gate_x(self.nf - 1) + 0.25, self.gate_x(self.nf - 1) + BAR_PAD / 2)
        y0, y1 = sorted((self.away(BAR_METAL[0]), self.away(BAR_METAL[1])))
        return x0, y0, x1, y1

    def strip_metal(self, k):
        x = self.strip_x(k)
        return x - self.met1 / 2, self.y0 + 0.05, x + self.met1 / 2, self.y1 - 0.05

    def draw(self):
        d, spec = self.d, KINDS[self.kind]
        d.rect("diff", self.x0, self.y0, self.x1, self.y1)
        d.rect(spec["implant"], self.x0 - IMPLANT, self.y0 - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)
        if self.kind == "nfet_g5v0d10v5":
            d.rect("hvntm", self.x0 - HVNTM, self.y0 - HVNTM, self.x1 + HVNTM, self.y1 + HVNTM)

        # gates and their bar
        far_cap = self.y1 + ENDCAP if self.bar == "bottom" else self.y0 - ENDCAP
        for i in range(self.nf):
            x = self.gate_x(i)
            d.rect("poly", x - self.l / 2, self.away(BAR_NEAR), x + self.l / 2, far_cap)
        bx0, by0, bx1, by1 = self.bar_metal()
        pad0 = min(self.gate_x(0) - self.l / 2, self.gate_x(0) - BAR_PAD / 2)
        pad1 = max(self.gate_x(self.nf - 1) + self.l / 2, self.gate_x(self.nf - 1) + BAR_PAD / 2)
        d.rect("poly", pad0, self.away(BAR_NEAR), pad1, self.away(BAR_FAR))
        c0, c1 = sorted((self.away(BAR_CONTACT[0]), self.away(BAR_CONTACT[1])))
        for i in range(self.nf):
            x = self.gate_x(i)
            d.rect("licon", x - 0.085, c0, x + 0.085, c1)
            d.rect("mcon", x - 0.085, c0, x + 0.085, c1)
        d.rect("li", bx0, by0, bx1, by1)
        d.rect("met1", bx0, by0, bx1, by1)
        d.rect("npc", pad0 - 0.1, c0 - 0.1, pad1 + 0.1, c1 + 0.1)

        # source and drain strips
        for k in range(self.nf + 1):
            x = self.strip_x(k)
            d.rect("li", x - self.li / 2, self.y0 + 0.04, x + self.li / 2, self.y1 - 0.04)
            d.column_cuts("licon", x, self.y0, self.y1)
            d.column_cuts("mcon", x, self.y0 + 0.06, self.y1 - 0.06)
            d.rect("met1", *self.strip_metal(k))
        return self


def tap(d, x0, y0, x1, y1, kind="p"):
    """A substrate (p) or well (n) tap with li and a met1 rail over it."""
    d.rect("tap", x0, y0, x1, y1)
    d.rect("psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    d.rect("li", x0, y0, x1, y1)
    d.rect("met1", x0, y0, x1, y1)
    d.cuts("licon", x0, y0, x1, y1)
    d.cuts("mcon", x0, y0, x1, y1)


def nwell(d, x0, y0, x1, y1):
    """An nwell around p+ diff and its n tap, the given box grown by the enclosure."""
    d.rect("nwell", x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)


def via_stack(d, x0, y0, x1, y1, lower, upper):
    """Metals lower to upper over one rectangle, with every via between them."""
    metals = ["met1", "met2", "met3", "met4"]
    chain = metals[metals.index(lower):metals.index(upper) + 1]
    for metal in chain:
        d.rect(metal, x0, y0, x1, y1)
    for metal in chain[:-1]:
        d.cuts({"met1": "via1", "met2": "via2", "met3": "via3"}[metal], x0, y0, x1, y1)


def res_high_po(d, x, y, length, width=0.35):
    """A straight vertical res_high_po, its body from y to y + length, centred on x.

    Returns the li rectangles of its lower and upper heads.
    """
    half = width / 2
    bottom, top = snap(y), snap(y + length)
    d.rect("poly", x - half, bottom - HEAD, x + half, top + HEAD)
    d.rect("rmark", x - half, bottom, x + half, top)
    grow = max(RPM_OVERLAP, (RPM_WIDTH - width) / 2)
    for layer in ("rpm", "psdm"):
        d.rect(layer, x - half - grow, bottom - HEAD - RPM_OVERLAP, x + half + grow, top + HEAD + RPM_OVERLAP)
    d.rect("npc", x - half - 0.1, bottom - HEAD - 0.1, x + half + 0.1, top + HEAD + 0.1)
    heads = []
    for edge, sign in ((bottom, -1), (top, 1)):
        c0, c1 = sorted((edge + sign * 0.0, edge + sign * HEAD_CONTACT))
        d.rect("licon", x - 0.095, c0, x + 0.095, c1)
        l0, l1 = sorted((edge - sign * 0.08, edge + sign * HEAD))
        head = (x - max(half, 0.175), l0, x + max(half, 0.175), l1)
        d.rect("li", *head)
        heads.append(head)
    return heads


def mim(d, x0, y0, w, l):
    """A cap_mim_m3_1 of w by l with its lower-left capm corner at x0, y0.

    Returns the met3 bottom plate and the met4 top plate.
    """
    x1, y1 = x0 + w, y0 + l
    plate = (x0 - PLATE_OVERLAP, y0 - PLATE_OVERLAP, x1 + PLATE_OVERLAP, y1 + PLATE_OVERLAP)
    d.rect("met3", *plate)
    d.rect("capm", x0, y0, x1, y1)
    inset = TOP_CONTACT_INSET - CUTS["via3"][2]
    d.cuts("via3", x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    top = (x0 + TOP_PLATE_INSET, y0 + TOP_PLATE_INSET, x1 - TOP_PLATE_INSET, y1 - TOP_PLATE_INSET)
    d.rect("met4", *top)
    return plate, top
