# Controller layout picture
# This script generates doc/ctrl_layout.png from build/flow, the output of flow/run.sh.

import os
import pya

GDS = "build/flow/results/ihp-sg13g2/coblin_ctrl/base/6_final.gds"
PNG = "doc/ctrl_layout.png"
LAYERS = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/ihp-sg13g2/sg13g2.lyp")

# load the layout with the platform's layer colours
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
view.save_image(PNG, 400, 400)
print(f"plot: wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
