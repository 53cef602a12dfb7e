# Layout image of oma_core

import os

import pya

WIDTH = 1400
HEIGHT = 300

# Show the wiring and device layers with the kit's colours
SHOWN = {
    (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0),
    (31, 0), (49, 0), (50, 0), (66, 0), (67, 0), (126, 0), (128, 0), (36, 0),
}

layer_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "sg13g2.lyp")

# Turn the strip on its side, so that its bottom edge is at the left
layout = pya.Layout()
layout.read(input)
strip = layout.top_cell()
turned = layout.create_cell("oma_core_turned")
turned.insert(pya.CellInstArray(strip.cell_index(), pya.Trans(pya.Trans.R270)))

view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).set_cell_name("oma_core_turned")
view.load_layer_props(layer_file)
view.max_hier()

# Hide everything but the shown layers
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_layer_properties(layers, node)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(output, WIDTH, HEIGHT)
size = os.path.getsize(output)
print(f"oma_core_image: wrote {output} ({size // 1024} kB)")
if size > 300 * 1024:
    raise SystemExit("oma_core_image: image is over 300 kB")
