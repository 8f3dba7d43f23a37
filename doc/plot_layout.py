"""Makes doc/doubler_layout.png, a plan view of the drawn doubler, from build/layout/doubler.gds."""

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype, name, colour, opacity; drawn from the bottom up
LAYERS = [
    (31, 0, "NWell", "#b8d8b8", 0.6),
    (1, 0, "Activ", "#3a9a3a", 0.8),
    (5, 0, "GatPoly", "#c03030", 0.8),
    (8, 0, "Metal1", "#3050c0", 0.5),
    (10, 0, "Metal2", "#c0a000", 0.45),
    (30, 0, "Metal3", "#a040c0", 0.5),
    (67, 0, "Metal5", "#808080", 0.25),
    (36, 0, "MIM", "#e08040", 0.2),
    (126, 0, "TopMetal1", "#20a0a0", 0.35),
]


def outlines(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.each_point_hull()] for polygon in region.each()]


def main(source, target, name="doubler"):
    layout = db.Layout()
    layout.read(source)
    if not layout.has_cell(name):
        raise SystemExit(f"{source} has no cell {name}")
    cell = layout.cell(name)
    box = cell.dbbox()
    width = 10.0
    figure, axis = plt.subplots(figsize=(width, width * box.height() / box.width() + 0.6))
    handles = []
    for layer, datatype, label, colour, alpha in LAYERS:
        shapes = outlines(layout, cell, layer, datatype)
        if not shapes:
            continue
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=label))
    axis.set_xlim(box.left, box.right)
    axis.set_ylim(box.bottom, box.top)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{name}: {box.width():.1f} um x {box.height():.1f} um, from {source}", fontsize=9)
    axis.legend(handles=handles, loc="upper center", ncol=len(handles), fontsize=7, frameon=False,
                bbox_to_anchor=(0.5, -0.2))
    figure.tight_layout()
    figure.savefig(target, dpi=110, bbox_inches="tight")


if __name__ == "__main__":
    main(*sys.argv[1:3])
