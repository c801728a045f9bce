#!/usr/bin/env python3
"""Layout plot"""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn layers of SKY130 (GDS layer, datatype), bottom to top
LAYERS = [
    ("nwell", (64, 20), "#c8c8ff"),
    ("diff", (65, 20), "#5aa05a"),
    ("tap", (65, 44), "#8fbf8f"),
    ("poly", (66, 20), "#d04040"),
    ("li", (67, 20), "#b070d0"),
    ("metal1", (68, 20), "#4070e0"),
    ("metal2", (69, 20), "#e0a030"),
    ("metal3", (70, 20), "#30b0b0"),
    ("mim", (89, 44), "#606060"),
    ("metal4", (71, 20), "#a0a020"),
    ("metal5", (72, 20), "#d060a0"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="ref_core")
    args = parser.parse_args()

    # klayout's Python module reads the GDS
    try:
        import klayout.db as kdb
    except ImportError:
        sys.exit("plot_layout: the klayout Python module is needed")
    layout = kdb.Layout()
    layout.read(args.gds)
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"plot_layout: no cell {args.cell} in {args.gds}")
    dbu = layout.dbu

    # flatten each layer and draw it
    figure, axes = plt.subplots(figsize=(7.0, 5.0))
    drawn = 0
    for name, (layer, datatype), colour in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = kdb.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
                    for polygon in region.each()]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))
            drawn += len(polygons)
    if drawn == 0:
        sys.exit(f"plot_layout: nothing drawn from {args.gds}")
    box = top.dbbox()
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {box.width():.0f} x {box.height():.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)
    print(f"plot_layout: wrote {args.png} ({drawn} polygons)")


if __name__ == "__main__":
    main()
