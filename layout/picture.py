"""Nitcur core layout picture"""

import os

import pya

# source and output come from the command line (klayout -rd)
source = globals().get("source", "build/layout/nitcur_core.gds")
picture = globals().get("picture", "doc/layout.png")
colours = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# open the core with the kit's colours
print(f"picture: reading {source}", flush=True)
view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide the kit's markers (TEXT, Substrate, HeatTrans, HeatRes, EXTBlock, PolyRes), which cover the drawing
hidden = {63, 40, 51, 52, 111, 128}
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    if properties.source_layer in hidden:
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()

# write a small picture of the whole cell
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1200
view.save_image_with_options(picture, width, round(width * box.height() / box.width()), 0, 0, 0, pya.DBox(), False)
print(f"picture: wrote {picture} ({os.path.getsize(picture) // 1024} kB)", flush=True)
