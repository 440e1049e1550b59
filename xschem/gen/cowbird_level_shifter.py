# ============================================================================
# cowbird_level_shifter.py    VDDL to VDDA cross-coupled level shifter
# ============================================================================
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Schematic

cell = Schematic("cowbird_level_shifter",
                 [("vdda", "inout"), ("vddl", "inout"), ("vss", "inout"),
                  ("in", "in"), ("out", "out"), ("out_b", "out")],
                 "cross-coupled VDDL to VDDA level shifter")

# input complement on vddl
cell.add("pfet_01v8", "MP_IN", ["in_b", "in", "vddl", "vddl"], W=1, L=0.15,
         note="minimum inverter, drives one pull-down gate")
cell.add("nfet_01v8", "MN_IN", ["in_b", "in", "vss", "vss"], W=0.5, L=0.15,
         note="minimum inverter")

# pull-downs, driven at VDDL level
# Wide against the long latch PMOS, so they win at vddl 1.62 V, ss, -40 C.
cell.add("nfet_g5v0d10v5", "MN_SET", ["node_b", "in", "vss", "vss"], W=4, L=0.5,
         note="4/0.5: overpowers MP_B with 1.62 V of gate drive at ss -40 C")
cell.add("nfet_g5v0d10v5", "MN_RESET", ["node", "in_b", "vss", "vss"], W=4, L=0.5,
         note="4/0.5: matches MN_SET")

# latch
# Long and narrow, so the pull-downs need little drive and the rising latch
# edge is the slow one.
cell.add("pfet_g5v0d10v5", "MP_A", ["node", "node_b", "vdda", "vdda"], W=0.5, L=2,
         note="0.5/2: weak against the pull-downs")
cell.add("pfet_g5v0d10v5", "MP_B", ["node_b", "node", "vdda", "vdda"], W=0.5, L=2,
         note="0.5/2: weak against the pull-downs")

# skewed output inverters
# out_b = not node, out = not out_b. The inverters turn on slowly (out_b
# falling, out rising) and off fast, which adds to the latch's own skew.
cell.add("pfet_g5v0d10v5", "MP_OUTB", ["out_b", "node", "vdda", "vdda"], W=2, L=0.5,
         note="2/0.5: fast out_b rise into 50 fF")
cell.add("nfet_g5v0d10v5", "MN_OUTB", ["out_b", "node", "vss", "vss"], W=0.42, L=1,
         note="0.42/1: slow out_b fall, late turn-on")
cell.add("pfet_g5v0d10v5", "MP_OUT", ["out", "out_b", "vdda", "vdda"], W=0.42, L=1,
         note="0.42/1: slow out rise, late turn-on")
cell.add("nfet_g5v0d10v5", "MN_OUT", ["out", "out_b", "vss", "vss"], W=1, L=0.5,
         note="1/0.5: fast out fall into 50 fF")

# ----------------------------------------------------------------------------
# Estimated wire loads
# ----------------------------------------------------------------------------
cell.wire("node", 2)
cell.wire("node_b", 2)
cell.wire("out_b", 2)

cell.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
