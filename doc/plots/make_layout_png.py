# ============================================================================
# make_layout_png.py    picture of a built layout
# ============================================================================
# $PYTHON_EXE doc/plots/make_layout_png.py GDS PNG [WIDTH HEIGHT]
# Draws the GDS with the kit's KLayout layer colours, every level of the
# hierarchy shown, as `klayout -zz` would with pya.LayoutView.

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(argv):
    if len(argv) not in (3, 5):
        sys.exit("usage: make_layout_png.py GDS PNG [WIDTH HEIGHT]")
    gds, png = argv[1], argv[2]
    width, height = (int(argv[3]), int(argv[4])) if len(argv) == 5 else (1000, 1000)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
