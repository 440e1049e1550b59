# ============================================================================
# line.py    line regulation from two whole-macro transients
# ============================================================================
"""Prints dvref_mv, the magnitude of the VREF change between the runs at the
two ends of the supply range."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tran import vref_average
from waveform import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("low", help="waveforms at the low supply")
    parser.add_argument("high", help="waveforms at the high supply")
    parser.add_argument("--vdda", type=float, nargs=2, default=[3.0, 3.6])
    parser.add_argument("--period", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        low = vref_average(args.low, args.period, args.vdda[0])
        high = vref_average(args.high, args.period, args.vdda[1])
    except MeasureError as error:
        print(f"error: line post: {error}")
        return 1
    print(f"vref_low_v = {low:.6e}")
    print(f"vref_high_v = {high:.6e}")
    print(f"dvref_mv = {1e3 * abs(high - low):.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
