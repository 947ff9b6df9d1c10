# ============================================================================
# render.py  PNG view of a GDS file, run by klayout -zz
# ============================================================================
# klayout -zz -r layout/render.py -rd gds=IN.gds -rd png=OUT.png
# [-rd layers=devices] [-rd size=PIXELS]

import pya

# ---------------------------------------------------------------- layers shown
# Drawn in this order, so each layer hides the ones before it.
STYLES = {
    "array": [
        ((69, 20), 0x3060ff, "met2"),
        ((70, 20), 0x20a040, "met3"),
        ((89, 44), 0xe0a000, "capm"),
        ((71, 20), 0xd02020, "met4"),
        ((69, 44), 0x000000, "via2"),
        ((70, 44), 0x000000, "via3"),
    ],
    "devices": [
        ((65, 20), 0x30b030, "diff"),
        ((66, 20), 0xd02020, "poly"),
        ((67, 20), 0xa060d0, "li1"),
        ((68, 20), 0x3060ff, "met1"),
        ((69, 20), 0xe07000, "met2"),
        ((70, 20), 0x20a0a0, "met3"),
        ((89, 44), 0xe0c000, "capm"),
        ((71, 20), 0x806040, "met4"),
    ],
}

try:
    STYLE = STYLES[layers]
except NameError:
    STYLE = STYLES["array"]
try:
    SIZE = int(size)
except NameError:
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
    if STYLE is STYLES["devices"]:
        properties.dither_pattern = 1 if layer in (65, 66, 89) else 9
    else:
        properties.dither_pattern = 5 if layer == 71 else 1
    view.insert_layer(view.end_layers(), properties)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# a tall cell keeps its aspect, the array its square
box = view.active_cellview().cell.dbbox()
height = SIZE if STYLE is STYLES["array"] else round(SIZE * box.height() / box.width())
view.save_image(png, SIZE, height)
