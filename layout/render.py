# ============================================================================
# render.py  PNG view of a GDS file, run by klayout -zz
# ============================================================================
# klayout -zz -r layout/render.py -rd gds=IN.gds -rd png=OUT.png
#     [-rd layers=devices] [-rd width=W -rd height=H]

import pya

# ---------------------------------------------------------------- layers shown
# -rd layers=devices draws a transistor-level cell down to diffusion and poly.
ARRAY = [
    ((69, 20), 0x3060ff, "met2"),
    ((70, 20), 0x20a040, "met3"),
    ((89, 44), 0xe0a000, "capm"),
    ((71, 20), 0xd02020, "met4"),
    ((69, 44), 0x000000, "via2"),
    ((70, 44), 0x000000, "via3"),
]
DEVICES = [
    ((64, 20), 0xc8c8a0, "nwell"),
    ((65, 20), 0x40b040, "diff"),
    ((65, 44), 0x80a080, "tap"),
    ((66, 20), 0xd02020, "poly"),
    ((67, 20), 0xa060c0, "li1"),
    ((68, 20), 0x3060ff, "met1"),
    ((69, 20), 0x20b0c0, "met2"),
    ((70, 20), 0x909090, "met3"),
    ((89, 44), 0xe0a000, "capm"),
    ((71, 20), 0x604020, "met4"),
]
STYLES = {"array": (ARRAY, 5), "devices": (DEVICES, 3)}
SIZE = 1400

style, dither = STYLES[globals().get("layers", "array")]
width = int(globals().get("width", SIZE))
height = int(globals().get("height", SIZE))

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for (layer, datatype), colour, name in style:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither if layer in (64, 71) else 1
    view.insert_layer(view.end_layers(), properties)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
