"""Generates kr_presc_nor_layout.png from the drawn NOR counter (build/layout/kr_presc_nor.gds, from make layout)."""

import sys

import klayout.db as db
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

from krinor.plots import PlotError, parser, run, save

TOP = "kr_presc_nor"

# Drawn layers of sg13g2.map, bottom to top: name, (layer, datatype), face colour, opacity
LAYERS = [
    ("NWell", (31, 0), "#c8b400", 0.18),
    ("Activ", (1, 0), "#1a9e3a", 0.45),
    ("GatPoly", (5, 0), "#d62728", 0.60),
    ("Metal1", (8, 0), "#1f5fd6", 0.40),
    ("Metal2", (10, 0), "#b02fc8", 0.35),
    ("Metal3", (30, 0), "#e07b00", 0.35),
    ("Metal4", (50, 0), "#00a5b5", 0.35),
    ("Metal5", (67, 0), "#6b4a2b", 0.35),
]
# Port labels drawn by the layout script, on the Metal1 and Metal3 text layers
LABELS = [(8, 25), (30, 25)]


def polygons(layout, cell, layer):
    """Merged shapes of one layer over the whole hierarchy, as point lists in um."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    shapes = []
    for polygon in region.each():
        hull = polygon.resolved_holes().to_dtype(layout.dbu)
        shapes.append([(point.x, point.y) for point in hull.each_point_hull()])
    return shapes


def labels(layout, cell):
    """Port names and places in um."""
    found = []
    for layer in LABELS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                place = shape.text.trans.disp * layout.dbu
                found.append((shape.text.string, place.x, place.y))
    return found


def draw(argv):
    options = parser(__doc__, "the drawn counter's GDS, build/layout/kr_presc_nor.gds").parse_args(argv)
    if not options.source.is_file():
        raise PlotError(f"{options.source}: no such file (make layout writes it)")
    layout = db.Layout()
    try:
        layout.read(str(options.source))
    except RuntimeError as error:
        raise PlotError(f"{options.source}: not a readable layout ({error})") from None
    cell = layout.cell(TOP)
    if cell is None:
        raise PlotError(f"{options.source}: no cell {TOP}")
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"{options.source}: cell {TOP} is empty")

    width = 9.0
    height = max(2.5, width * box.height() / box.width() + 1.0)
    figure, axes = plt.subplots(figsize=(width, height), dpi=110)
    legend = []
    for name, layer, colour, alpha in LAYERS:
        shapes = polygons(layout, cell, layer)
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour,
                                           linewidths=0.3, alpha=alpha))
        legend.append(Patch(facecolor=colour, edgecolor=colour, alpha=alpha, label=name))
    if not legend:
        raise PlotError(f"{options.source}: cell {TOP} has no shapes on the drawn layers")

    for text, x, y in labels(layout, cell):
        axes.annotate(text, (x, y), fontsize=8, ha="center", va="center", weight="bold",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})

    margin = 0.5
    axes.set_xlim(box.left - margin, box.right + margin)
    axes.set_ylim(box.bottom - margin, box.top + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{TOP}, drawn layout, {box.width():.2f} um x {box.height():.2f} um "
                   f"({box.width() * box.height():.1f} um2); {options.run}", fontsize=9)
    axes.legend(handles=legend, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    save(figure, options.out, "kr_presc_nor_layout.png", "plot_layout", [f"{TOP}.gds"])


def main(argv=None):
    return run("plot_layout", draw, argv)


if __name__ == "__main__":
    sys.exit(main())
