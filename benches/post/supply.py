# ============================================================================
# supply.py    figures of the supply-order and VDDA ramp benches
# ============================================================================
"""Reads the waveforms of the supply_late, supply_dip and ramp benches and
prints their figures."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, average, crossings, print_figures, read_wrdata, settling

SWITCHES = ["s1", "s2", "s3", "s4"]

# A switch gate below 1.0 V is off at every corner (see tran.py).
GATE_LEVEL = 1.0
# VREF settles to within this share of its final value.
BAND = 0.005


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def closed_intervals(time, gate):
    """(start, end) pairs in which gate is above GATE_LEVEL, with the edges
    interpolated."""
    rises = list(crossings(time, gate, GATE_LEVEL, rising=True))
    falls = list(crossings(time, gate, GATE_LEVEL, rising=False))
    if gate[0] > GATE_LEVEL:
        rises.insert(0, time[0])
    if gate[-1] > GATE_LEVEL:
        falls.append(time[-1])
    return list(zip(rises, falls))


def overlap(time, wave):
    """Time for which a zero-phase switch (S1 or S2) and an amplify-phase
    switch (S3 or S4) are both closed. The sequencer never closes them
    together, so any overlap joins A to B or ng to inn."""
    zero = closed_intervals(time, np.maximum(wave["s1"], wave["s2"]))
    amplify = closed_intervals(time, np.maximum(wave["s3"], wave["s4"]))
    total = 0.0
    for start, end in zero:
        for other_start, other_end in amplify:
            total += max(0.0, min(end, other_end) - max(start, other_start))
    return total


def window_max(time, value, start, end):
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:g} and {end:g} s")
    return float(value[inside].max())


def final_vref(time, wave, vdda):
    """VREF averaged over the last whole auto-zero period of the run. That
    period must follow another whole one of the same length: the first
    period after a wake, or after a wake cut short, still carries the
    wake's settling."""
    edges = crossings(time, wave["s4"], vdda / 2, rising=True)
    if len(edges) < 3:
        raise MeasureError("fewer than three S4 closings, so no settled auto-zero period")
    last, before = edges[-1] - edges[-2], edges[-2] - edges[-3]
    if abs(last - before) > 0.01 * last:
        raise MeasureError("the last whole auto-zero period is the first after a wake: the run needs one period more")
    return average(time, wave["vref"], edges[-2], edges[-1])


def ready_lead(time, wave, vref, after, ready_level):
    """(lead, follow) in seconds: how long READY rises before VREF settles
    into its band for good, zero where it follows, and how long it follows."""
    settled = after + settling(time, wave["vref"], vref, BAND, after)
    rises = crossings(time, wave["ready"], ready_level, rising=True)
    rises = rises[rises > after]
    if len(rises) == 0:
        raise MeasureError("READY never rises")
    return max(0.0, settled - rises[0]), rises[0] - settled


def order_figures(path, missing, back, vdda, vddl):
    """Figures of a run in which VDDL is missing from missing[0] to missing[1]
    and comes back at back."""
    wave = read_wrdata(path, ["vdda", "vddl", "vref", "idd", "ready", "alive", "good"] + SWITCHES)
    time = wave["time"]
    start, end = missing
    if not time[0] <= start < end <= back < time[-1]:
        raise MeasureError("the missing window and the return of VDDL must lie in the run, in order")
    if window_max(time, wave["vddl"], start, end) > 0.1 * vddl:
        raise MeasureError("VDDL is not missing in the window given")
    # The figures of the missing window take its second half: the guard
    # asserts about 1 us after VDDL falls, and VREF then takes a few more to
    # fall to ground.
    settled = (start + end) / 2
    vref = final_vref(time, wave, vdda)
    lead, follow = ready_lead(time, wave, vref, back, vddl / 2)
    return {
        "idd_missing_ua": -1e6 * average(time, wave["idd"], settled, end),
        "vref_missing_mv": 1e3 * window_max(time, np.abs(wave["vref"]), settled, end),
        "ready_missing_v": window_max(time, np.abs(wave["ready"]), settled, end),
        "switch_missing_v": max(window_max(time, np.abs(wave[name]), settled, end) for name in SWITCHES),
        "overlap_ns": 1e9 * overlap(time, wave),
        "vref_v": vref,
        "vref_peak_v": window_max(time, wave["vref"], back, time[-1]),
        "ready_lead_us": 1e6 * lead,
        "ready_after_us": 1e6 * follow,
    }


def ramp_figures(path, vdda, vddl):
    """Figures of a run in which VDDA ramps up from 0 with PD low."""
    wave = read_wrdata(path, ["vdda", "vref", "ready", "alive", "good"] + SWITCHES)
    time = wave["time"]
    # Below about 1 V of VDDA no device conducts and supply_good can twitch,
    # so the release is the last rise, after which the guard stays released.
    releases = crossings(time, wave["good"] - wave["vdda"] / 2, 0.0, rising=True)
    if len(releases) == 0 or wave["good"][-1] < wave["vdda"][-1] / 2:
        raise MeasureError("supply_good does not rise and stay high")
    release = releases[-1]
    # alive counts as high where the down-shifter would read it so
    alive_high = (wave["alive"] > vddl / 2) & (time < release)
    steps = np.diff(time)
    vref = final_vref(time, wave, vdda)
    lead, follow = ready_lead(time, wave, vref, time[0], vddl / 2)
    return {
        "vdda_good_v": float(np.interp(release, time, wave["vdda"])),
        "alive_early_us": 1e6 * float(np.sum(steps * (alive_high[:-1] | alive_high[1:]))),
        "overlap_ns": 1e9 * overlap(time, wave),
        "vref_v": vref,
        "vref_peak_v": float(wave["vref"].max()),
        "ready_lead_us": 1e6 * lead,
        "ready_after_us": 1e6 * follow,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["order", "ramp"])
    parser.add_argument("path")
    parser.add_argument("--missing", type=float, nargs=2, metavar=("START", "END"),
                        help="window in seconds in which VDDL is missing")
    parser.add_argument("--back", type=float, help="time in seconds at which VDDL comes back")
    parser.add_argument("--vdda", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--vddl", type=float, default=float(os.environ.get("SIGNOFF_VDDL", "nan")))
    args = parser.parse_args(argv)
    try:
        if args.vdda != args.vdda or args.vddl != args.vddl:
            raise MeasureError("the supplies are unknown: give --vdda and --vddl")
        if args.kind == "order":
            if args.missing is None or args.back is None:
                raise MeasureError("order needs --missing and --back")
            found = order_figures(args.path, args.missing, args.back, args.vdda, args.vddl)
        else:
            found = ramp_figures(args.path, args.vdda, args.vddl)
    except MeasureError as error:
        print(f"error: supply post: {error}")
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
