# ============================================================================
# cowbird_core_mirror.py    PMOS mirror of the bandgap core schematic
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Schematic

cell = Schematic("cowbird_core_mirror",
                 [("vdda", "inout"), ("vss", "inout"), ("pg", "inout"), ("a", "out"), ("b", "out"),
                  ("out", "out"), ("nbias", "out"), ("pd", "in"), ("pd_b", "in")],
                 "master, legs A, B, out and bias leg")

UNIT = dict(W=12, L=20)  # two in series: 480 um2 a unit, 0.7 V overdrive at 2.2 uA


def unit(name, drain, note=""):
    middle = f"{name.lower()}_mid"
    cell.add("pfet_g5v0d10v5", f"{name}A", [drain, "pg", middle, "vdda"], note=note, **UNIT)
    cell.add("pfet_g5v0d10v5", f"{name}B", [middle, "pg", "vdda", "vdda"], **UNIT)


# master, four units on the gate line
for index in range(4):
    unit(f"MM{index}", "pg", note="master unit, 4x leg current sets the gate-line pole" if index == 0 else "")

# legs
unit("MLA", "a", note="leg A unit")
unit("MLB", "b", note="leg B unit")
unit("MLO", "out", note="output leg unit")

# bias leg, about 0.5 uA into the nbias diode
cell.add("pfet_g5v0d10v5", "MBP", ["nbias", "pg", "vdda", "vdda"], W=1.5, L=20, note="one quarter of a leg, matching not needed")
cell.add("nfet_g5v0d10v5", "MBN", ["nbias", "nbias", "vss", "vss"], W=1, L=4, note="nbias reference diode")

# power-down
cell.add("pfet_g5v0d10v5", "MPD", ["pg", "pd_b", "vdda", "vdda"], W=1, L=1, note="pulls the gate line to VDDA")
cell.add("nfet_g5v0d10v5", "MND", ["nbias", "pd", "vss", "vss"], W=1, L=1, note="parks every mirrored bias")

# ----------------------------------------------------------------------------
# Estimated wire loads
# ----------------------------------------------------------------------------
cell.wire("pg", 20)  # gate line along the master and three legs, about 200 um

cell.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
