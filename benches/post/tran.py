# ============================================================================
# tran.py    figures of the whole-macro transient
# ============================================================================
"""Reads the waveforms that benches/tran.sp writes and prints its figures."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, print_figures, average, crossings, gated_mean, peak_to_peak, period, read_wrdata, settling

VECTORS = ["vref", "idd", "offset", "s4", "pd", "outng", "vbg", "top", "s2", "s3", "ready", "ng", "alive"]

# An S2 or S3 switch conducts once its gate is a threshold above its channel,
# which sits at VBE (0.5 V or more), so a gate below 1.0 V is off at every
# corner. The handover gap is taken between crossings of this level: the
# switch that opens falls through it before the one that closes rises
# through it. Taking a level lower than the true turn-on shortens the gap.
GATE_LEVEL = 1.0
# A handover is a fall and a rise within this time of each other; phases
# that a gap state parts lie a whole clock period apart.
HANDOVER_SPAN = 200e-9
# The step that S4 puts on ng is read from just before the switch closes to
# a short time after, before the loop has moved ng.
STEP_BEFORE = 20e-9
STEP_AFTER = 100e-9


def vref_average(path, period_number, vdda):
    """VREF averaged over the auto-zero period that opens at rising edge period_number of s4."""
    wave = read_wrdata(path, ["vref", "s4"])
    start, end = period(wave["time"], wave["s4"], vdda / 2, period_number)
    return average(wave["time"], wave["vref"], start, end)


def handover_gap(time, opening, closing, level, start):
    """Smallest time from a fall of opening to the nearest rise of closing,
    both through level, over the handovers after start; negative where the
    two switches overlap."""
    falls = crossings(time, opening, level, rising=False)
    gaps = []
    for rise in crossings(time, closing, level, rising=True):
        if rise <= start:
            continue
        near = falls[np.abs(falls - rise) < HANDOVER_SPAN]
        if len(near):
            gaps.append(rise - near[np.argmin(np.abs(near - rise))])
    if not gaps:
        raise MeasureError("no handover between the two switches after PD release")
    return min(gaps)


def ng_step(time, ng, s4, level):
    """The step on ng across each closing of S4 after the first, the one of
    largest size, with its sign."""
    closings = crossings(time, s4, level, rising=True)[1:]
    closings = closings[closings + STEP_AFTER <= time[-1]]
    if len(closings) == 0:
        raise MeasureError("S4 closes at most once, so no reconnection step is seen")
    steps = np.interp(closings + STEP_AFTER, time, ng) - np.interp(closings - STEP_BEFORE, time, ng)
    return float(steps[np.argmax(np.abs(steps))])


def pd_release(time, pd, level):
    """The one fall of PD through level."""
    released = crossings(time, pd, level, rising=False)
    if len(released) != 1:
        raise MeasureError(f"PD falls {len(released)} times, once is expected")
    return released[0]


def guard_release(time, good, level):
    """The last rise of the supply guard's good signal through level; the
    guard must hold it high from there to the end of the run."""
    rises = crossings(time, good, level, rising=True)
    if len(rises) == 0:
        raise MeasureError("the supply guard never releases the macro")
    if good[-1] <= level:
        raise MeasureError("the supply guard holds the macro at the end of the run")
    return rises[-1]


def alive_rises(time, alive, level, release):
    """Rises of alive through level after release."""
    rises = crossings(time, alive, level, rising=True)
    return int(np.count_nonzero(rises > release))


def figures(path, period_number, vdda, vddl, release_by="pd"):
    """release_by is "pd" (PD falling) or "guard" (the supply guard letting
    go after a VDDA ramp); the wake, the peaks and the alive count start there."""
    if release_by not in ("pd", "guard"):
        raise MeasureError(f"unknown release {release_by}")
    wave = read_wrdata(path, VECTORS + (["good"] if release_by == "guard" else []))
    time = wave["time"]
    start, end = period(time, wave["s4"], vdda / 2, period_number)
    release = pd_release(time, wave["pd"], vddl / 2)
    if release_by == "guard":
        release = guard_release(time, wave["good"], vdda / 2)
    vref = average(time, wave["vref"], start, end)
    wake = settling(time, wave["vref"], vref, 0.005, release)
    ready_rises = crossings(time, wave["ready"], vddl / 2, rising=True)
    ready_rises = ready_rises[ready_rises > release]
    if len(ready_rises) == 0:
        raise MeasureError("READY never rises after PD release")
    before_s4 = start - 20e-9
    return {
        "vref_v": vref,
        "ripple_mv": 1e3 * peak_to_peak(time, wave["vref"], start, end),
        "wake_us": 1e6 * wake,
        # the highest VREF from PD release on; before release the supplies
        # are still settling from the operating point
        "vref_peak_v": float(wave["vref"][time >= release].max()),
        "vbg_peak_v": float(wave["vbg"][time >= release].max()),
        "alive_rises": alive_rises(time, wave["alive"], vdda / 2, release),
        # how long READY rises before VREF settles into its band, zero where
        # READY follows, and how long it follows
        "ready_lead_us": 1e6 * max(0.0, release + wake - ready_rises[0]),
        "ready_after_us": 1e6 * (ready_rises[0] - release - wake),
        "gap_s2_s3_ns": 1e9 * handover_gap(time, wave["s2"], wave["s3"], GATE_LEVEL, release),
        "gap_s3_s2_ns": 1e9 * handover_gap(time, wave["s3"], wave["s2"], GATE_LEVEL, release),
        "idd_ua": -1e6 * average(time, wave["idd"], start, end),
        "az_offset_mv": 1e3 * abs(gated_mean(time, wave["offset"], wave["s4"], vdda / 2, start, end)),
        "out_minus_ng_mv": 1e3 * float(np.interp(before_s4, time, wave["outng"])),
        # S4 closings after the one that ends the wake
        "ng_step_mv": 1e3 * ng_step(time, wave["ng"], wave["s4"], vdda / 2),
        "tap_ratio": average(time, wave["vbg"], start, end) / average(time, wave["top"], start, end),
        "period_us": 1e6 * (end - start),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    parser.add_argument("--period", type=int, default=3, help="rising edge of s4 that opens the window")
    parser.add_argument("--release", choices=["pd", "guard"], default="pd", help="event that starts the wake")
    parser.add_argument("--vdda", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--vddl", type=float, default=float(os.environ.get("SIGNOFF_VDDL", "nan")))
    args = parser.parse_args(argv)
    try:
        if args.vdda != args.vdda or args.vddl != args.vddl:
            raise MeasureError("the supplies are unknown: give --vdda and --vddl")
        found = figures(args.path, args.period, args.vdda, args.vddl, args.release)
    except MeasureError as error:
        print(f"error: tran post: {error}")
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
