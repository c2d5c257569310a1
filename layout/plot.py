#!/usr/bin/env python3
"""Draws the GDS of each drawn cell as a small PNG picture for doc/."""

import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# drawn from the bottom up; cuts and implants are left out
STYLE = [
    ("hvi", (75, 20), "none", "#999999"),
    ("nwell", (64, 20), "none", "#8d6e63"),
    ("diff", (65, 20), "#4caf50", None),
    ("tap", (65, 44), "#424242", None),
    ("poly", (66, 20), "#e53935", None),
    ("li", (67, 20), "#ab47bc", None),
    ("met1", (68, 20), "#1e88e5", None),
    ("met2", (69, 20), "#fb8c00", None),
    ("met3", (70, 20), "#00acc1", None),
    ("capm", (89, 44), "#fdd835", None),
    ("met4", (71, 20), "#5e35b1", None),
]
ALPHA = 0.45


def polygons_by_layer(cell):
    layers = {}
    for polygon in cell.get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return layers


def draw(axes, cell, layers, window):
    legend = []
    for name, key, face, edge in STYLE:
        shapes = layers.get(key)
        if not shapes:
            continue
        if edge:
            collection = PolyCollection(shapes, facecolors="none", edgecolors=edge, linewidths=0.6, linestyles="--")
        else:
            collection = PolyCollection(shapes, facecolors=face, edgecolors="none", alpha=ALPHA)
        axes.add_collection(collection)
        legend.append(Patch(facecolor="none" if edge else face, edgecolor=edge or face,
                            alpha=1.0 if edge else ALPHA, label=name))
    (x0, y0), (x1, y1) = window
    for label in cell.labels:
        x, y = label.origin
        if x0 <= x <= x1 and y0 <= y <= y1:
            axes.text(x, y, label.text, fontsize=6, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.tick_params(labelsize=7)
    axes.set_ylabel("y (um)", fontsize=8)
    return legend


def plot(gds, png, zoom_width=None, width_inches=8.0):
    """Whole cell, and below it its left end over zoom_width um if given."""
    library = gdstk.read_gds(str(gds))
    cells = library.top_level()
    if len(cells) != 1:
        raise ValueError(f"{gds}: expected one top cell, found {len(cells)}")
    cell = cells[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    whole = ((x0 - 1, y0 - 1), (x1 + 1, y1 + 1))
    windows = [whole]
    if zoom_width:
        windows.append((whole[0], (x0 + zoom_width, whole[1][1])))
    heights = [width_inches * (w[1][1] - w[0][1]) / (w[1][0] - w[0][0]) for w in windows]
    figure, axes = plt.subplots(len(windows), 1, squeeze=False,
                                figsize=(width_inches, sum(heights) + 0.5 * len(windows) + 0.8),
                                gridspec_kw={"height_ratios": heights})
    layers = polygons_by_layer(cell)
    for index, window in enumerate(windows):
        legend = draw(axes[index][0], cell, layers, window)
    axes[0][0].set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    axes[-1][0].set_xlabel("x (um)", fontsize=8)
    figure.legend(handles=legend, fontsize=6, ncol=len(legend), loc="lower center", frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(png, dpi=110)
    plt.close(figure)


# cell, picture, width of the zoomed left end
PICTURES = [
    ("skitra_pair", "layout_pair.png", 36.0),
    ("skitra_bank", "layout_bank.png", None),
    ("skitra_predrv", "layout_predrv.png", 60.0),
    ("skitra_inj", "layout_inj.png", None),
    ("skitra_det", "layout_det.png", None),
    ("skitra_bank_bias", "layout_bank_bias.png", 30.0),
    ("skitra_decap", "layout_decap.png", None),
    ("skitra_tank", "layout_tank.png", None),
]


def main(gds_folder="build/gds", doc="doc"):
    for cell, png, zoom in PICTURES:
        plot(pathlib.Path(gds_folder) / f"{cell}.gds", pathlib.Path(doc) / png, zoom_width=zoom)


if __name__ == "__main__":
    main(*sys.argv[1:])
