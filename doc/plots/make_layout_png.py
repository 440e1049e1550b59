# ============================================================================
# make_layout_png.py    pictures of the drawn cells
# ============================================================================
# Run from the project root after `make layout`, with $PYTHON_EXE (the
# Python that has the klayout module): `make layout-png`.

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# cell and picture size in pixels
CELLS = {
    "cowbird_ota":       (900, 900),
    "cowbird_az_switch": (900, 900),
    "cowbird_pnp_array": (700, 700),
    "cowbird_res_array": (1600, 560),
}


def draw(gds, png, width, height):
    """Every level of the hierarchy in the kit's KLayout colours, on white."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    for cell, (width, height) in CELLS.items():
        gds = os.path.join("build/layout", cell + ".gds")
        if not os.path.exists(gds):
            sys.exit(f"error: {gds} is missing; run make layout first")
        draw(gds, os.path.join("doc/plots", f"layout_{cell}.png"), width, height)


if __name__ == "__main__":
    main()
