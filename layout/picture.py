# KLayout macro: a small PNG of the integrator layout
import os

import pya

source, target = os.environ["LAYOUT_GDS"], os.environ["LAYOUT_PNG"]
view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(target, 420, 900)
