# ============================================================================
# az_switch.py    offset-storage capacitor and auto-zero switches
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Schematic

NFET = "nfet_g5v0d10v5"

cell = Schematic("az_switch", [("out", "inout"), ("inn", "inout"), ("ng", "inout"), ("a", "inout"),
                               ("b", "inout"), ("s1", "in"), ("s1_b", "in"), ("s2", "in"),
                               ("s3", "in"), ("s4", "in"), ("s4_b", "in"), ("vss", "inout")],
                 "offset storage and auto-zero switches")

# ----------------------------------------------------------------------------
# Offset storage
# ----------------------------------------------------------------------------

# four equal plates, 5.2 pF at the low cap corner
for index in range(4):
    cell.add("cap_mim_m3_1", f"COS{index}", ["inn", "plate"], W=27, L=27,
             note="quarter of C_os, top plate on inn")

# ----------------------------------------------------------------------------
# Zeroing switches
# ----------------------------------------------------------------------------

# A 5 ns opening edge sends about 80 % of the channel charge to the large
# capacitor, so each dummy is sized to 0.83 of its switch rather than half.
cell.add(NFET, "MS1", ["out", "s1", "inn", "vss"], W=0.6, L=0.5, note="small, its charge lands on C_os")
cell.add(NFET, "MS1D", ["inn", "s1_b", "inn", "vss"], W=0.5, L=0.5, note="dummy, 0.83 of S1 to match the charge split")

# Plate switches need no dummy. Their charge lands on the plate, which is
# driven again before the charge on inn is used.
cell.add(NFET, "MS2", ["plate", "s2", "a", "vss"], W=1, L=0.5, note="plate to A, about 10 kOhm on")

# ----------------------------------------------------------------------------
# Amplify switches
# ----------------------------------------------------------------------------

cell.add(NFET, "MS3", ["plate", "s3", "b", "vss"], W=1, L=0.5, note="plate to B, about 10 kOhm on")

# output to the hold node, dummy as for S1
cell.add(NFET, "MS4", ["out", "s4", "ng", "vss"], W=0.6, L=0.5, note="small, its charge lands on C_hold")
cell.add(NFET, "MS4D", ["ng", "s4_b", "ng", "vss"], W=0.5, L=0.5, note="dummy, 0.83 of S4 to match the charge split")

cell.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
