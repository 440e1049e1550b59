# ============================================================================
# test_loopstep.py    tests of the step-response overshoot
# ============================================================================
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))

import loopstep
from waveform import MeasureError

TIME = np.linspace(0, 60e-6, 60001)
STEP_AT = 20e-6


def second_order(damping, size, natural=2 * math.pi * 200e3):
    """Step of size at STEP_AT through a second-order low-pass, on 1.05 V."""
    t = np.clip(TIME - STEP_AT, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    shape = 1 - np.exp(-damping * natural * t) * (np.cos(damped * t) + damping * natural / damped * np.sin(damped * t))
    return 1.05 + size * shape


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("damping, expected", [(0.5, 16.3), (0.7, 4.6)])
def test_overshoot_of_second_order(damping, expected):
    change, percent = loopstep.overshoot(TIME, second_order(damping, 10e-3), STEP_AT)
    assert change == pytest.approx(10e-3, rel=1e-3)
    assert percent == pytest.approx(expected, abs=0.2)


def test_falling_step_gives_the_same_overshoot():
    change, percent = loopstep.overshoot(TIME, second_order(0.5, -10e-3), STEP_AT)
    assert change == pytest.approx(-10e-3, rel=1e-3)
    assert percent == pytest.approx(16.3, abs=0.2)


def test_no_overshoot_when_overdamped():
    tau = 2e-6
    value = 1.05 + 5e-3 * (1 - np.exp(-np.clip(TIME - STEP_AT, 0, None) / tau))
    assert loopstep.overshoot(TIME, value, STEP_AT)[1] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("pm, expected", [(45, 16.3), (60, 6.4), (76.35, 0.0)])
def test_predicted_overshoot(pm, expected):
    assert loopstep.predicted_overshoot(pm) == pytest.approx(expected, abs=0.1)


def test_lower_margin_predicts_more_overshoot():
    assert loopstep.predicted_overshoot(50) > loopstep.predicted_overshoot(70)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_flat_trace_fails():
    with pytest.raises(MeasureError):
        loopstep.overshoot(TIME, np.full_like(TIME, 1.05), STEP_AT)


def test_short_trace_fails():
    short = TIME < 30e-6
    with pytest.raises(MeasureError):
        loopstep.overshoot(TIME[short], second_order(0.5, 1e-3)[short], STEP_AT)


@pytest.mark.parametrize("pm", [0, 95])
def test_margin_outside_range_fails(pm):
    with pytest.raises(MeasureError):
        loopstep.predicted_overshoot(pm)


def test_missing_and_garbled_files_fail(tmp_path):
    assert loopstep.main([str(tmp_path / "none.txt"), "--step-at", "20e-6"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vbg\n0 1.05\nx y\n")
    assert loopstep.main([str(garbled), "--step-at", "20e-6"]) == 1
