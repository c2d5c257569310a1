"""Shared drawing base of the layout scripts: layers, cuts and a cell drawn about its axis."""

import math

import gdstk

GRID = 0.005

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "nwell": (64, 20),
    "rmark": (66, 13),
    "rpm": (86, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing and least enclosure by the metals on either side
CUTS = {
    "licon": (0.17, 0.17, 0.12),
    "mcon": (0.17, 0.19, 0.06),
    "via1": (0.15, 0.17, 0.085),
    "via2": (0.2, 0.2, 0.085),
    "via3": (0.2, 0.2, 0.09),
}

def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One cell, drawn about its vertical centre axis.

    Shapes given in u (distance from the axis towards side -1 or +1) are
    mirrored exactly by drawing them at x = side * u.
    """

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"empty {layer} rectangle at {x0}, {y0}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def side_rect(self, side, layer, u0, y0, u1, y1):
        self.rect(layer, side * snap(u0), y0, side * snap(u1), y1)

    def both_sides(self, layer, u0, y0, u1, y1):
        for side in (-1, 1):
            self.side_rect(side, layer, u0, y0, u1, y1)

    def label(self, metal, text, x, y):
        number, texttype = LABELS[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    @staticmethod
    def cut_positions(layer, x0, y0, x1, y1, rows=None):
        """Lower-left corners of cuts filling a rectangle, centred, inside the metals' enclosure."""
        size, space, margin = CUTS[layer]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = int((x1 - x0 - 2 * margin + space) / (size + space) + 1e-9)
        count_y = int((y1 - y0 - 2 * margin + space) / (size + space) + 1e-9)
        if rows is not None:
            count_y = min(count_y, rows)
        if columns < 1 or count_y < 1:
            raise ValueError(f"no room for {layer} in {x0}, {y0}, {x1}, {y1}")
        step_x = size + space
        step_y = size + space
        if count_y > 1:
            step_y = max(step_y, math.floor((y1 - y0 - 2 * margin - size) / (count_y - 1) / GRID) * GRID)
        left = snap((x0 + x1) / 2 - (columns * step_x - space) / 2)
        bottom = snap((y0 + y1) / 2 - ((count_y - 1) * step_y + size) / 2)
        return [(snap(left + column * step_x), snap(bottom + row * step_y))
                for column in range(columns) for row in range(count_y)]

    def cuts(self, layer, x0, y0, x1, y1, rows=None):
        size = CUTS[layer][0]
        for x, y in self.cut_positions(layer, x0, y0, x1, y1, rows):
            self.rect(layer, x, y, x + size, y + size)

    def side_cuts(self, side, layer, u0, y0, u1, y1, rows=None):
        size = CUTS[layer][0]
        for u, y in self.cut_positions(layer, u0, y0, u1, y1, rows):
            self.side_rect(side, layer, u, y, u + size, y + size)

    def column_cuts(self, layer, x_centre, y0, y1):
        size = CUTS[layer][0]
        self.cuts(layer, x_centre - size / 2 - CUTS[layer][2], y0, x_centre + size / 2 + CUTS[layer][2], y1)


def write(cells, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(folder / f"{cell.name}.gds")
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
