#!/usr/bin/env python3
"""Render the drawn column to a small PNG: the whole column beside one mirrored pair of cells."""
import argparse
from pathlib import Path

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

# drawing order, bottom first
LAYERS = [
    ((31, 0), "NWell", "#d9c89e", 0.5),
    ((14, 0), "pSD", "#e8b0d0", 0.35),
    ((1, 0), "Activ", "#3cb043", 0.7),
    ((5, 0), "GatPoly", "#d62728", 0.7),
    ((6, 0), "Cont", "#000000", 0.9),
    ((8, 0), "Metal1", "#1f77b4", 0.45),
    ((19, 0), "Via1", "#7f3fbf", 0.9),
    ((10, 0), "Metal2", "#bcbd22", 0.35),
]


def draw(axes, polygons, window=None):
    for (layer, datatype), _, color, alpha in LAYERS:
        for polygon in polygons.get((layer, datatype), []):
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=color,
                                   edgecolor="none", alpha=alpha))
    axes.set_aspect("equal")
    axes.autoscale_view()
    if window:
        axes.set_xlim(window[0], window[2])
        axes.set_ylim(window[1], window[3])
    axes.set_xlabel("um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--cell", default="column")
    arguments = parser.parse_args()

    library = gdstk.read_gds(str(arguments.gds))
    top = next(cell for cell in library.top_level() if cell.name == arguments.cell)
    polygons = {}
    for polygon in top.get_polygons():
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    (x0, y0), (x1, y1) = top.bounding_box()

    figure, (whole, pair) = plt.subplots(1, 2, figsize=(7.5, 6.5),
                                         gridspec_kw={"width_ratios": [1, 2.2]})
    draw(whole, polygons)
    whole.set_title(f"{arguments.cell}, {x1 - x0:.2f} x {y1 - y0:.2f} um", fontsize=9)
    # rows 0 and 1, which share the RBL contact at the pair's middle
    draw(pair, polygons, window=(x0, -0.5, x1, 5.6))
    pair.set_title("rows 0 and 1", fontsize=9)
    for label in top.labels:
        if label.layer == 10 or label.text in ("RWL0", "WWL0", "FOOT0", "RWL1", "WWL1", "FOOT1"):
            x, y = label.origin
            if -0.5 < y < 5.6:
                pair.text(x, y, label.text, fontsize=6, ha="center", va="center")
    handles = [Polygon([[0, 0]], facecolor=color, alpha=alpha, label=name)
               for _, name, color, alpha in LAYERS]
    pair.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=110)


if __name__ == "__main__":
    main()
