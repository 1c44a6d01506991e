import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# layer, colour and fill pattern, from the bottom up
styles = [
    ((64, 20), 0x9ec5e8, 1),   # nwell
    ((65, 20), 0x3cb371, 0),   # diffusion
    ((65, 44), 0x3cb371, 0),   # tap
    ((66, 20), 0xd9343a, 0),   # poly
    ((67, 20), 0x8a5ac2, 0),   # li1
    ((68, 20), 0x2f6fd6, 0),   # met1
    ((69, 20), 0xe08a1e, 0),   # met2
    ((70, 20), 0x8c8c8c, 0),   # met3
    ((71, 20), 0x2aa198, 0),   # met4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, pattern in styles:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
box = view.cellview(index).layout().top_cell().dbbox()
view.save_image(png, 300, round(300 * box.height() / box.width()))
