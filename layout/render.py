# Generates doc/sh_core_layout.png from the drawn core: make picture
# (klayout -zz -r layout/render.py -rd gds=build/gds/sh_core.gds -rd png=doc/sh_core_layout.png).

import os

import pya

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
HEIGHT = 900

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
# the extent of the drawn shapes alone, since whether text labels count toward a
# cell's bounding box depends on the KLayout set-up
layout = view.active_cellview().layout()
cell = view.active_cellview().cell
box = pya.DBox()
for layer_number, datatype in SHOWN:
    index = layout.find_layer(layer_number, datatype)
    if index is None:
        continue
    shapes = cell.begin_shapes_rec(index)
    shapes.shape_flags = pya.Shapes.SAll & ~pya.Shapes.STexts
    while not shapes.at_end():
        box += shapes.shape().dbbox().transformed(shapes.dtrans())
        shapes.next()
if box.empty():
    raise RuntimeError(f"{gds} holds no drawn shapes on the layers shown")
view.zoom_box(box.enlarged(1.0, 1.0))
width = int(HEIGHT * (box.width() + 2.0) / (box.height() + 2.0))
view.save_image(png, width, HEIGHT)
