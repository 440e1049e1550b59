# ============================================================================
# layout_png_arrays.py    pictures of the drawn pnp and resistor arrays
# ============================================================================
# Run from the project root after `make layout`, with $PYTHON_EXE.

import os

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# cell and picture size in pixels
CELLS = {
    "cowbird_pnp_array": (700, 700),
    "cowbird_res_array": (1600, 560),
}

for cell, (width, height) in CELLS.items():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(os.path.join("build/layout", cell + ".gds"), True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join("doc/plots", f"layout_{cell}.png"), width, height)
