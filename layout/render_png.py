# Generates doc/comparator_layout.png from the built layout (make layout-png)
import os

import pya

gds = globals().get("gds", "build/layout/comparator.gds")
png = globals().get("png", "doc/comparator_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 600)
