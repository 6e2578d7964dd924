import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYER COLOURS, drawn bottom to top
COLOURS = [
    ((31, 0), "NWell", "#d9c27a", 0.35),
    ((1, 0), "Activ", "#3a9d3a", 0.6),
    ((14, 0), "pSD", "#b58ad6", 0.15),
    ((5, 0), "GatPoly", "#d03030", 0.7),
    ((8, 0), "Metal1", "#3060d0", 0.45),
    ((10, 0), "Metal2", "#d08030", 0.45),
    ((30, 0), "Metal3", "#30b0b0", 0.45),
    ((50, 0), "Metal4", "#a040a0", 0.5),
    ((67, 0), "Metal5", "#707070", 0.4),
    ((126, 0), "TopMetal1", "#c0a000", 0.35),
]

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
args = parser.parse_args()

cell = gdstk.read_gds(args.gds).top_level()[0]
figure, axes = plt.subplots(figsize=(9, 6), dpi=110)
for (layer, datatype), name, colour, alpha in COLOURS:
    polygons = [p.points for p in cell.get_polygons(layer=layer, datatype=datatype)]
    if polygons:
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha,
                                           label=name))
for label in cell.get_labels(depth=0):
    if label.texttype == 25:
        axes.annotate(label.text, label.origin, fontsize=7, color="black", ha="center")
(x0, y0), (x1, y1) = cell.bounding_box()
axes.set_xlim(x0 - 1, x1 + 1)
axes.set_ylim(y0 - 1, y1 + 1)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
figure.tight_layout()
figure.savefig(args.png)
