"""Writes core_layout.png, a picture of the drawn core, from build/layout/sbdi_core.gds."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(os.path.dirname(here))
gds = os.path.join(root, "build", "layout", "sbdi_core.gds")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.exists(gds):
    sys.exit(f"core_layout.py: {gds} is missing; run make layout first")

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# the implant and marker layers hide the devices, so only wells, diffusion, poly, metals and the MIM are shown
shown = {(64, 20), (64, 18), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
entry = view.begin_layers()
while not entry.at_end():
    node = entry.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    entry.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(os.path.join(here, "core_layout.png"), 1000, 340)
print("core_layout.png written")
