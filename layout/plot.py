# Layout picture
# This script generates a layout picture in doc/: by default doc/atten_layout.png from
# build/layout/atten.gds, or the GDS, layer file, picture and size given with -rd gds=, lyp=, png=
# and size=.

import os
import pya

KIT_LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
settings = globals()
GDS = settings.get("gds", "build/layout/atten.gds")
PNG = settings.get("png", "doc/atten_layout.png")
LAYERS = settings.get("lyp", KIT_LAYERS)
SIZE = int(settings.get("size", "640"))

# load the layout with its layer colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Draw the layers as outlines with a light fill, because solid fills hide the routing at this scale.
for layer in view.each_layer():
    layer.dither_pattern = 1
    layer.transparent = True

# write the picture
view.zoom_fit()
view.save_image(PNG, SIZE, SIZE)
print(f"plot: wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
