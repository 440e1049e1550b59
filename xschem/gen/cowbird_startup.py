# ============================================================================
# cowbird_startup.py    dead-band start-up and alive flag schematic
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Schematic

cell = Schematic("cowbird_startup",
                 [("vdda", "inout"), ("vss", "inout"), ("vbg", "in"), ("a", "in"), ("pg", "in"),
                  ("ng", "inout"), ("pd", "in"), ("alive", "out")],
                 "comparator of vbg against A, injector into ng")

# trickle tail, works with no core current
stack = ["vdda"] + [f"trickle_{index}" for index in range(1, 8)] + ["trickle_pd"]
for index in range(8):
    cell.add("pfet_g5v0d10v5", f"MT{index}", [stack[index + 1], "vss", stack[index], "vdda"], W=0.42, L=20,
             note="eight in series, about 0.2 uA" if index == 0 else "")
cell.add("pfet_g5v0d10v5", "MTPD", ["tail", "pd", "trickle_pd", "vdda"], W=0.42, L=1, note="off in power-down")

# tail share of the core current
cell.add("pfet_g5v0d10v5", "MTG", ["tail", "pg", "vdda", "vdda"], W=0.5, L=20, note="about 0.2 uA once the core runs")

# input pair, vbg side twice as wide so that it injects while vbg < A + 25 mV
cell.add("pfet_g5v0d10v5", "MIA", ["sense", "a", "tail", "vdda"], W=2, L=2, note="A side")
cell.add("pfet_g5v0d10v5", "MIV0", ["cmp", "vbg", "tail", "vdda"], W=2, L=2, note="vbg side, 2:1 offset defaults to inject")
cell.add("pfet_g5v0d10v5", "MIV1", ["cmp", "vbg", "tail", "vdda"], W=2, L=2)

# mirror load
cell.add("nfet_g5v0d10v5", "MLS", ["sense", "sense", "vss", "vss"], W=1, L=4, note="load diode")
cell.add("nfet_g5v0d10v5", "MLC", ["cmp", "sense", "vss", "vss"], W=1, L=4)

# alive stage, a common-source NMOS because cmp only swings up to the tail
cell.add("nfet_g5v0d10v5", "MAN", ["alive", "cmp", "vss", "vss"], W=1, L=1, note="pulls alive low while injecting")
cell.add("pfet_g5v0d10v5", "MAP", ["alive_load", "vss", "vdda", "vdda"], W=0.42, L=20, note="about 1.6 uA, drawn only while injecting")
cell.add("pfet_g5v0d10v5", "MAPD", ["alive", "pd", "alive_load", "vdda"], W=0.42, L=1, note="no load current in power-down")

# The comparator is left floating in power-down. A pull-up on cmp fed the
# off tail backwards through the vbg pair and drew 23 uA through the load
# diode, so alive itself is held low, which is the injecting state.
cell.add("nfet_g5v0d10v5", "MAPDN", ["alive", "pd", "vss", "vss"], W=0.42, L=1, note="alive low in power-down")

# injector into ng
cell.add("pfet_g5v0d10v5", "MJ", ["inject", "alive", "vdda", "vdda"], W=0.42, L=20, note="about 1.6 uA, ng rises 0.2 V/us")
cell.add("pfet_g5v0d10v5", "MJPD", ["ng", "pd", "inject", "vdda"], W=0.42, L=1, note="off in power-down")

cell.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
