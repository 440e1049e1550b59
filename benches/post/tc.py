# ============================================================================
# tc.py    box-method temperature coefficient of VREF
# ============================================================================
"""Prints tc_ppm, (max - min) / (VREF at 27 C x temperature span), from one
whole-macro transient per temperature, each averaged over one period."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tran import vref_average
from waveform import MeasureError

NOMINAL = 27.0


def box(readings):
    """readings: {temperature: VREF}. The box method needs 27 C and two other temperatures."""
    if NOMINAL not in readings or len(readings) < 3:
        raise MeasureError("the box method needs 27 C and at least two more temperatures")
    values = list(readings.values())
    span = max(readings) - min(readings)
    return 1e6 * (max(values) - min(values)) / (readings[NOMINAL] * span)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reading", nargs=2, action="append", required=True, metavar=("TEMPERATURE", "PATH"))
    parser.add_argument("--vdda", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--period", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        if args.vdda != args.vdda:
            raise MeasureError("the supply is unknown: give --vdda")
        readings = {}
        for temperature, path in args.reading:
            try:
                temperature = float(temperature)
            except ValueError:
                raise MeasureError(f"{temperature!r} is not a temperature") from None
            readings[temperature] = vref_average(path, args.period, args.vdda)
        figure = box(readings)
    except MeasureError as error:
        print(f"error: tc post: {error}")
        return 1
    for temperature, value in sorted(readings.items()):
        print(f"vref_{'m' if temperature < 0 else ''}{abs(temperature):g}c_v = {value:.6e}")
    print(f"tc_ppm = {figure:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
