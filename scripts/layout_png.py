"""Render a small PNG of a GDS layout with the kit's KLayout layer colours.

Usage: $PYTHON_EXE scripts/layout_png.py LAYOUT.gds CELL OUT.png [WIDTH_PX]

Run by `make layout-png`; the PNG it writes (doc/vref_core_layout.png) is committed with this script as
its generator. Only the drawing layers that show the floor plan are kept (wells, diffusion, poly, the
resistor implant, li and metal 1..4), so the picture stays small.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype pairs drawn: nwell, diff, tap, poly, rpm, li1, met1, met2, met3, met4
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (86, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def main(argv):
    if len(argv) < 4:
        sys.exit("usage: layout_png.py LAYOUT.gds CELL OUT.png [WIDTH_PX]")
    gds, cell, out = argv[1], argv[2], argv[3]
    width = int(argv[4]) if len(argv) > 4 else 700
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png.py: no layout {gds}")
    if not os.path.isfile(lyp):
        sys.exit(f"layout_png.py: no layer properties {lyp}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    ly = view.cellview(0).layout()
    top = ly.cell(cell)
    if top is None:
        sys.exit(f"layout_png.py: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), 0)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(round(width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.save_image(out, width, height)
    print(f"{out}: {cell}, {box.width():.1f} x {box.height():.1f} um, {width} x {height} px")


if __name__ == "__main__":
    main(sys.argv)
