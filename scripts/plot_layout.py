import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Drawing layers bottom to top, with their colours
LAYERS = [
    ((31, 0), "NWell", "#d9c27a"),
    ((1, 0), "Activ", "#2e8b57"),
    ((5, 0), "GatPoly", "#d62728"),
    ((8, 0), "Metal1", "#1f77b4"),
    ((10, 0), "Metal2", "#9467bd"),
    ((30, 0), "Metal3", "#17becf"),
    ((50, 0), "Metal4", "#bcbd22"),
    ((67, 0), "Metal5", "#8c564b"),
    ((36, 0), "MIM", "#e377c2"),
    ((126, 0), "TopMetal1", "#ff7f0e"),
    ((134, 0), "TopMetal2", "#7f7f7f"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(6.4, 6.4))
    for key, name, colour in LAYERS:
        points = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if points:
            axes.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none", alpha=0.35, label=name))
    for label in top.labels:
        axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="center")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(top.name)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.savefig(args.png, dpi=args.dpi, bbox_inches="tight")


if __name__ == "__main__":
    main()
