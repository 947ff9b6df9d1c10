# ============================================================================
# render.py  PNG view of a GDS file, run by klayout -zz
# ============================================================================
# klayout -zz -r layout/render.py -rd gds=IN.gds -rd png=OUT.png

import pya

# ---------------------------------------------------------------- layers shown
STYLE = [
    ((69, 20), 0x3060ff, "met2"),
    ((70, 20), 0x20a040, "met3"),
    ((89, 44), 0xe0a000, "capm"),
    ((71, 20), 0xd02020, "met4"),
    ((69, 44), 0x000000, "via2"),
    ((70, 44), 0x000000, "via3"),
]
SIZE = 1400

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for (layer, datatype), colour, name in STYLE:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5 if layer == 71 else 1
    view.insert_layer(view.end_layers(), properties)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, SIZE, SIZE)
