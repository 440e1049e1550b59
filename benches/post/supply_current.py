# ============================================================================
# supply_current.py    supply current of each block of the macro
# ============================================================================
"""Reads the waveforms that benches/supply_current.sp writes and prints the
supply current of each block, averaged over one auto-zero period."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, average, period, print_figures, read_wrdata

AMMETERS = ["control", "buffer", "mirror", "ota", "startup", "master", "leg_a", "leg_b", "leg_out"]

# Every block draws from a source of its own, so the bench's vdda source
# must be left with no more than leakage through the unused net.
STRAY_LIMIT_UA = 0.001


def figures(path, period_number, vdda):
    wave = read_wrdata(path, ["idd", "s4"] + AMMETERS)
    time = wave["time"]
    start, end = period(time, wave["s4"], vdda / 2, period_number)
    current = {name: 1e6 * average(time, wave[name], start, end) for name in AMMETERS}
    stray = -1e6 * average(time, wave["idd"], start, end)
    if abs(stray) > STRAY_LIMIT_UA:
        raise MeasureError(f"the vdda source still carries {stray:.4f} uA, so a block is not measured")

    legs = current["master"] + current["leg_a"] + current["leg_b"] + current["leg_out"]
    blocks = ["mirror", "ota", "buffer", "startup", "control"]
    found = {
        "idd_ua": sum(current[name] for name in blocks) + stray,
        "master_ua": current["master"],
        "leg_a_ua": current["leg_a"],
        "leg_b_ua": current["leg_b"],
        "leg_out_ua": current["leg_out"],
        # the mirror's bias leg is what its supply carries beyond the four legs
        "bias_leg_ua": current["mirror"] - legs,
        "ota_ua": current["ota"],
        "buffer_ua": current["buffer"],
        "startup_ua": current["startup"],
        "control_ua": current["control"],
    }
    # a block that seems to give current back has its ammeter the wrong way
    backwards = [name for name, value in found.items() if value <= 0]
    if backwards:
        raise MeasureError(f"{', '.join(backwards)} not drawn from the supply")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    parser.add_argument("--period", type=int, default=3, help="rising edge of s4 that opens the window")
    parser.add_argument("--vdda", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    try:
        if args.vdda != args.vdda:
            raise MeasureError("the supply is unknown: give --vdda")
        found = figures(args.path, args.period, args.vdda)
    except MeasureError as error:
        print(f"error: supply_current post: {error}")
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
