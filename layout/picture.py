"""Layout picture of a GDS file's one top cell."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layers drawn, bottom first: (layer, datatype), colour, opacity
SHOWN = [
    ((64, 20), "#c8e6c9", 0.5, "n-well"),
    ((65, 20), "#43a047", 0.7, "diffusion"),
    ((65, 44), "#1b5e20", 0.7, "tap"),
    ((66, 20), "#e53935", 0.8, "poly"),
    ((86, 20), "#ff8a65", 0.5, "high-resistance poly"),
    ((68, 20), "#1e88e5", 0.25, "met1"),
    ((70, 20), "#8e24aa", 0.25, "met3"),
    ((71, 20), "#fdd835", 0.25, "met4"),
    ((72, 20), "#26a69a", 0.2, "met5"),
    ((76, 20), "#212121", 0.15, "pad opening"),
    ((89, 44), "#6d4c41", 0.6, "MIM top plate"),
]


def top_cell(source):
    """The one top cell of a GDS file."""
    library = gdstk.read_gds(source)
    top = library.top_level()
    if len(top) != 1:
        sys.exit(f"{source}: expected one top cell, found {len(top)}")
    print(f"drawing {top[0].name} from {source}")
    return top[0]


def fill(axes, cell, shown):
    """Each layer's polygons, flattened, in its colour."""
    for (layer, datatype), colour, alpha, name in shown:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection([polygon.points for polygon in polygons],
                                           facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=name))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py GDS PNG")
    source, target = sys.argv[1:]
    cell = top_cell(source)

    # flatten by layer
    figure, axes = plt.subplots(figsize=(8, 5), dpi=110)
    fill(axes, cell, SHOWN)

    # frame, labels and scale
    (x0, y0), (x1, y1) = cell.bounding_box()
    for text in cell.get_labels(depth=0):
        axes.annotate(text.text, text.origin, fontsize=8, weight="bold")
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
