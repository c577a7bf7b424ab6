#!/usr/bin/env python3
# ==============================================================================
# layout_png.py  renders a GDS cell to a PNG
# ==============================================================================
"""Usage: layout_png.py GDS CELL PNG [WIDTH_PX [X0 Y0 X1 Y1]], window in um."""

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    # layer, datatype, name, colour
    (64, 20, "nwell", "#c0c0c0"),
    (65, 20, "diff", "#40a040"),
    (65, 44, "tap", "#a0a040"),
    (66, 20, "poly", "#d03030"),
    (66, 44, "licon", "#202020"),
    (67, 20, "li1", "#a040c0"),
    (67, 44, "mcon", "#202020"),
    (68, 20, "met1", "#4060e0"),
    (68, 44, "via", "#202020"),
    (69, 20, "met2", "#e0a020"),
]


def main():
    gds, cell, png = sys.argv[1:4]
    width = int(sys.argv[4]) if len(sys.argv) > 4 else 1000
    window = [float(value) for value in sys.argv[5:9]]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    view.select_cell(view.cellview(index).layout().cell(cell).cell_index(), index)
    for layer, datatype, name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5 if layer in (64, 68, 69) else 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = db.DBox(*window) if window else view.cellview(index).cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px, {box.width():.2f} x {box.height():.2f} um", file=sys.stderr)


if __name__ == "__main__":
    main()
