"""Draw doc/array_layout.png from build/gds/vetiq_array.gds with KLayout's layout view
and the kit's layer colours ($PYTHON_EXE scripts/array_png.py GDS PNG [x1 y1 x2 y2])."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
if len(sys.argv) == 7:
    import klayout.db as db
    view.zoom_box(db.DBox(*map(float, sys.argv[3:7])))
else:
    view.zoom_fit()
view.save_image(png, int(os.environ.get("PNG_W", "1600")), int(os.environ.get("PNG_H", "420")))
