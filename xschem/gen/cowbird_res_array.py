# ============================================================================
# cowbird_res_array.py    res_high_po strings of the bandgap core schematic
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Schematic

COARSE = dict(W=1.41, L=50)  # about 11.9 kOhm a segment
FINE = dict(W=1.41, L=4)     # about 1.15 kOhm, 2.3 mV of VREF a step

R1_SEGMENTS = 5
R2_SEGMENTS = 52             # R2/R1 sets the temperature coefficient
R3B_SEGMENTS = 43            # coarse part below the fine section
FINE_SEGMENTS = 16
TAP = 10                     # fine segments below vbg, chosen at tt
R3A_SEGMENTS = 2

cell = Schematic("cowbird_res_array", [("a", "inout"), ("b", "inout"), ("e8", "inout"), ("top", "inout"),
                               ("vbg", "out"), ("vss", "inout")],
                 "R1, R2a, R2b and the tapped R3 string")


def string(prefix, first, last, count, size, note, nets=None):
    """count segments in series from first to last; nets names the inner nodes."""
    nodes = [first] + (nets or [f"{prefix.lower()}_{index}" for index in range(1, count)]) + [last]
    for index in range(count):
        cell.add("res_high_po", f"{prefix}_{index}", [nodes[index], nodes[index + 1], "vss"],
                 note=note if index == 0 else "", **size)


# PTAT resistor
string("R1", "b", "e8", R1_SEGMENTS, COARSE, "R1, about 59 kOhm")

# CTAT resistors
string("R2A", "a", "vss", R2_SEGMENTS, COARSE, "R2a, about 630 kOhm")
string("R2B", "b", "vss", R2_SEGMENTS, COARSE, "R2b, equal to R2a")

# output string: R3a, fine section with the tap, R3b
fine = [f"f_{index}" for index in range(FINE_SEGMENTS + 1)]
fine[TAP] = "vbg"
string("R3A", "top", fine[-1], R3A_SEGMENTS, COARSE, "headroom above the fine section")
for index in range(FINE_SEGMENTS):
    cell.add("res_high_po", f"RF_{index}", [fine[index + 1], fine[index], "vss"],
             note="fine tap section" if index == 0 else "", **FINE)
string("R3B", fine[0], "vss", R3B_SEGMENTS, COARSE, "R3b, about 500 kOhm")

cell.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
