# ============================================================================
# cowbird_level_down.py    VDDA to VDDL down-shifter for the alive flag
# ============================================================================
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Schematic

cell = Schematic("cowbird_level_down",
                 [("vdda", "inout"), ("vddl", "inout"), ("vss", "inout"),
                  ("in", "in"), ("out", "out")],
                 "VDDA to VDDL down-shifter")

# input inverter on vddl
# Thick-oxide pair, because the gates see the full VDDA swing. The PMOS well
# sits on vddl, so no device here is tied to vdda.
cell.add("pfet_g5v0d10v5", "MP_IN", ["in_b", "in", "vddl", "vddl"], W=2, L=0.5,
         note="2/0.5: thick-oxide gate, 1.62 V of drive at ss -40 C")
cell.add("nfet_g5v0d10v5", "MN_IN", ["in_b", "in", "vss", "vss"], W=0.42, L=0.5,
         note="0.42/0.5: thick-oxide gate, threshold near vddl/2")

# output inverter
cell.add("pfet_01v8", "MP_OUT", ["out", "in_b", "vddl", "vddl"], W=1, L=0.15,
         note="minimum inverter, drives one gate")
cell.add("nfet_01v8", "MN_OUT", ["out", "in_b", "vss", "vss"], W=0.5, L=0.15,
         note="minimum inverter")

# ----------------------------------------------------------------------------
# Estimated wire loads
# ----------------------------------------------------------------------------
cell.wire("in_b", 2)

cell.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
