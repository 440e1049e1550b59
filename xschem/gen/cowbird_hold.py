# ============================================================================
# cowbird_hold.py    native sink, degeneration and hold capacitor schematic
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Schematic

cell = Schematic("cowbird_hold", [("ng", "inout"), ("pg", "inout"), ("pd", "in"), ("vss", "inout")],
                 "master sink with C_hold")

# master sink
cell.add("nfet_05v0_nvt", "MN", ["pg", "ng", "src", "vss"], W=10, L=4, note="native, 0.3 V of Vgs at 8.8 uA")
for index in range(3):
    cell.add("res_high_po", f"RS{index}", ["src" if index == 0 else f"rs_{index}", f"rs_{index + 1}" if index < 2 else "vss", "vss"],
             W=1.41, L=50, note="Rs 36 kOhm puts ng near VBE" if index == 0 else "")

# hold capacitor, about 8 pF
for index in range(4):
    cell.add("cap_mim_m3_1", f"CH{index}", ["ng", "vss"], W=32, L=32, note="C_hold, sets loop crossover" if index == 0 else "")

# power-down
cell.add("nfet_g5v0d10v5", "MPD", ["ng", "pd", "vss", "vss"], W=0.42, L=1, note="discharges ng")

# ----------------------------------------------------------------------------
# Estimated wire loads
# ----------------------------------------------------------------------------
cell.wire("ng", 13)  # across the four C_hold plates, about 130 um

cell.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
