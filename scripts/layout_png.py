import os

import pya

SOURCE = os.environ.get("GDS", "build/gds/weald_slice.gds")
OUTPUT = os.environ.get("PNG", "doc/weald_slice_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# the plates hide everything under them, so they are drawn as outlines
for layer in view.each_layer():
    if layer.source_layer in (67, 126, 36, 129) or layer.source_layer in (51, 52, 63, 40):
        layer.dither_pattern = 1
    if layer.source_layer in (129, 51, 52, 63, 40, 32):
        layer.visible = False

view.zoom_fit()
view.save_image(OUTPUT, 900, 700)
print(f"{OUTPUT}: {os.path.getsize(OUTPUT)} bytes")
