# Layout plot

import argparse
import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Drawn layers in stacking order; cuts are left out
COLOURS = [
    ((64, 20), "nwell", "#d8d0a0"),
    ((65, 20), "diff", "#3a9d3a"),
    ((65, 44), "tap", "#1f6f1f"),
    ((66, 20), "poly", "#c03030"),
    ((86, 20), "rpm", "#f0a0c0"),
    ((67, 20), "li", "#8050c0"),
    ((68, 20), "met1", "#3060d0"),
    ((69, 20), "met2", "#d070d0"),
    ((70, 20), "met3", "#30b0b0"),
    ((89, 44), "capm", "#e08020"),
    ((71, 20), "met4", "#606060"),
]


def main():
    parser = argparse.ArgumentParser(description="Plot a GDS layout")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    args = parser.parse_args()

    library = gdstk.read_gds(str(args.gds))
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"plot: {args.gds} has {len(tops)} top cells")
    top = tops[0]
    print(f"plot: reading {top.name} from {args.gds}")
    polygons = top.get_polygons()
    if not polygons:
        raise SystemExit(f"plot: {top.name} has no shapes")

    # group by layer
    by_layer = {}
    for polygon in polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    # size the figure to the cell
    (x0, y0), (x1, y1) = top.bounding_box()
    height = min(9.0, max(2.5, 4.5 * (y1 - y0) / (x1 - x0)))
    figure, axes = plt.subplots(figsize=(4.5, height))
    handles = []
    for key, name, colour in COLOURS:
        shapes = by_layer.get(key, [])
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=0.55, label=name))
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=110, bbox_inches="tight")
    print(f"plot: wrote {args.png}, {args.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
