#!/usr/bin/env python3
"""Plot the drawn blocks from their GDS files into one PNG, a few layers each."""
import argparse
import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

CELLS = ["bacwin_esd", "bacwin_core", "bacwin_follower", "bacwin_bias", "bacwin_decap"]
# drawn from the bottom up: (name, layer, datatype, colour, alpha)
LAYERS = [("dnwell", 64, 18, "#8c6d31", 0.25), ("nwell", 64, 20, "#bcbd22", 0.25),
          ("diff", 65, 20, "#2ca02c", 0.6), ("tap", 65, 44, "#98df8a", 0.6), ("poly", 66, 20, "#d62728", 0.6),
          ("rpm", 86, 20, "#ff9896", 0.3), ("li", 67, 20, "#9467bd", 0.35), ("met1", 68, 20, "#1f77b4", 0.35),
          ("met2", 69, 20, "#e377c2", 0.35), ("met3", 70, 20, "#17becf", 0.3), ("capm", 89, 44, "#7f7f7f", 0.4),
          ("met4", 71, 20, "#ff7f0e", 0.3)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder with CELL.gds")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args(argv)
    figure, axes = plt.subplots(1, len(CELLS), figsize=(3.3 * len(CELLS), 4.2))
    for axis, cell_name in zip(axes, CELLS):
        path = os.path.join(args.folder, f"{cell_name}.gds")
        try:
            library = gdstk.read_gds(path)
        except OSError as error:
            print(f"plot_layout: {path}: {error}", file=sys.stderr)
            return 1
        cells = {cell.name: cell for cell in library.cells}
        if cell_name not in cells:
            print(f"plot_layout: {path} has no cell {cell_name}", file=sys.stderr)
            return 1
        polygons = cells[cell_name].get_polygons()
        for name, layer, datatype, colour, alpha in LAYERS:
            shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
            if shapes:
                axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha,
                                                   label=name))
        (x0, y0), (x1, y1) = cells[cell_name].bounding_box()
        axis.set_xlim(x0 - 1, x1 + 1)
        axis.set_ylim(y0 - 1, y1 + 1)
        axis.set_aspect("equal")
        axis.set_title(f"{cell_name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
        axis.tick_params(labelsize=7)
    handles, labels = [], []
    for axis in axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            if label not in labels:
                handles.append(handle)
                labels.append(label)
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
