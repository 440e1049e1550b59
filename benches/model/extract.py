# ============================================================================
# extract.py    model parameters from the core and buffer runs
# ============================================================================
"""Parameters of the real-number model, taken from the printed operating
point of core_dc.sp and the waveforms of core_az.sp.

Every function raises MeasureError where its input cannot give a figure."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "post"))
from waveform import MeasureError, average, crossings, read_wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# ng is read this long before and after an S4 edge, as the tran bench does
STEP_BEFORE = 20e-9
STEP_AFTER = 100e-9
# the loop has taken up the wake landing and the reconnection step by then
SETTLED_AFTER = 4e-6
# fits end this long before S4 opens, ahead of the opening step
FIT_MARGIN = 0.2e-6

OPERATING_POINT = ["op_offset_v", "op_out_v", "op_ng_v", "op_vbg_v", "op_vref_v", "op_a_v", "op_b_v", "op_e8_v",
                   "op_top_v", "op_leg_a_a", "op_leg_b_a", "op_leg_out_a", "op_q1_a", "op_q8_a"]
SWEEPS = ["ng_gain_vv", "buffer_f3_hz"]
AZ_VECTORS = ["vbg", "vref", "offset", "ng", "alive", "pd_core", "pd_buf", "s1", "s4"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

def printed(text, names):
    """{name: value} from lines 'name = value' of an ngspice log; each name
    must appear, and the last value printed under it is taken."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*(?:$|\s)", text, re.MULTILINE | re.IGNORECASE)
        if not values:
            raise MeasureError(f"the log prints no {name}")
        value = float(values[-1])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        found[name] = value
    return found


# ----------------------------------------------------------------------------
# Core equation
# ----------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def vref_core(parameters, offset):
    """Tap voltage of the core with V(A) - V(B) held at offset."""
    current = ((parameters["dvbe_n"] * thermal_voltage(parameters["temp_c"]) * math.log(8) - offset) / parameters["r1_ohm"]
               + (parameters["vbe1_v"] - offset) / parameters["r2_ohm"])
    return parameters["mirror_out"] * parameters["r3b_ohm"] * current


def core(point, temp_c):
    """Core and buffer parameters from the amplify-phase operating point."""
    for name in ["op_leg_a_a", "op_leg_b_a", "op_leg_out_a", "op_q1_a", "op_q8_a"]:
        if point[name] <= 0:
            raise MeasureError(f"{name} is {point[name]:g} A, the core is not running")
    resistor_r2 = point["op_leg_b_a"] - point["op_q8_a"]
    if resistor_r2 <= 0 or point["op_b_v"] <= point["op_e8_v"] or point["op_vbg_v"] <= 0:
        raise MeasureError("the operating point gives no positive R1, R2 or R3b")
    dvbe = point["op_a_v"] - point["op_e8_v"]
    return {
        "temp_c": temp_c,
        "vbe1_v": point["op_a_v"],
        "dvbe_n": dvbe / (thermal_voltage(temp_c) * math.log(8)),
        "r1_ohm": (point["op_b_v"] - point["op_e8_v"]) / point["op_q8_a"],
        "r2_ohm": point["op_b_v"] / resistor_r2,
        "r3b_ohm": point["op_vbg_v"] / point["op_leg_out_a"],
        "mirror_out": point["op_leg_out_a"] / point["op_leg_b_a"],
        "core_current_a": point["op_leg_b_a"],
        "buffer_offset_v": point["op_vref_v"] - point["op_vbg_v"],
    }


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def first_crossing(time, value, level, after, rising=True):
    found = crossings(time, value, level, rising)
    found = found[found > after]
    if len(found) == 0:
        raise MeasureError(f"no {'rise' if rising else 'fall'} through {level:g} after {after:g} s")
    return float(found[0])


def held_rise(time, value, level, after, until):
    """The last rise through level between after and until, with no fall
    between it and until."""
    rises = crossings(time, value, level, rising=True)
    rises = rises[(rises > after) & (rises < until)]
    if len(rises) == 0:
        raise MeasureError(f"no rise through {level:g} between {after:g} and {until:g} s")
    falls = crossings(time, value, level, rising=False)
    if np.any((falls > rises[-1]) & (falls < until)):
        raise MeasureError(f"the value falls again before {until:g} s")
    return float(rises[-1])


def line_fit(time, value, start, end):
    """(value at start, slope) of a least-squares line over start to end."""
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise MeasureError(f"fewer than three samples from {start:g} to {end:g} s")
    slope, intercept = np.polyfit(time[inside] - start, value[inside], 1)
    return float(intercept), float(slope)


def step_across(time, value, edge):
    if edge - STEP_BEFORE < time[0] or edge + STEP_AFTER > time[-1]:
        raise MeasureError(f"the edge at {edge:g} s is too near the end of the run")
    return float(np.interp(edge + STEP_AFTER, time, value) - np.interp(edge - STEP_BEFORE, time, value))


def time_constant(time, value, start, final):
    """Time from start until value has gone 1 - 1/e of the way to final."""
    initial = float(np.interp(start, time, value))
    if abs(final - initial) < 1e-6:
        raise MeasureError("the step is too small for a time constant")
    share = (value - initial) / (final - initial)
    return first_crossing(time, share, 1 - math.exp(-1), start) - start


# ----------------------------------------------------------------------------
# Wake-up, offset and ripple
# ----------------------------------------------------------------------------

def auto_zero(path, vdda):
    """Start-up, loop, stored offset, ripple and power-down parameters."""
    wave = read_wrdata(path, AZ_VECTORS)
    time = wave["time"]
    level = vdda / 2
    release = first_crossing(time, wave["pd_core"], level, time[0], rising=False)
    closings = crossings(time, wave["s4"], level, rising=True)
    openings = crossings(time, wave["s4"], level, rising=False)
    zero_ends = crossings(time, wave["s1"], level, rising=False)
    if len(closings) < 3 or len(openings) < 3 or len(zero_ends) < 3:
        raise MeasureError("the run holds fewer than three amplify phases")
    if not release < zero_ends[0] < closings[0] < openings[0] < zero_ends[1] < closings[1] < openings[1] \
            < zero_ends[2] < closings[2] < openings[2]:
        raise MeasureError("the phases are out of order")

    # start-up in the wake zero: the rise of alive that holds to the end of
    # the wake zero, because alive can pulse while the core rises
    alive = held_rise(time, wave["alive"], level, release, zero_ends[0])
    if alive > zero_ends[0] - 6e-6:
        raise MeasureError("alive rose too late to be counted in the wake zero")
    landing = average(time, wave["vbg"], zero_ends[0] - 1e-6, zero_ends[0])
    rise_10 = first_crossing(time, wave["vbg"], 0.1 * landing, release)
    rise_90 = first_crossing(time, wave["vbg"], 0.9 * landing, rise_10)

    # loop from the wake landing, first amplify
    final = average(time, wave["vbg"], openings[0] - 2e-6, openings[0] - FIT_MARGIN)
    loop_tau = time_constant(time, wave["vbg"], closings[0], final)

    # stored offsets, each line taken back to its amplify start
    settled, slope = line_fit(time, wave["offset"], closings[0] + SETTLED_AFTER, openings[0] - FIT_MARGIN)
    offset_wake = settled - slope * SETTLED_AFTER
    settled, drift = line_fit(time, wave["offset"], closings[2] + SETTLED_AFTER, openings[2] - FIT_MARGIN)
    offset_zero = settled - drift * SETTLED_AFTER

    # charge on ng at the S4 edges, steady periods
    step_open = step_across(time, wave["ng"], openings[1])
    step_close = step_across(time, wave["ng"], closings[2])
    droop = (np.interp(closings[2] - STEP_BEFORE, time, wave["ng"])
             - np.interp(openings[1] + STEP_AFTER, time, wave["ng"])) / (closings[2] - openings[1] - STEP_BEFORE - STEP_AFTER)

    # VREF pulled down after PD rises
    power_down = first_crossing(time, wave["pd_buf"], level, openings[2] - 1e-6)
    vref_on = float(np.interp(power_down, time, wave["vref"]))
    fall = first_crossing(time, wave["vref"], vref_on * math.exp(-1), power_down, rising=False)

    return {
        "startup_delay_s": rise_10 - release,
        "startup_tau_s": (rise_90 - rise_10) / math.log(9),
        "alive_delay_s": alive - release,
        "wake_vbg_v": landing,
        "loop_tau_s": loop_tau,
        "offset_wake_v": offset_wake,
        "offset_zero_v": offset_zero,
        "offset_drift_v_per_s": drift,
        "ng_step_open_v": step_open,
        "ng_step_close_v": step_close,
        "ng_droop_v_per_s": float(droop),
        "pd_tau_s": fall - power_down,
    }


def buffer(sweeps):
    if sweeps["buffer_f3_hz"] <= 0 or sweeps["ng_gain_vv"] <= 0:
        raise MeasureError("the buffer bandwidth and the ng gain must be positive")
    return {"buffer_tau_s": 1 / (2 * math.pi * sweeps["buffer_f3_hz"]), "ng_gain": sweeps["ng_gain_vv"]}


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        handle.write("# model parameters, written by benches/model/run.py\n")
        for name in sorted(parameters):
            handle.write(f"{name} {parameters[name]:.9e}\n")
