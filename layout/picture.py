# Picture of the channel layout for the documents, under klayout -zz
import os

import pya

GDS = "build/layout/channel.gds"
PICTURE = "doc/images/channel_layout.png"

# layer, colour, dither pattern
STYLE = [
    ((31, 0), 0xd8e8d0, 0),
    ((1, 0), 0x40a040, 0),
    ((14, 0), 0xe0c060, 5),
    ((5, 0), 0xd03030, 0),
    ((8, 0), 0x3070e0, 0),
    ((10, 0), 0xa040c0, 0),
    ((30, 0), 0x20b0b0, 0),
]

view = pya.LayoutView()
view.load_layout(GDS, False)
view.clear_layers()
layout = view.active_cellview().layout()
for (layer, datatype), colour, dither in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PICTURE), exist_ok=True)
view.save_image_with_options(PICTURE, 1000, 1000, 0, 0, 0, pya.DBox(), False)
