# ============================================================================
# cowbird_az_switch.py    offset-storage capacitor and auto-zero switches
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Schematic

NFET = "nfet_g5v0d10v5"

cell = Schematic("cowbird_az_switch", [("out", "inout"), ("inn", "inout"), ("ng", "inout"), ("a", "inout"),
                               ("b", "inout"), ("s1", "in"), ("s1_b", "in"), ("s2", "in"),
                               ("s2_b", "in"), ("s3", "in"), ("s3_b", "in"), ("s4", "in"),
                               ("s4_b", "in"), ("vss", "inout")],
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

# In the whole macro S1 leaves about 0.2 mV on C_os without a dummy and the
# 0.83-size dummy overshoots to +0.13 mV, so the dummy is the smallest device.
cell.add(NFET, "MS1", ["out", "s1", "inn", "vss"], W=0.6, L=0.5, note="small, its charge lands on C_os")
cell.add(NFET, "MS1D", ["inn", "s1_b", "inn", "vss"], W=0.42, L=0.5, note="dummy, 0.7 of S1, leaves +0.07 mV")

# S2 opens as S3 closes. Their plate-side charges cancel, but without dummies
# the A and B sides step 15 mV apart, the error amplifier follows the step
# through S4 as it closes, and VREF dips 3 mV.
cell.add(NFET, "MS2", ["plate", "s2", "a", "vss"], W=1, L=0.5, note="plate to A, about 10 kOhm on")
cell.add(NFET, "MS2D", ["a", "s2_b", "a", "vss"], W=0.6, L=0.5, note="dummy on A, 0.6 of S2 from the whole macro")

# ----------------------------------------------------------------------------
# Amplify switches
# ----------------------------------------------------------------------------

cell.add(NFET, "MS3", ["plate", "s3", "b", "vss"], W=1, L=0.5, note="plate to B, about 10 kOhm on")
cell.add(NFET, "MS3D", ["b", "s3_b", "b", "vss"], W=0.6, L=0.5, note="dummy on B, as for S2")

# output to the hold node, dummy as for S1
cell.add(NFET, "MS4", ["out", "s4", "ng", "vss"], W=0.6, L=0.5, note="small, its charge lands on C_hold")
cell.add(NFET, "MS4D", ["ng", "s4_b", "ng", "vss"], W=0.42, L=0.5, note="dummy, smallest device, as for S1")

cell.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
