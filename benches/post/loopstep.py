# ============================================================================
# loopstep.py    overshoot of a closed-loop step response
# ============================================================================
"""Prints step_mv, the settled change of the trace, and overshoot_pct, how
far its peak passes the settled value as a share of the change."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, read_wrdata


def overshoot(time, value, step_at, settle=20e-6, average=2e-6):
    """(change, overshoot in %) of value after a step at step_at; the
    settled value is the mean over the last average seconds of settle."""
    before = (time >= step_at - average) & (time < step_at)
    after = (time > step_at) & (time <= step_at + settle)
    tail = (time > step_at + settle - average) & (time <= step_at + settle)
    if not before.any() or not tail.any() or time[-1] < step_at + settle:
        raise MeasureError("the trace does not cover the step and its settling window")
    start, end = value[before].mean(), value[tail].mean()
    change = end - start
    if change == 0:
        raise MeasureError("the trace does not move")
    peak = np.max((value[after] - start) / change)
    return change, 100 * max(peak - 1, 0.0)


def predicted_overshoot(pm_deg):
    """Overshoot in % of a two-pole loop, T = wu / (s (1 + s / p2)), whose
    phase margin is pm_deg."""
    if not 0 < pm_deg < 90:
        raise MeasureError(f"phase margin {pm_deg} deg is outside a two-pole loop's range")
    ratio = math.tan(math.radians(pm_deg))     # p2 / wu
    damping = math.sqrt(ratio) / 2
    if damping >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms")
    parser.add_argument("--step-at", type=float, required=True)
    parser.add_argument("--trace", default="vbg")
    args = parser.parse_args(argv)
    try:
        wave = read_wrdata(args.waveforms, [args.trace])
        change, percent = overshoot(wave["time"], wave[args.trace], args.step_at)
    except MeasureError as error:
        print(f"error: loopstep post: {error}")
        return 1
    print(f"step_mv = {1e3 * change:.6e}")
    print(f"overshoot_pct = {percent:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
