"""Renders build/gds/CELL.gds to doc/CELL_layout.png with KLayout's layout view.

Usage: $PYTHON_EXE tools/layout_png.py CELL [WIDTH]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# DRAWN LAYERS AND COLOURS
# Only the layers a reader needs to follow the wiring; markers and implants are left out.
LAYERS = {
    (1, 0): ("Activ", 0x00C000),
    (5, 0): ("GatPoly", 0xD02020),
    (8, 0): ("Metal1", 0x4060FF),
    (10, 0): ("Metal2", 0xC0A000),
    (30, 0): ("Metal3", 0x20B0B0),
    (50, 0): ("Metal4", 0xB040C0),
    (67, 0): ("Metal5", 0x808080),
    (126, 0): ("TopMetal1", 0xE08040),
    (28, 0): ("SalBlock", 0x606060),
    (31, 0): ("NWell", 0x909040),
}


def render(cell, width):
    source = os.path.join("build", "gds", f"{cell}.gds")
    target = os.path.join("doc", f"{cell}_layout.png")
    if not os.path.isfile(source):
        raise SystemExit(f"layout_png: {source} does not exist; run make layouts first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"layout_png: {source} has no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (layer, datatype), (name, colour) in LAYERS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(target, width, height)
    print(f"layout_png: wrote {target} ({os.path.getsize(target) // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: layout_png.py CELL [WIDTH]")
    render(sys.argv[1], int(sys.argv[2]) if len(sys.argv) == 3 else 2400)
