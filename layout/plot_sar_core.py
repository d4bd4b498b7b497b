#!/usr/bin/env python3
"""Plots build/layout/sar_core.gds into doc/plots/sar_core_layout.png."""

from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# drawn bottom to top
SHOWN = [
    ((64, 20), "nwell", "#d8d0a0"),
    ((65, 20), "diff", "#4caf50"),
    ((65, 44), "tap", "#2e7d32"),
    ((66, 20), "poly", "#e53935"),
    ((67, 20), "li", "#7e57c2"),
    ((68, 20), "met1", "#1e88e5"),
    ((69, 20), "met2", "#ec407a"),
    ((70, 20), "met3", "#00acc1"),
    ((89, 44), "capm", "#8d6e63"),
    ((71, 20), "met4", "#fbc02d"),
]


def main():
    library = gdstk.read_gds(str(ROOT / "build/layout/sar_core.gds"))
    top = next(cell for cell in library.top_level() if cell.name == "sar_core")
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(12, 2.6), dpi=110)
    for (layer, kind), name, colour in SHOWN:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, kind)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper right", fontsize=6, ncol=5)
    axes.set_title("sar_core, build/layout/sar_core.gds", fontsize=9)
    figure.tight_layout()
    output = ROOT / "doc/plots/sar_core_layout.png"
    figure.savefig(output)
    print(output)


if __name__ == "__main__":
    main()
