"""Render the drawn core to doc/sh_core_layout.png.

Run as: klayout -zz -r layout/render.py -rd gds=build/gds/sh_core.gds -rd png=doc/sh_core_layout.png
(make layout does this after drawing the core).
"""

import os

import pya

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.zoom_fit()
view.save_image(png, 900, 900)
