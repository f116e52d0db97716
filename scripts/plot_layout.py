#!/usr/bin/env python3
"""Draw the bank's GDS as a small PNG, one colour a layer, with the port labels and a title that
names the run.

Run with the project's Python, which has the klayout module and matplotlib (requirements.txt):
    python3 scripts/plot_layout.py build/layout/vco_bank.gds doc/img/bank_layout.png "make layout, tree of 1234abc"
"""
import argparse
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

# IHP SG13G2 layer numbers, drawn from the bottom up; MIM and TopMetal on top so the bank's structure shows.
LAYERS = [
    ("Activ", 1, 0, "#2e8b57"),
    ("GatPoly", 5, 0, "#d62728"),
    ("PolyRes", 128, 0, "#ff7f0e"),
    ("Metal1", 8, 0, "#1f77b4"),
    ("Metal2", 10, 0, "#9467bd"),
    ("Metal3", 30, 0, "#8c564b"),
    ("Metal4", 50, 0, "#e377c2"),
    ("Metal5", 67, 0, "#7f7f7f"),
    ("MIM", 36, 0, "#bcbd22"),
    ("TopMetal1", 126, 0, "#17becf"),
    ("TopMetal2", 134, 0, "#ffd700"),
]
TEXT_LAYERS = [(126, 25), (134, 25), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("run", help="what made the GDS, for the title")
    parser.add_argument("--height", type=int, default=900, help="pixels")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except Exception as error:  # klayout raises its own RuntimeError subclasses
        print(f"plot_layout: cannot read {args.gds}: {error}", file=sys.stderr)
        return 1
    top = layout.top_cell()
    if top is None:
        print(f"plot_layout: {args.gds} has no top cell", file=sys.stderr)
        return 1

    # Only the top cell's labels are drawn: the device cells' own pin names would hide the drawing.
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for layer in layout.layer_indexes():
                texts = [shape for shape in cell.shapes(layer).each(db.Shapes.STexts)]
                for shape in texts:
                    cell.shapes(layer).erase(shape)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "2")
    index = view.show_layout(layout, True)
    view.max_hier()
    view.clear_layers()
    for name, number, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    for number, datatype in TEXT_LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    box = top.dbbox()
    frame = box.enlarged(0.04 * box.width(), 0.02 * box.height())   # room for the port labels
    view.zoom_box(frame)
    width = max(1, round(args.height * frame.width() / frame.height()))

    # TITLE
    # KLayout draws the layout alone; matplotlib sets it under a title that fits the picture.
    with tempfile.TemporaryDirectory() as folder:
        drawing = Path(folder) / "layout.png"
        view.save_image(str(drawing), width, args.height)
        pixels = image.imread(drawing)
    dpi = 100
    figure = plt.figure(figsize=(max(width, 360) / dpi, (args.height + 50) / dpi), dpi=dpi)
    axis = figure.add_axes([0, 0, 1, args.height / (args.height + 50)])
    axis.imshow(pixels)
    axis.axis("off")
    figure.suptitle(f"{top.name}, {box.width():.1f} x {box.height():.1f} um\n{args.run}", fontsize=8, y=0.995)
    figure.savefig(args.output, dpi=dpi)
    plt.close(figure)
    print(f"plot_layout: {top.name} {box.width():.1f} x {box.height():.1f} um from {args.run}, wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
