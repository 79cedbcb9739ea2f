"""Draws a GDS into a PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LAYERS = "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Drawing layers worth seeing; the rest (implants, markers, text) only clutter a small picture
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (49, 0), (50, 0),
         (66, 0), (67, 0), (125, 0), (126, 0), (36, 0), (128, 0), (33, 0)}

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(os.environ["PDK_ROOT"] + LAYERS)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()
cell = view.cellview(0).layout().top_cell()
box = cell.dbbox().enlarged(2.0, 2.0)
view.save_image_with_options(png, width, int(width * box.height() / box.width()), 0, 2, 0, box, False)
