"""Draws the converter and non-overlap GDS side by side as a PNG."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn from the bottom up
STYLE = [
    ((64, 20), "nwell", "#b0b0b0", 0.25),
    ((65, 20), "diff", "#2e8b57", 0.6),
    ((65, 44), "tap", "#6b8e23", 0.6),
    ((66, 20), "poly", "#d62728", 0.6),
    ((79, 20), "urpm", "#ff9896", 0.25),
    ((67, 20), "li", "#9467bd", 0.35),
    ((68, 20), "met1", "#1f77b4", 0.35),
    ((69, 20), "met2", "#e377c2", 0.35),
    ((70, 20), "met3", "#17becf", 0.3),
    ((89, 44), "capm", "#8c564b", 0.35),
    ((71, 20), "met4", "#ff7f0e", 0.3),
]


def draw(axis, path, offset):
    cell = gdstk.read_gds(path).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    for (layer, datatype), name, colour, alpha in STYLE:
        shapes = [polygon.points + (offset - x0, -y0) for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if shapes:
            axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    axis.text(offset + (x1 - x0) / 2, y1 - y0 + 4, f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um",
              ha="center", va="bottom", fontsize=9)
    return offset + x1 - x0, y1 - y0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(9, 6.5), dpi=110)
    right, top = 0.0, 0.0
    for path in args.gds:
        right, height = draw(axis, path, right + (10 if right else 0))
        top = max(top, height)
    axis.set_xlim(-5, right + 5)
    axis.set_ylim(-5, top + 14)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    handles = [plt.Rectangle((0, 0), 1, 1, color=colour, alpha=max(alpha, 0.5)) for _, _, colour, alpha in STYLE]
    axis.legend(handles, [name for _, name, _, _ in STYLE], loc="upper center", bbox_to_anchor=(0.5, -0.09),
                fontsize=7, ncol=len(STYLE), frameon=False)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
