# ============================================================================
# tran.py    figures of the whole-macro transient
# ============================================================================
"""Reads the waveforms that benches/tran.sp writes and prints its figures."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, average, crossings, gated_mean, peak_to_peak, period, read_wrdata, settling

VECTORS = ["vref", "idd", "offset", "s4", "pd", "outng", "vbg", "top"]


def vref_average(path, period_number, vdda):
    """VREF averaged over the auto-zero period that opens at rising edge period_number of s4."""
    wave = read_wrdata(path, ["vref", "s4"])
    start, end = period(wave["time"], wave["s4"], vdda / 2, period_number)
    return average(wave["time"], wave["vref"], start, end)


def figures(path, period_number, vdda, vddl):
    wave = read_wrdata(path, VECTORS)
    time = wave["time"]
    start, end = period(time, wave["s4"], vdda / 2, period_number)
    released = crossings(time, wave["pd"], vddl / 2, rising=False)
    if len(released) != 1:
        raise MeasureError(f"PD falls {len(released)} times, once is expected")
    vref = average(time, wave["vref"], start, end)
    before_s4 = start - 20e-9
    return {
        "vref_v": vref,
        "ripple_mv": 1e3 * peak_to_peak(time, wave["vref"], start, end),
        "wake_us": 1e6 * settling(time, wave["vref"], vref, 0.005, released[0]),
        "idd_ua": -1e6 * average(time, wave["idd"], start, end),
        "az_offset_mv": 1e3 * abs(gated_mean(time, wave["offset"], wave["s4"], vdda / 2, start, end)),
        "out_minus_ng_mv": 1e3 * float(np.interp(before_s4, time, wave["outng"])),
        "tap_ratio": average(time, wave["vbg"], start, end) / average(time, wave["top"], start, end),
        "period_us": 1e6 * (end - start),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    parser.add_argument("--period", type=int, default=3, help="rising edge of s4 that opens the window")
    parser.add_argument("--vdda", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--vddl", type=float, default=float(os.environ.get("SIGNOFF_VDDL", "nan")))
    args = parser.parse_args(argv)
    try:
        if args.vdda != args.vdda or args.vddl != args.vddl:
            raise MeasureError("the supplies are unknown: give --vdda and --vddl")
        found = figures(args.path, args.period, args.vdda, args.vddl)
    except MeasureError as error:
        print(f"error: tran post: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
