# ============================================================================
# test_model_bench.py    tests of the model bench's measurements
# ============================================================================
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "model"))

import extract
import phases
import run
import spectrum
from waveform import MeasureError

VDDA = 3.3
US = 1e-6


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

LOG = """
op_vbg_v = 1.049976e+00
ng_gain_vv          =  2.395261e+00
op_vbg_v = 1.050000e+00
buffer_f3_hz = 6.27e5 at= 1.0e+00
"""


def test_printed_takes_the_last_value():
    found = extract.printed(LOG, ["op_vbg_v", "ng_gain_vv", "buffer_f3_hz"])
    assert found == {"op_vbg_v": 1.05, "ng_gain_vv": 2.395261, "buffer_f3_hz": 6.27e5}


def test_printed_missing_name_fails():
    with pytest.raises(MeasureError):
        extract.printed(LOG, ["op_top_v"])


def test_printed_garbled_value_fails():
    with pytest.raises(MeasureError):
        extract.printed("op_vbg_v = nan\n", ["op_vbg_v"])
    with pytest.raises(MeasureError):
        extract.printed("op_vbg_v = 1.05.3\n", ["op_vbg_v"])


# ----------------------------------------------------------------------------
# Core equation
# ----------------------------------------------------------------------------

POINT = {
    "op_offset_v": 0.0, "op_out_v": 0.65, "op_ng_v": 0.65, "op_vbg_v": 1.05, "op_vref_v": 1.0499,
    "op_a_v": 0.68, "op_b_v": 0.68, "op_e8_v": 0.626, "op_top_v": 1.11,
    "op_leg_a_a": 2.1e-6, "op_leg_b_a": 2.1e-6, "op_leg_out_a": 2.0e-6, "op_q1_a": 1.0e-6, "op_q8_a": 1.0e-6,
}


def test_core_known_answer():
    found = extract.core(POINT, 27.0)
    assert found["r1_ohm"] == pytest.approx(54e3)
    assert found["r2_ohm"] == pytest.approx(0.68 / 1.1e-6)
    assert found["r3b_ohm"] == pytest.approx(525e3)
    assert found["mirror_out"] == pytest.approx(2.0 / 2.1)
    assert found["vbe1_v"] == 0.68
    assert found["buffer_offset_v"] == pytest.approx(-0.1e-3)
    assert found["dvbe_n"] * extract.thermal_voltage(27.0) * math.log(8) == pytest.approx(0.054)


def test_core_equation_gives_back_the_tap():
    found = extract.core(POINT, 27.0)
    assert extract.vref_core(found, 0.0) == pytest.approx(1.05, abs=1e-9)


def test_offset_on_a_lowers_the_tap():
    found = extract.core(POINT, 27.0)
    slope = found["mirror_out"] * found["r3b_ohm"] * (1 / found["r1_ohm"] + 1 / found["r2_ohm"])
    assert extract.vref_core(found, 1e-4) - 1.05 == pytest.approx(-1e-4 * slope, rel=1e-6)
    assert extract.vref_core(found, -1e-4) - 1.05 == pytest.approx(1e-4 * slope, rel=1e-6)


def test_dead_core_fails():
    with pytest.raises(MeasureError):
        extract.core(dict(POINT, op_q8_a=-1e-9), 27.0)
    with pytest.raises(MeasureError):
        extract.core(dict(POINT, op_leg_b_a=0.9e-6), 27.0)


def test_buffer_time_constant():
    found = extract.buffer({"buffer_f3_hz": 1e6, "ng_gain_vv": 2.4})
    assert found["buffer_tau_s"] == pytest.approx(1 / (2 * math.pi * 1e6))
    with pytest.raises(MeasureError):
        extract.buffer({"buffer_f3_hz": -1.0, "ng_gain_vv": 2.4})


# ----------------------------------------------------------------------------
# Auto-zero run
# ----------------------------------------------------------------------------
# A made-up run with known answers: core released at 1 us, start-up from
# 2 us with a 0.5 us time constant to 0.9 V, alive at 3 us, loop of 1 us to 1.05 V, ng
# steps of 0.05 mV at S4's second opening and 0.2 mV at its third closing,
# PD at 95 us with a 50 ns pull-down.

TIME = np.round(np.arange(0, 100 * US, 10e-9), 12)
RELEASE, ALIVE, START = 1 * US, 3 * US, 2 * US
ZERO_ENDS = [10 * US, 41 * US, 76 * US]
CLOSINGS = [11 * US, 42 * US, 77 * US]
OPENINGS = [37 * US, 72 * US, 95 * US]
POWER_DOWN = 95 * US


def pulses(rises, falls):
    return np.where(np.any([(TIME >= rise) & (TIME < fall) for rise, fall in zip(rises, falls)], axis=0), VDDA, 0.0)


def case(order=True, alive=True, glitch=False, drop=False):
    vbg = np.where(TIME < START, 0.0, 0.9 * (1 - np.exp(-(TIME - START) / 0.5e-6)))
    landed = 0.9 * (1 - math.exp(-(CLOSINGS[0] - START) / 0.5e-6))
    vbg = np.where(TIME < CLOSINGS[0], vbg, 1.05 + (landed - 1.05) * np.exp(-(TIME - CLOSINGS[0]) / 1e-6))
    offset = np.where(TIME < 40 * US, 0.2e-3 + 10.0 * (TIME - CLOSINGS[0]), 0.07e-3 - 0.3 * (TIME - CLOSINGS[2]))
    ng = 0.65 + np.where(TIME >= OPENINGS[1], 0.05e-3 + 2.0 * (TIME - OPENINGS[1]), 0.0)
    ng = ng + np.where(TIME >= CLOSINGS[2], 0.2e-3 - 2.0 * (TIME - CLOSINGS[2]), 0.0)
    vref = vbg * np.exp(-np.maximum(TIME - POWER_DOWN, 0.0) / 50e-9)
    s1 = pulses([3 * US, 38 * US, 73 * US], ZERO_ENDS)
    s4 = pulses(CLOSINGS, OPENINGS) if order else pulses([11 * US, 39 * US, 77 * US], [37 * US, 72 * US, 95 * US])
    return {
        "vbg": vbg, "vref": vref, "offset": offset, "ng": ng,
        "alive": np.where(((TIME >= ALIVE) & alive & ~(drop & (TIME >= 9.5 * US) & (TIME < 10.5 * US)))
                          | (glitch & (TIME >= 1.2 * US) & (TIME < 1.4 * US)), VDDA, 0.0),
        "pd_core": np.where((TIME < RELEASE) | (TIME >= POWER_DOWN), VDDA, 0.0),
        "pd_buf": np.where((TIME < 0.5 * US) | (TIME >= POWER_DOWN), VDDA, 0.0),
        "s1": s1, "s4": s4,
    }


def write(path, columns, skip=()):
    names = ["time"] + [name for name in extract.AZ_VECTORS if name not in skip]
    data = np.column_stack([TIME] + [columns[name] for name in names[1:]])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.12e")


def test_auto_zero_known_answers(tmp_path):
    path = tmp_path / "core_az.txt"
    write(path, case())
    found = extract.auto_zero(str(path), VDDA)
    assert found["alive_delay_s"] == pytest.approx(ALIVE - RELEASE, abs=20e-9)
    assert found["startup_delay_s"] == pytest.approx(START - RELEASE + 0.5e-6 * math.log(1 / 0.9), abs=20e-9)
    assert found["startup_tau_s"] == pytest.approx(0.5e-6, rel=0.02)
    assert found["wake_vbg_v"] == pytest.approx(0.9, rel=1e-3)
    assert found["loop_tau_s"] == pytest.approx(1e-6, rel=0.02)
    assert found["offset_wake_v"] == pytest.approx(0.2e-3, rel=1e-3)
    assert found["offset_zero_v"] == pytest.approx(0.07e-3, rel=1e-3)
    assert found["offset_drift_v_per_s"] == pytest.approx(-0.3, rel=1e-3)
    assert found["ng_step_open_v"] == pytest.approx(0.05e-3 + 2.0 * 100e-9, rel=0.01)
    assert found["ng_step_close_v"] == pytest.approx(0.2e-3 - 2.0 * 100e-9, rel=0.01)
    assert found["ng_droop_v_per_s"] == pytest.approx(2.0, rel=0.01)
    assert found["pd_tau_s"] == pytest.approx(50e-9, abs=10e-9)


def test_auto_zero_alive_after_a_pulse(tmp_path):
    path = tmp_path / "core_az.txt"
    write(path, case(glitch=True))
    found = extract.auto_zero(str(path), VDDA)
    assert found["alive_delay_s"] == pytest.approx(ALIVE - RELEASE, abs=20e-9)


def test_auto_zero_alive_falling_in_the_wake_zero_fails(tmp_path):
    path = tmp_path / "core_az.txt"
    write(path, case(drop=True))
    with pytest.raises(MeasureError):
        extract.auto_zero(str(path), VDDA)


def test_auto_zero_phases_out_of_order_fail(tmp_path):
    path = tmp_path / "core_az.txt"
    write(path, case(order=False))
    with pytest.raises(MeasureError):
        extract.auto_zero(str(path), VDDA)


def test_auto_zero_without_alive_fails(tmp_path):
    path = tmp_path / "core_az.txt"
    write(path, case(alive=False))
    with pytest.raises(MeasureError):
        extract.auto_zero(str(path), VDDA)


def test_auto_zero_missing_vector_fails(tmp_path):
    path = tmp_path / "core_az.txt"
    write(path, case(), skip=("ng",))
    with pytest.raises(MeasureError):
        extract.auto_zero(str(path), VDDA)


def test_auto_zero_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        extract.auto_zero(str(tmp_path / "none.txt"), VDDA)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

PARAMETERS = dict(extract.core(POINT, 27.0), offset_zero_v=6e-5, loop_tau_s=1e-6, ng_step_close_v=2e-4,
                  alive_delay_s=3.6e-6)


def side(vref):
    return {"vref_v": vref, "ripple_mv": 0.3, "wake_us": 15.0}


def test_error_is_the_magnitude_in_both_orders():
    above = run.figures(side(1.0503), side(1.0493), PARAMETERS)
    below = run.figures(side(1.0493), side(1.0503), PARAMETERS)
    assert above["vref_error_mv"] == pytest.approx(1.0, rel=1e-6)
    assert below["vref_error_mv"] == pytest.approx(1.0, rel=1e-6)
    assert above["model_vref_v"] == 1.0503 and below["transistor_vref_v"] == 1.0503


def test_comparison_of_nan_fails():
    with pytest.raises(MeasureError):
        run.figures(side(float("nan")), side(1.0493), PARAMETERS)


# ----------------------------------------------------------------------------
# Decks and phases
# ----------------------------------------------------------------------------

HEADER = ["* tt", ".temp 27", ".param vdd=3.3", ".param vddl=1.8"]


def test_build_drops_the_decks_own_supplies(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param vdd=3.3 vddl=1.8\n.param gain=2\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    text = run.build(HEADER, "cells.spice", str(deck), ["v1 a 0 1"])
    assert ".param vdd=3.3 vddl=1.8" not in text
    assert ".param gain=2" in text
    assert text.index("v1 a 0 1") < text.index(".control")
    assert text[1:len(HEADER) + 1] == HEADER


def test_build_without_control_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nr1 a 0 1k\n.end\n")
    with pytest.raises(run.BenchError):
        run.build(HEADER, "cells.spice", str(deck))


def test_phases_break_before_make():
    changes, end = phases.edges()
    assert end == pytest.approx(phases.CLOCK_FIRST + sum(cycles for _, cycles in phases.SEQUENCE) * phases.CLOCK_PERIOD)
    s2 = phases.pwl_points(changes, "s2")
    s3 = phases.pwl_points(changes, "s3")
    opens = [time for (time, level), (_, before) in zip(s2[1:], s2) if level == 0 and before == 1]
    closes = [time for (time, level), (_, before) in zip(s3[1:], s3) if level == 1 and before == 0]
    assert closes and all(any(0 < close - open_ < 10e-9 for open_ in opens) for close in closes)


# ----------------------------------------------------------------------------
# Ripple spectrum
# ----------------------------------------------------------------------------

STEP = 20e-9
RIPPLE_TIME = np.arange(0, 8 * 32e-6, STEP)


def ripple(first, second):
    return (1.05 + first * np.sin(2 * np.pi * RIPPLE_TIME / 32e-6)
            + second * np.cos(2 * np.pi * 2 * RIPPLE_TIME / 32e-6))


def write_ripple(path, time, value):
    np.savetxt(path, np.column_stack([time, value]), header="time vref", comments="", fmt="%.12e")


@pytest.mark.parametrize("first, second", [(100e-6, 40e-6), (40e-6, 100e-6)])
def test_spectrum_known_lines_either_order(tmp_path, first, second):
    path = tmp_path / "ripple.txt"
    write_ripple(path, RIPPLE_TIME, ripple(first, second))
    found, _, _ = spectrum.figures(str(path))
    assert found["harmonic_1_uv"] == pytest.approx(1e6 * first, rel=1e-3)
    assert found["harmonic_2_uv"] == pytest.approx(1e6 * second, rel=1e-3)
    assert found["harmonic_3_uv"] == pytest.approx(0.0, abs=1e-3)
    assert found["largest_khz"] == pytest.approx(31.25 if first > second else 62.5)
    assert found["periods"] == 8


def test_spectrum_part_period_fails(tmp_path):
    path = tmp_path / "ripple.txt"
    cut = RIPPLE_TIME < 7.5 * 32e-6
    write_ripple(path, RIPPLE_TIME[cut], ripple(1e-4, 0)[cut])
    with pytest.raises(MeasureError):
        spectrum.figures(str(path))


def test_spectrum_uneven_samples_fail():
    time = RIPPLE_TIME.copy()
    time[100:] += 5e-9
    with pytest.raises(MeasureError):
        spectrum.spectrum(time, ripple(1e-4, 0))


def test_spectrum_garbled_file_fails(tmp_path):
    path = tmp_path / "ripple.txt"
    path.write_text("time vref\n0 1.05\n2e-8 1.0x5\n")
    with pytest.raises(MeasureError):
        spectrum.figures(str(path))
    assert spectrum.main([str(path)]) == 1


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_failed_deck_fails(tmp_path):
    with pytest.raises(run.BenchError):
        run.simulate(str(tmp_path / "bad"), ["* bad deck", "r1 a 0 1k", "x1 a 0 nosuchcell", ".control", "op",
                                             ".endc", ".end"])


def test_model_without_a_parameter_fails(tmp_path):
    lines = [line for line in open(os.path.join(HERE, "..", "model", "parameters_tt.txt"))
             if not line.startswith("loop_tau_s")]
    path = tmp_path / "parameters.txt"
    path.write_text("".join(lines))
    with pytest.raises(run.BenchError):
        run.run_model(str(tmp_path), str(path), 3.3, 1.8, 10e-6)


def test_model_with_a_garbled_parameter_fails(tmp_path):
    text = open(os.path.join(HERE, "..", "model", "parameters_tt.txt")).read()
    path = tmp_path / "parameters.txt"
    path.write_text(text.replace("\nr1_ohm ", "\nr1_ohm x"))
    with pytest.raises(run.BenchError):
        run.run_model(str(tmp_path), str(path), 3.3, 1.8, 10e-6)
