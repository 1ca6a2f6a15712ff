#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_core.py : renders a drawn block's layers into a PNG
# ----------------------------------------------------------------------------
"""Renders the top cell of a GDS file, flattened, with matplotlib.

make plots generates doc/plots/core.png with it from the three blocks of
make layout.

    python3 layout/plot_core.py GDS PNG [--box X1 Y1 X2 Y2] [--width INCHES]
    python3 layout/plot_core.py GDS PNG --beside GDS [--beside GDS ...]
                                [--columns N] [--title TEXT]

With --beside, the blocks of the further GDS files follow the first in rows
of N, each whole and all at one scale, and --title adds a caption line.
The script needs the klayout and matplotlib modules of requirements.txt;
$PYTHON_EXE has klayout but no matplotlib.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                        # noqa: E402
from matplotlib.collections import PolyCollection      # noqa: E402

# ---------------------------------------------------------------- layers
# name, (layer, datatype), colour, opacity; drawn in this order
LAYERS = [
    ("NWell",     (31,  0), "#c8c8c8", 0.35),
    ("Activ",     (1,   0), "#3fa34d", 0.55),
    ("GatPoly",   (5,   0), "#d62728", 0.70),
    ("Metal1",    (8,   0), "#1f4fd8", 0.45),
    ("Metal2",    (10,  0), "#9467bd", 0.45),
    ("Metal3",    (30,  0), "#17becf", 0.40),
    ("Metal4",    (50,  0), "#7f7f7f", 0.40),
    ("Metal5",    (67,  0), "#ff7f0e", 0.30),
    ("MIM",       (36,  0), "#8c564b", 0.35),
    ("TopMetal1", (126, 0), "#e6b800", 0.35),
]


# ---------------------------------------------------------------- render
def polygons(layout, cell, pair, window):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()
    if window is not None:
        region &= db.Region(window.to_itype(layout.dbu))
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.resolved_holes().each_point_hull()]
            for polygon in region.each()]


def read_top(gds):
    if not Path(gds).is_file():
        raise SystemExit(f"plot_core: no layout {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"plot_core: {gds} has {len(tops)} top cells, not one")
    return layout, tops[0]


def draw(axes, layout, cell, window):
    for name, pair, colour, alpha in LAYERS:
        shapes = polygons(layout, cell, pair, window)
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour, linewidths=0.2,
                                               alpha=alpha, label=name))


def render(gds, png, window=None, width=7.0):
    layout, cell = read_top(gds)
    frame = window or cell.dbbox()
    height = width * frame.height() / frame.width() + 0.6

    figure, axes = plt.subplots(figsize=(width, max(height, 1.5)), dpi=110)
    draw(axes, layout, cell, window)
    axes.set_xlim(frame.left, frame.right)
    axes.set_ylim(frame.bottom, frame.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {frame.width():.1f} x {frame.height():.1f} um")
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def render_grid(files, png, title=None, width=7.0, columns=3):
    blocks = [read_top(gds) for gds in files]
    frames = [cell.dbbox() for _, cell in blocks]
    rows = [list(range(start, min(start + columns, len(blocks)))) for start in range(0, len(blocks), columns)]

    # margins and gaps in inches
    left, right, top, bottom = 0.6, 1.1, 0.45 if title else 0.1, 0.1
    across, above, below = 0.55, 0.35, 0.4

    # One scale in inches per um for every block, the largest that fits each row.
    room = width - left - right
    scale = min((room - across * (len(row) - 1)) / sum(frames[index].width() for index in row) for row in rows)
    heights = [max(frames[index].height() for index in row) * scale for row in rows]
    height = top + bottom + sum(heights) + (above + below) * len(rows)

    figure = plt.figure(figsize=(width, height), dpi=110)
    handles = {}
    y = height - top
    for row, row_height in zip(rows, heights):
        y -= above
        x = left
        for index in row:
            (layout, cell), frame = blocks[index], frames[index]
            size = (frame.width() * scale, frame.height() * scale)
            panel = figure.add_axes((x / width, (y - size[1]) / height, size[0] / width, size[1] / height))
            draw(panel, layout, cell, None)
            panel.set_xlim(frame.left, frame.right)
            panel.set_ylim(frame.bottom, frame.top)
            panel.set_title(f"{cell.name}, {frame.width():.0f} x {frame.height():.0f} um", fontsize=8)
            panel.tick_params(labelsize=6)
            for handle, label in zip(*panel.get_legend_handles_labels()):
                handles.setdefault(label, handle)
            x += size[0] + across
        y -= row_height + below

    # one legend for all panels
    order = [name for name, *_ in LAYERS if name in handles]
    figure.legend([handles[name] for name in order], order, loc="center right", fontsize=7, frameon=False)
    if title:
        figure.suptitle(title, fontsize=9, y=1 - 0.08 / height, va="top")
    figure.text(0.005, 0.005, "generated by layout/plot_core.py", fontsize=6, color="grey")
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--box", nargs=4, type=float, metavar=("X1", "Y1", "X2", "Y2"))
    parser.add_argument("--width", type=float, default=7.0)
    parser.add_argument("--beside", action="append", default=[], metavar="GDS")
    parser.add_argument("--columns", type=int, default=3)
    parser.add_argument("--title")
    options = parser.parse_args(argv)
    if options.beside:
        if options.box:
            raise SystemExit("plot_core: --box draws one block, not a row")
        render_grid([options.gds, *options.beside], options.png, options.title, options.width, options.columns)
    else:
        window = db.DBox(*options.box) if options.box else None
        render(options.gds, options.png, window, options.width)
    print(f"plot_core: {options.png}")


if __name__ == "__main__":
    main(sys.argv[1:])
