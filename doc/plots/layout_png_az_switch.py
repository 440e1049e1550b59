# ============================================================================
# layout_png_az_switch.py    picture of the drawn cowbird_az_switch
# ============================================================================

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GDS = os.path.join(ROOT, "build/layout/cowbird_az_switch.gds")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
OUTPUT = os.path.join(ROOT, "doc/plots/layout_cowbird_az_switch.png")

if not os.path.exists(GDS):
    sys.exit(f"error: {GDS} is missing, run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(OUTPUT, 900, 900)
print(f"wrote {OUTPUT}")
