# ============================================================================
# cowbird_buffer.py    unity-gain VREF output buffer schematic
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Schematic

cell = Schematic("cowbird_buffer",
                 [("vdda", "inout"), ("vss", "inout"), ("inp", "in"), ("out", "out"),
                  ("nbias", "in"), ("pd", "in"), ("pd_b", "in")],
                 "PMOS-input two-stage Miller follower")

# ----------------------------------------------------------------------------
# PMOS bias
# ----------------------------------------------------------------------------
cell.add("nfet_g5v0d10v5", "MNB", ["pbias", "nbias", "vss", "vss"], W=1, L=4,
         note="one nbias unit, 0.5 uA")                      # one unit, the cheapest leg
cell.add("pfet_g5v0d10v5", "MPB", ["pbias", "pbias", "vdda", "vdda"], W=2, L=4,
         note="PMOS unit, 0.2 V overdrive")                  # unit for the tail and output leg

# Holds the PMOS gate-source voltages against VDDA ripple, about 5 dB of
# supply rejection at 1 MHz. The 0.5 uA leg must discharge it on wake-up, so
# it is kept at 1 pF (about 3 us of slewing at ss, -40 C).
cell.add("cap_mim_m3_1", "CB", ["pbias", "vdda"], W=22, L=22,
         note="about 1 pF bypass, bottom plate on VDDA")

# ----------------------------------------------------------------------------
# First stage
# ----------------------------------------------------------------------------
# tail at 4 units leaves 0.7 V across it at 3.0 V, ss, -40 C
cell.add("pfet_g5v0d10v5", "MPT", ["tail", "pbias", "vdda", "vdda"], W=8, L=4, nf=4,
         note="4 units, 2 uA tail")                          # 2 uA first stage

# the pair sits outside the auto-zero loop, so its area is set by offset
cell.add("pfet_g5v0d10v5", "MP1", ["mirror", "out", "tail", "tail"], W=60, L=8, nf=4,
         note="480 um2, 0.78 mV pair sigma; inverting input")  # Pelgrom, 12 mV um per device
cell.add("pfet_g5v0d10v5", "MP2", ["first", "inp", "tail", "tail"], W=60, L=8, nf=4,
         note="480 um2, 0.78 mV pair sigma")                 # Pelgrom, 12 mV um per device

# The load runs at low gm/I so its mismatch counts little against the pair.
# Each side is two L=20 devices in series, because the kit's models stop at
# L=20.
cell.add("nfet_g5v0d10v5", "MN3A", ["mirror", "mirror", "mirror_low", "vss"], W=4, L=20,
         note="upper half of a 4/40 load")                   # gm/gm(pair) 0.26
cell.add("nfet_g5v0d10v5", "MN3B", ["mirror_low", "mirror", "mirror_sw", "vss"], W=4, L=20,
         note="lower half of a 4/40 load")                   # gm/gm(pair) 0.26
cell.add("nfet_g5v0d10v5", "MN4A", ["first", "mirror", "first_low", "vss"], W=4, L=20,
         note="upper half of a 4/40 load")                   # matches MN3A
cell.add("nfet_g5v0d10v5", "MN4B", ["first_low", "mirror", "first_sw", "vss"], W=4, L=20,
         note="lower half of a 4/40 load")                   # matches MN3B

# ----------------------------------------------------------------------------
# Second stage
# ----------------------------------------------------------------------------
# Eight times the load's W/L at half its length keeps the first stage
# balanced at 8 uA while the first-stage output sees only 320 um2 of gate.
for index in range(4):
    cell.add("nfet_g5v0d10v5", f"MN6{'abcd'[index]}", ["out", "first", "vss", "vss"], W=4, L=20,
             note="2 uA each, load density")                 # gm 48 uS in all
# 15 units give 8 uA, because the output leg sees more drain voltage than the diode
cell.add("pfet_g5v0d10v5", "MP7", ["out", "pbias", "vdda", "vdda"], W=30, L=4, nf=15,
         note="15 units, 8 uA")                              # 8 uA second stage

# ----------------------------------------------------------------------------
# Compensation
# ----------------------------------------------------------------------------
# Rz is about four times 1/gm of the second stage. Its left-half-plane zero
# offsets the pole of the 300 kOhm tap against the input pair's gate
# capacitance, which couples the tap to the tail and so lies inside the loop.
cell.add("res_high_po", "RZ", ["first", "zero", "vss"], W=1.41, L=380,
         note="about 88 kOhm, left-half-plane zero")         # 88 kOhm
cell.add("cap_mim_m3_1", "CC", ["zero", "out"], W=50, L=50,
         note="about 5 pF, UGF 0.4 to 0.9 MHz; bottom plate on the output")  # 5 pF

# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------
cell.add("pfet_g5v0d10v5", "MPD", ["pbias", "pd_b", "vdda", "vdda"], W=1, L=0.5,
         note="PMOS gates to VDDA, minimum size")            # drives gates only
cell.add("nfet_g5v0d10v5", "MND1", ["out", "pd", "vss", "vss"], W=2, L=0.5,
         note="VREF to VSS, 2 pF in under 100 ns")           # small, for low leakage when on
# The second-stage gate is held at VDDA in power-down, so MN6 holds VREF at
# VSS with MND1 and, on release, the first stage pulls it down from above:
# VREF then rises only as fast as the first stage lets go, with no slew
# overshoot (a gate held at VSS left the output stage off until the first
# stage had slewed, and VREF overshot by 0.25 V).
cell.add("pfet_g5v0d10v5", "MPU", ["first", "pd_b", "vdda", "vdda"], W=1, L=0.5,
         note="second-stage gate to VDDA, minimum size")     # drives gates only
# With 'first' at VDDA, MP2 conducts backwards into the tail and MP1 on into
# the load; these switches open that path in power-down. Both sides carry
# one, so the load stays matched; about 1 mV of Vds at 1 uA.
cell.add("nfet_g5v0d10v5", "MNS3", ["mirror_sw", "pd_b", "vss", "vss"], W=4, L=0.5,
         note="load switch, mirror side")                    # Ron under 1 kOhm at 3 V of gate
cell.add("nfet_g5v0d10v5", "MNS4", ["first_sw", "pd_b", "vss", "vss"], W=4, L=0.5,
         note="load switch, output side, matches MNS3")      # matches MNS3

# ----------------------------------------------------------------------------
# Estimated wire loads
# ----------------------------------------------------------------------------
cell.wire("first", 10)  # along the four MN6 devices, MPU and RZ, about 100 um
cell.wire("pbias", 10)  # tail, bias diode, MP7 and CB, about 100 um
cell.wire("tail", 6)  # across the two 60 um pair devices
cell.wire("mirror", 3)
cell.wire("zero", 2)
cell.wire("out", 5)

cell.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
