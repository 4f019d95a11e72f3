import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 700)
