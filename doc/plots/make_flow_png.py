# ============================================================================
# make_flow_png.py    picture of the routed sequencer
# ============================================================================
# Run from the project root after `make flow`, with $PYTHON_EXE (the Python
# that has the klayout module): `make flow-png`.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from make_layout_png import draw

GDS = "build/flow/results/sky130hd/sequencer/base/6_final.gds"
PNG = "doc/plots/flow_sequencer.png"


def main():
    if not os.path.exists(GDS):
        sys.exit(f"error: {GDS} is missing; run make flow first")
    draw(GDS, PNG, 700, 700)


if __name__ == "__main__":
    main()
