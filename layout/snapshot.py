# Generates doc/CELL_layout.png for each drawn cell from the GDS in
# build/layout. Run from the project root: klayout -zz -r layout/snapshot.py
import os

import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width = 1200

for cell in ("gs_ota", "gs_cmfb", "gs_bias"):
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = min(1200, round(width * box.height() / box.width()))
    view.save_image(f"doc/{cell}_layout.png", width, height)
