# Generates doc/core_layout.png from build/gds/core.gds (run by klayout -zz -r layout/plot.py)
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
technology = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = pya.LayoutView()
view.load_layout(os.path.join(root, "build", "gds", "core.gds"), True)
view.load_layer_props(os.path.join(technology, "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Devices, metals and capacitor plates
shown = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "core_layout.png"), 900, 900)
