"""Writes core_layout.png and row_layout.png, pictures of the drawn core and row, from build/layout."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(os.path.dirname(here))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# the implant and marker layers hide the devices, so only wells, diffusion, poly, metals and the MIM are shown
shown = {(64, 20), (64, 18), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def picture(cell, name, width):
    gds = os.path.join(root, "build", "layout", f"{cell}.gds")
    if not os.path.exists(gds):
        sys.exit(f"layouts.py: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        entry.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # the picture keeps the cell's aspect ratio
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(120, round(width * box.height() / box.width()))
    view.save_image(os.path.join(here, name), width, height)
    print(f"{name} written")


picture("sbdi_core", "core_layout.png", 1000)
picture("sbdi_row", "row_layout.png", 1000)
