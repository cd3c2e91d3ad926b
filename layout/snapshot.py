# PNG of a layout with the kit's layer colours, run as
#   klayout -zz -r layout/snapshot.py -rd gds=LAYOUT.gds -rd png=OUT.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
