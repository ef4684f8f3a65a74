#!/usr/bin/env python3
# Generates doc/layout_core.png from build/gds: the drawn core cells side by side
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["ldo_filter", "ldo_trimdac", "ldo_a1", "ldo_a2"]
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
OUT = os.path.join(ROOT, "doc", "layout_core.png")

# drawing layers shown; implants, markers, pins and labels are left out to keep the picture legible
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
GAP = 10.0
WIDTH = 1400


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")

    # cells in a row, bottoms aligned, their names below on a text layer
    x = 0.0
    names = layout.layer(235, 0)
    for name in CELLS:
        source = db.Layout()
        source.read(os.path.join(ROOT, "build", "gds", name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        label = db.DText(name, x + box.width() / 2, -4.0)
        label.halign = db.HAlign.HAlignCenter
        top.shapes(names).insert(label)
        x += box.width() + GAP

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "3")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.load_layer_props(PROPERTIES)
    view.add_missing_layers()
    # solid fills, with diffusion, taps and MIM as outlines over the layers they sit on
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        shown = (node.source_layer, node.source_datatype) in SHOWN or node.source_layer == 235
        node.visible = shown
        node.dither_pattern = 1 if node.source_layer in (65, 89) else 0
        layers.next()
    view.max_hier()
    box = top.dbbox().enlarged(3.0, 3.0)
    view.save_image_with_options(OUT, WIDTH, round(WIDTH * box.height() / box.width()), 0, 0, 0, box, False)
    print("wrote", OUT, os.path.getsize(OUT), "bytes")


if __name__ == "__main__":
    sys.exit(main())
