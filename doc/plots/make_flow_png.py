# ============================================================================
# make_flow_png.py    picture of the routed sequencer
# ============================================================================
# Run from the project root after `make flow`, with $PYTHON_EXE (the Python
# that has the klayout module): `make flow-png`.

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
GDS = "build/flow/results/sky130hd/sequencer/base/6_final.gds"
PNG = "doc/plots/flow_sequencer.png"


def main():
    if not os.path.exists(GDS):
        sys.exit(f"error: {GDS} is missing; run make flow first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 700, 700)


if __name__ == "__main__":
    main()
