import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, datatype: colour, opacity
STYLE = {
    (1, 0): ("#2e8b57", 0.6),      # Activ
    (5, 0): ("#d62728", 0.7),      # GatPoly
    (128, 0): ("#ff7f0e", 0.5),    # rsil body
    (31, 0): ("#bcbd22", 0.15),    # NWell
    (8, 0): ("#1f77b4", 0.35),     # Metal1
    (10, 0): ("#9467bd", 0.35),    # Metal2
    (30, 0): ("#17becf", 0.5),     # Metal3
    (50, 0): ("#8c564b", 0.35),    # Metal4
    (67, 0): ("#7f7f7f", 0.25),    # Metal5
    (36, 0): ("#e377c2", 0.35),    # MIM
    (126, 0): ("#ffd700", 0.25),   # TopMetal1
}


def draw(gds, png, width_inches):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    polygons = {key: [polygon.points for polygon in top.get_polygons(layer=key[0], datatype=key[1])]
                for key in STYLE}
    (x0, y0), (x1, y1) = top.bounding_box()
    height = width_inches * (y1 - y0) / (x1 - x0)
    figure, axes = plt.subplots(figsize=(width_inches, min(max(height, 2.0), 12.0)))
    for key, (colour, alpha) in STYLE.items():
        if key in polygons:
            axes.add_collection(PolyCollection(polygons[key], facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_title(f"{top.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.set_xlabel("um")
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout")
    parser.add_argument("--out", default="doc/layout")
    parser.add_argument("cells", nargs="*", default=["mixer_core", "replica", "attenuator", "cap_bank"])
    options = parser.parse_args()
    Path(options.out).mkdir(parents=True, exist_ok=True)
    for name in options.cells:
        draw(Path(options.gds) / f"{name}.gds", Path(options.out) / f"{name}.png", 8.0)


if __name__ == "__main__":
    main()
