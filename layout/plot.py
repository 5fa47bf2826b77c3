#!/usr/bin/env python3
"""Makes doc/CELL_layout.png, a plan view of build/layout/CELL.gds drawn by layer."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# bottom to top; contacts and implants are left out
LAYERS = [
    ((64, 20), "nwell", "#d8d0a0"),
    ((65, 20), "diff", "#5fa35f"),
    ((65, 44), "tap", "#9bcf9b"),
    ((86, 20), "poly resistor", "#f0b0c0"),
    ((66, 20), "poly", "#c03030"),
    ((67, 20), "li", "#8060c0"),
    ((68, 20), "met1", "#3070d0"),
    ((69, 20), "met2", "#d08020"),
    ((70, 20), "met3", "#20a0a0"),
    ((89, 44), "MIM top plate", "#a0a0a0"),
    ((71, 20), "met4", "#a040a0"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", nargs="?", default="atigm_core")
    args = parser.parse_args()
    gds = ROOT / "build" / "layout" / f"{args.cell}.gds"
    output = ROOT / "doc" / f"{args.cell}_layout.png"

    cell = gdstk.read_gds(str(gds))[args.cell]
    (x0, y0), (x1, y1) = cell.bounding_box()
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    width = 3.2
    figure, axes = plt.subplots(figsize=(width, 0.8 * width * (y1 - y0) / (x1 - x0) + 1.0), dpi=110)
    handles = []
    for layer, name, colour in LAYERS:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none", alpha=0.6))
            handles.append(Patch(color=colour, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_title(f"{args.cell}, {x1 - x0:.0f} x {y1 - y0:.0f} um (axes in um)", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(handles=handles, fontsize=6, ncol=4, loc="upper center", bbox_to_anchor=(0.5, -0.09), frameon=False)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
