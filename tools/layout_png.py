"""Renders a GDS cell to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 900


def main(gds, png):
    if not os.path.isfile(gds):
        print(f"layout_png: no such file {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1 or layout.cell(tops[0].cell_index()).bbox().empty():
        print(f"layout_png: {gds} needs exactly one top cell with shapes", file=sys.stderr)
        return 1

    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        print(f"layout_png: nothing written to {png}", file=sys.stderr)
        return 1
    print(f"layout_png: {tops[0].name} written to {png}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: layout_png.py CELL.gds CELL.png", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
