# ============================================================================
# cowbird_startup.py    dead-band start-up and alive flag schematic
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Schematic

cell = Schematic("cowbird_startup",
                 [("vdda", "inout"), ("vss", "inout"), ("vbg", "in"), ("a", "in"), ("b", "in"), ("pg", "in"),
                  ("ng", "inout"), ("pd", "in"), ("wake", "in"), ("settle_b", "in"), ("alive", "out")],
                 "comparator of vbg against A, injector into ng")


def series(prefix, gate, nets, note):
    """Long PMOS devices in series from nets[0] down to nets[-1], one gate."""
    for index in range(len(nets) - 1):
        cell.add("pfet_g5v0d10v5", f"{prefix}{index}", [nets[index + 1], gate, nets[index], "vdda"], W=0.42, L=20,
                 note=note if index == 0 else "")


# trickle tail, works with no core current
series("MT", "vss", ["vdda"] + [f"trickle_{index}" for index in range(1, 8)] + ["trickle_pd"],
       "eight in series, about 0.2 uA")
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

# Injector into ng. Once alive has risen in a wake, a fall of alive
# must not start the full injector again: the settling loop then owns ng,
# and a second injection overshot vbg to 1.19 V with the buffer awake (ff,
# 3.6 V, -40 C, with mismatch). A quarter-strength injector stays, so a core
# that falls into its dead band still starts.
cell.add("pfet_g5v0d10v5", "MJ", ["inject_full", "alive", "vdda", "vdda"], W=0.42, L=20, note="about 1.6 uA, ng rises 0.2 V/us")
cell.add("pfet_g5v0d10v5", "MJF", ["inject", "fired", "inject_full", "vdda"], W=0.42, L=1, note="off once alive has risen")
series("MJW", "alive", ["vdda", "weak_1", "weak_2", "weak_3", "inject"], "four in series, about 0.4 uA")
cell.add("pfet_g5v0d10v5", "MJPD", ["ng", "pd", "inject", "vdda"], W=0.42, L=1, note="off in power-down")

# Latch of the first alive in each wake, cleared outside the wake by
# settle_b and so in power-down too; no static current. While VDDA ramps
# alive reads high before the core runs, so the latch is set only with vbg
# above a native threshold as well: set by alive alone, it left only the
# weak injector for the real start, which then came too late at -40 C.
# The set path runs only in the wake zero, where settle_b does not clear:
# set and clear together drew 40 uA through the latch in every amplify
# phase. The pull-up of fired_b is the stronger, so the latch powers up
# clear.
cell.add("pfet_g5v0d10v5", "MFP", ["fired", "fired_b", "vdda", "vdda"], W=0.42, L=4, note="weak, powers up low")
cell.add("nfet_g5v0d10v5", "MFN", ["fired", "fired_b", "vss", "vss"], W=0.42, L=2)
cell.add("pfet_g5v0d10v5", "MFBP", ["fired_b", "fired", "vdda", "vdda"], W=0.42, L=1, note="powers up high")
cell.add("nfet_g5v0d10v5", "MFBN", ["fired_b", "fired", "vss", "vss"], W=0.42, L=2)
cell.add("nfet_g5v0d10v5", "MFS", ["fired_b", "alive", "fired_wake", "vss"], W=2, L=0.5, note="set by alive")
cell.add("nfet_g5v0d10v5", "MFW", ["fired_wake", "wake", "fired_set", "vss"], W=2, L=0.5, note="in the wake zero")
cell.add("nfet_05v0_nvt", "MFV", ["fired_set", "vbg", "vss", "vss"], W=2, L=1, note="with vbg of a running core")
cell.add("nfet_g5v0d10v5", "MFR", ["fired", "settle_b", "vss", "vss"], W=1, L=0.5, note="cleared outside the wake")

# Settling transconductor. Through the wake zero it drives ng from A - B
# with the error amplifier's polarity, so the offset is stored on a core
# near its current. The 5:4 pair lands the core about 8 % low, so VREF
# approaches its band from below. The output switch opens one cycle before
# the tail, because the tail's charge would otherwise land on ng.
cell.add("pfet_g5v0d10v5", "MSE", ["settle_top", "settle_b", "vdda", "vdda"], W=2, L=1, note="off one cycle after the output switch")
# The tail turns off with 5 um2 of gate on pg: 720 um2 of leg-sized tail
# stepped pg by 24 mV at the end of the wake, and VREF overshot with it.
# A 1.7 times stronger tail made the start-up ring at ff, -40 C.
cell.add("pfet_g5v0d10v5", "MST", ["settle_tail", "pg", "settle_top", "vdda"], W=1.3, L=4, note="3.2 uA at every corner")
# VREF lands about 1 % higher for each mV of pair offset, so the pair is
# long: with L = 1, 10 mV of offset took the peak to 1.091 V.
cell.add("pfet_g5v0d10v5", "MSA", ["settle_mirror", "a", "settle_tail", "settle_tail"], W=50, L=4, nf=5, note="5:4, balances at A - B of about 8 mV")
cell.add("pfet_g5v0d10v5", "MSB", ["settle_out", "b", "settle_tail", "settle_tail"], W=40, L=4, nf=4, note="weak inversion, 360 um2 against offset")
cell.add("nfet_g5v0d10v5", "MSM", ["settle_mirror", "settle_mirror", "vss", "vss"], W=8, L=4, note="mirror load near the level of ng")
cell.add("nfet_g5v0d10v5", "MSO", ["settle_out", "settle_mirror", "vss", "vss"], W=8, L=4)
cell.add("nfet_g5v0d10v5", "MSS", ["settle_out", "wake", "ng", "vss"], W=1, L=0.5, note="output switch, open outside the wake zero")
# Outside the wake the tail and output are clamped to VSS, because the
# fixed-phase operating point did not converge with them floating and the
# amplify-phase core sat 11 mV off balance. The tail clamp closes with the
# wake gap, when S1 and S4 are already open: the pair's gate charge, which
# it kicks into A and B as it turns off, then reaches neither C_os nor ng.
# Clamped at the first amplify edge instead, it kicked ng by 150 mV and
# the core fell back into its start-up.
cell.add("pfet_g5v0d10v5", "MWP", ["tail_off", "wake", "vdda", "vdda"], W=0.42, L=0.5, note="wake inverter, no static current")
cell.add("nfet_g5v0d10v5", "MWN", ["tail_off", "wake", "vss", "vss"], W=0.42, L=0.5)
cell.add("nfet_g5v0d10v5", "MTC", ["settle_tail", "tail_off", "vss", "vss"], W=0.42, L=0.5, note="tail clamp, takes the 3.2 uA tail for the wake gap")
cell.add("nfet_g5v0d10v5", "MSC", ["settle_out", "settle_b", "vss", "vss"], W=0.42, L=0.5, note="output clamp, a cycle after MSS opens")

# vbg held at VSS in power-down and for the cycle in which the buffer is
# released before the core
cell.add("nfet_g5v0d10v5", "MVC", ["vbg", "pd", "vss", "vss"], W=1, L=1, note="tap clamp, minimum leakage size")

# ----------------------------------------------------------------------------
# Estimated wire loads
# ----------------------------------------------------------------------------
cell.wire("tail", 3)
cell.wire("cmp", 2)
cell.wire("alive", 3)
cell.wire("inject", 2)
cell.wire("fired", 2)
cell.wire("settle_tail", 3)
cell.wire("settle_mirror", 2)
cell.wire("settle_out", 2)
cell.wire("tail_off", 2)

cell.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
