# Generates doc/CELL_layout.png for every leaf drawn in build/layout, or for the cells named
# in $CELLS. Run from the project root: klayout -zz -r layout/snapshot.py
import glob
import os

import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
size = 1200

drawn = sorted(os.path.basename(path)[:-4] for path in glob.glob("build/layout/gs_*.gds")
               if not path.endswith("_keepout.gds"))
for cell in os.environ.get("CELLS", " ".join(drawn)).split():
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    scale = size / max(box.width(), box.height())
    view.save_image(f"doc/{cell}_layout.png", round(box.width() * scale), round(box.height() * scale))
