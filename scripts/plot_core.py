#!/usr/bin/env python3
"""Plot the drawn core cells side by side into doc/core_layout.png."""

from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["chop_in", "chop_fb", "capnet", "stage1", "cmfb"]
SPACE = 25.0

# layer, name, colour, drawn bottom first
LAYERS = [
    ((31, 0), "NWell", "#f2e6a0"),
    ((36, 0), "MIM", "#d9b3ff"),
    ((1, 0), "Activ", "#3cb371"),
    ((5, 0), "GatPoly", "#d62728"),
    ((8, 0), "Metal1", "#1f77b4"),
    ((10, 0), "Metal2", "#9467bd"),
    ((30, 0), "Metal3", "#ff7f0e"),
]


def polygons(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = {}
    for layer, _, _ in LAYERS:
        index = layout.find_layer(*layer)
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index)).merged()
            shapes[layer] = [[(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()]
                             for polygon in region.each()]
    box = top.dbbox()
    return shapes, box


figure, axes = plt.subplots(figsize=(10, 5.8), dpi=110)
x, height = 0.0, 0.0
for name in CELLS:
    shapes, box = polygons(ROOT / "build" / "gds" / f"{name}.gds")
    dx, dy = x - box.left, -box.bottom
    for layer, _, colour in LAYERS:
        moved = [[(px + dx, py + dy) for px, py in points] for points in shapes.get(layer, [])]
        axes.add_collection(PolyCollection(moved, facecolors=colour, edgecolors="none", alpha=0.6))
    axes.text(x + box.width() / 2, -6, name, ha="center", va="top", fontsize=10)
    x += box.width() + SPACE
    height = max(height, box.height())

for _, name, colour in LAYERS:
    axes.plot([], [], "s", color=colour, alpha=0.6, label=name)
axes.legend(loc="upper right", fontsize=8, ncol=len(LAYERS), frameon=False)
axes.set_xlim(-SPACE / 2, x - SPACE / 2)
axes.set_ylim(-15, height + 30)
axes.set_aspect("equal")
axes.set_xlabel("um")
axes.tick_params(labelsize=8)
figure.tight_layout()
figure.savefig(ROOT / "doc" / "core_layout.png")
