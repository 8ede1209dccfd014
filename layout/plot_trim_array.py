"""Draw build/gds/laiquad_trim_array.gds into doc/trim_array.png (generated, do not edit).

Run after `make layout` with the project's Python (gdstk, matplotlib).
"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

GDS = "build/gds/laiquad_trim_array.gds"
PNG = "doc/trim_array.png"

# drawn bottom to top: layer, datatype, colour, opacity
LAYERS = [
    (31, 0, "#d8d8d8", 1.0, "NWell"),
    (1, 0, "#2e8b57", 1.0, "Activ"),
    (5, 0, "#c0392b", 0.8, "GatPoly"),
    (8, 0, "#1f4e9e", 0.45, "Metal1"),
    (10, 0, "#b03ab0", 0.45, "Metal2"),
    (30, 0, "#e67e22", 0.7, "Metal3"),
    (50, 0, "#111111", 0.7, "Metal4"),
]


def main(gds=GDS, png=PNG):
    top = gdstk.read_gds(gds).top_level()[0]
    shapes = top.get_polygons(depth=None)
    figure, axes = plt.subplots(figsize=(7.2, 6.4), dpi=150)
    for layer, datatype, colour, alpha, name in LAYERS:
        polygons = [p.points for p in shapes if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=name))
    (x1, y1), (x2, y2) = top.bounding_box()
    axes.set_xlim(x1 - 2, x2 + 2)
    axes.set_ylim(y1 - 2, y2 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title("laiquad_trim_array, generated from the GDS by layout/plot_trim_array.py",
                   fontsize=8)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png, bbox_inches="tight")


if __name__ == "__main__":
    main(*sys.argv[1:])
