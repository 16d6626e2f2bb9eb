# Attenuator layout picture
# This script generates doc/atten_layout.png from build/layout/atten.gds.

import os
import pya

GDS = "build/layout/atten.gds"
PNG = "doc/atten_layout.png"
COLOURS = {"lyp": os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")}

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(COLOURS["lyp"])
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide the fill patterns that blur at this scale
for layer in view.each_layer():
    layer.dither_pattern = 1
    layer.transparent = True

# Write the picture
view.zoom_fit()
view.save_image(PNG, 640, 640)
print(f"plot: wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
