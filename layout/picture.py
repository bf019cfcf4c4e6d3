"""Draw a layout's GDS to a small PNG with KLayout's own layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def draw(gds, png, width=800, height=800):
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout at {gds}")
    if not os.path.isfile(LAYER_PROPERTIES):
        raise SystemExit(f"no layer properties at {LAYER_PROPERTIES}")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    if not os.path.isfile(png):
        raise SystemExit(f"KLayout wrote no picture at {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: picture.py LAYOUT.gds PICTURE.png")
    draw(sys.argv[1], sys.argv[2])
