"""Draw doc/array_layout.png from the array's GDS with KLayout's layout view and the
kit's layer colours: the whole array above, one corner enlarged below (left dummy cell,
the first MSB cell, the spine, the data-line and VCAS ends).

Usage: $PYTHON_EXE scripts/array_png.py GDS PNG
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

W, H_TOP, H_ZOOM = 1200, 330, 600


def view_of(gds):
    v = lay.LayoutView()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-visible", "true")
    v.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        v.load_layer_props(lyp)
    v.max_hier()
    return v


def main(gds, png):
    v = view_of(gds)
    v.zoom_fit()
    top = v.get_pixels(W, H_TOP)
    v.zoom_box(db.DBox(-15.0, -6.0, 40.0, 34.0))
    zoom = v.get_pixels(W, H_ZOOM)
    out = lay.PixelBuffer(W, H_TOP + H_ZOOM + 4)
    out.fill(0xff000000)
    for y in range(H_TOP):
        for x in range(W):
            out.set_pixel(x, y, top.pixel(x, y))
    for y in range(H_ZOOM):
        for x in range(W):
            out.set_pixel(x, y + H_TOP + 4, zoom.pixel(x, y))
    out.write_png(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
