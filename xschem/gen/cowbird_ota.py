# ============================================================================
# cowbird_ota.py    folded-cascode error amplifier schematic
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Schematic

PFET, NFET, NATIVE = "pfet_g5v0d10v5", "nfet_g5v0d10v5", "nfet_05v0_nvt"

cell = Schematic("cowbird_ota", [("vdda", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"),
                         ("out", "out"), ("nbias", "in")],
                 "PMOS-input folded cascode")

# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

# tail reference, one nbias unit into the PMOS unit finger
cell.add(NFET, "MNB1", ["pb", "nbias", "vss", "vss"], W=1, L=4, note="one nbias unit, 0.5 uA")
cell.add(PFET, "MPB1", ["pb", "pb", "vdda", "vdda"], W=2, L=4, note="unit finger of the tail")

# PMOS cascode bias, self-biased stack at about 0.29 uA
cell.add(NFET, "MNB2", ["pcas", "nbias", "vss", "vss"], W=0.5, L=4, note="half unit, bias only")
cell.add(PFET, "MPB2", ["zp", "pcas", "vdda", "vdda"], W=0.5, L=16, note="triode, sets the mirror drop to 0.3 to 0.55 V")
cell.add(PFET, "MPB3", ["pcas", "pcas", "zp", "vdda"], W=0.5, L=3, note="cascode replica")

# ----------------------------------------------------------------------------
# Input pair and tail
# ----------------------------------------------------------------------------

# 5 uA tail, because the pair's n of about 2 caps gm/Id near 20
cell.add(PFET, "MPT", ["tail", "pb", "vdda", "vdda"], W=20, L=4, nf=10, note="10 units of MPB1, 5 uA")

# wide pair in weak inversion, body on the tail for headroom at -40 C and 3.0 V
cell.add(PFET, "MPIP", ["foldl", "inp", "tail", "tail"], W=80, L=1, nf=8, note="weak inversion, gm 50 uS at tt")
cell.add(PFET, "MPIN", ["foldr", "inn", "tail", "tail"], W=80, L=1, nf=8, note="weak inversion, gm 50 uS at tt")

# ----------------------------------------------------------------------------
# Folded branches
# ----------------------------------------------------------------------------

# sinks of 8 nbias units, 4 uA, leaving 1.5 uA in each folded branch
cell.add(NFET, "MNSL", ["foldl", "nbias", "vss", "vss"], W=8, L=4, nf=8, note="8 nbias units, 4 uA")
cell.add(NFET, "MNSR", ["foldr", "nbias", "vss", "vss"], W=8, L=4, nf=8, note="8 nbias units, 4 uA")

# Regulated cascodes. Each native booster holds its sink drain at one native
# VGS (0.17 to 0.34 V), so the output keeps over 80 dB down to 0.34 V at 125 C,
# where a plain cascode gave 50 dB.
cell.add(NFET, "MNCL", ["mir", "gcl", "foldl", "vss"], W=4, L=4, note="wide for a low saturation voltage")
cell.add(NFET, "MNCR", ["out", "gcr", "foldr", "vss"], W=4, L=4, note="wide for a low saturation voltage")
cell.add(NATIVE, "MNGL", ["gcl", "foldl", "vss", "vss"], W=1, L=8, note="booster, its VGS sets the sink drain")
cell.add(NATIVE, "MNGR", ["gcr", "foldr", "vss", "vss"], W=1, L=8, note="booster, its VGS sets the sink drain")
cell.add(PFET, "MPGL", ["gcl", "pb", "vdda", "vdda"], W=2, L=8, note="booster load, about 0.23 uA")
cell.add(PFET, "MPGR", ["gcr", "pb", "vdda", "vdda"], W=2, L=8, note="booster load, about 0.23 uA")

# wide-swing PMOS mirror, L=4 cascodes to keep impact-ionization current
# out of the output at 2.8 V drop
cell.add(PFET, "MPCL", ["mir", "pcas", "sl", "vdda"], W=4, L=4, note="L=4, no substrate current")
cell.add(PFET, "MPCR", ["out", "pcas", "sr", "vdda"], W=4, L=4, note="L=4, no substrate current")
cell.add(PFET, "MPML", ["sl", "mir", "vdda", "vdda"], W=8, L=4, note="wide for a low saturation voltage")
cell.add(PFET, "MPMR", ["sr", "mir", "vdda", "vdda"], W=8, L=4, note="wide for a low saturation voltage")

cell.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
