"""Picture of the array layout: python3 layout/plot.py GDS PNG"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# Fill and implant layers hide the wiring at this scale
layout = view.cellview(0).layout()
hidden = {(1, 20), (5, 20), (7, 0), (14, 0), (31, 0), (29, 0), (44, 0), (6, 0)}
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in hidden:
        node.visible = False

view.zoom_fit()
view.save_image(png, 1000, 820)
