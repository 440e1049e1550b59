# ============================================================================
# cowbird_pnp_array.py    1:8 pnp_05v5 array with dummy ring schematic
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Schematic

cell = Schematic("cowbird_pnp_array", [("e1", "inout"), ("e8", "inout"), ("vss", "inout")],
                 "Q1 centre, Q8 around it, dummy ring")

# Q1 in the centre of the 3 x 3 core
cell.add("pnp_05v5", "Q1", ["vss", "vss", "e1"], note="unit diode of leg A")

# Q8 around it
for index in range(8):
    cell.add("pnp_05v5", f"Q8_{index}", ["vss", "vss", "e8"], note="eight units of leg B, ln8 sets the PTAT term" if index == 0 else "")

# ring of dummies, 5 x 5 less the core
for index in range(16):
    cell.add("pnp_05v5", f"QD{index}", ["vss", "vss", "vss"], note="edge dummy, shorted" if index == 0 else "")

cell.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
