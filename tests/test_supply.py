# ============================================================================
# test_supply.py    tests of the supply-order and ramp figures
# ============================================================================
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))

import supply
from waveform import MeasureError

VDDA = 3.3
VDDL = 1.8
TIME = np.linspace(0, 200e-6, 20001)
NAMES = ["vdda", "vddl", "vref", "idd", "ready", "s1", "s2", "s3", "s4", "alive", "good"]


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def pulses(start, period, width):
    """Gate at VDDA for width, once per period from start."""
    phase = np.mod(TIME - start, period)
    return np.where((TIME >= start) & (phase < width), VDDA, 0.0)


def order_run(ready_at=150e-6, settle_at=140e-6, overlap=0.0, idd=0.4e-6, vref_missing=0.0):
    """VDDL missing from 0 to 100 us, VREF rising to 1.05 V from 110 us and
    settling at settle_at, READY at ready_at, S4 every 20 us from 120 us and
    S2 closing 1 us after each S4 opening, earlier by overlap."""
    wave = {name: np.zeros_like(TIME) for name in NAMES}
    wave["vdda"][:] = VDDA
    wave["vddl"] = np.clip((TIME - 100e-6) / 1e-6, 0, 1) * VDDL
    rise = np.clip((TIME - 110e-6) / (settle_at - 110e-6), 0, 1)
    wave["vref"] = 1.05 * rise + np.where(TIME < 100e-6, vref_missing, 0.0)
    wave["idd"] = np.where(TIME < 105e-6, -idd, -35e-6)
    wave["ready"] = np.where(TIME > ready_at, VDDL, 0.0)
    wave["s4"] = pulses(120e-6, 20e-6, 15e-6)
    wave["s2"] = pulses(136e-6 - overlap, 20e-6, 3e-6)
    wave["good"] = np.where(TIME > 105e-6, VDDA, 0.0)
    return wave


def write(path, wave):
    with open(path, "w") as handle:
        handle.write("time " + " ".join(NAMES) + "\n")
        for index, time in enumerate(TIME):
            handle.write(f"{time:.9e} " + " ".join(f"{wave[name][index]:.9e}" for name in NAMES) + "\n")
    return str(path)


def order(path):
    return supply.order_figures(path, (20e-6, 100e-6), 100e-6, VDDA, VDDL)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_order_known_answer(tmp_path):
    found = order(write(tmp_path / "run.txt", order_run()))
    assert found["idd_missing_ua"] == pytest.approx(0.4, rel=1e-3)
    assert found["vref_v"] == pytest.approx(1.05, rel=1e-3)
    assert found["vref_missing_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["overlap_ns"] == 0
    assert found["ready_lead_us"] == 0
    # VREF enters its 0.5 % band 0.5 % of 30 us before 140 us
    assert found["ready_after_us"] == pytest.approx(10.15, abs=0.05)


def test_ready_before_vref_is_a_lead(tmp_path):
    found = order(write(tmp_path / "run.txt", order_run(ready_at=130e-6)))
    assert found["ready_lead_us"] == pytest.approx(9.85, abs=0.05)


def test_overlap_is_measured(tmp_path):
    found = order(write(tmp_path / "run.txt", order_run(overlap=2e-6)))
    assert found["overlap_ns"] == pytest.approx(4 * 1000, rel=0.02)


def test_vref_missing_either_sign(tmp_path):
    high = order(write(tmp_path / "high.txt", order_run(vref_missing=3e-3)))
    low = order(write(tmp_path / "low.txt", order_run(vref_missing=-3e-3)))
    assert high["vref_missing_mv"] == pytest.approx(3.0, rel=1e-3)
    assert low["vref_missing_mv"] == pytest.approx(3.0, rel=1e-3)


def test_switch_missing_takes_the_highest_gate(tmp_path):
    first = order_run()
    first["s1"] = np.where((TIME > 70e-6) & (TIME < 80e-6), 0.7, 0.0)
    first["s3"] = np.where((TIME > 70e-6) & (TIME < 80e-6), 0.3, 0.0)
    second = order_run()
    second["s1"] = first["s3"]
    second["s3"] = first["s1"]
    assert order(write(tmp_path / "a.txt", first))["switch_missing_v"] == pytest.approx(0.7)
    assert order(write(tmp_path / "b.txt", second))["switch_missing_v"] == pytest.approx(0.7)


def test_ramp_known_answer(tmp_path):
    wave = order_run()
    wave["vdda"] = np.clip(TIME / 100e-6, 0, 1) * VDDA
    wave["good"] = np.where((TIME > 80e-6) | ((TIME > 20e-6) & (TIME < 21e-6)), wave["vdda"], 0.0)
    wave["alive"] = np.where((TIME > 30e-6) & (TIME < 40e-6), wave["vdda"], 0.0)
    found = supply.ramp_figures(write(tmp_path / "run.txt", wave), VDDA, VDDL)
    # the twitch at 20 us, with VDDA at 0.66 V, is not the release
    assert found["vdda_good_v"] == pytest.approx(0.8 * VDDA, rel=0.01)
    # alive above VDDL / 2 from 30 us to 40 us, with VDDA at 1 to 1.3 V
    assert found["alive_early_us"] == pytest.approx(10.0, abs=0.05)
    assert found["vref_peak_v"] == pytest.approx(1.05, rel=1e-3)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        order(str(tmp_path / "absent.txt"))


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "run.txt", order_run())
    with open(path, "a") as handle:
        handle.write("1.0e-3 nan-ish\n")
    with pytest.raises(MeasureError):
        order(path)


def test_vddl_present_in_missing_window_fails(tmp_path):
    wave = order_run()
    wave["vddl"][:] = VDDL
    with pytest.raises(MeasureError):
        order(write(tmp_path / "run.txt", wave))


def test_ready_never_rising_fails(tmp_path):
    with pytest.raises(MeasureError):
        order(write(tmp_path / "run.txt", order_run(ready_at=1.0)))


def test_command_line_fails_without_supplies(tmp_path):
    path = write(tmp_path / "run.txt", order_run())
    assert supply.main(["ramp", path, "--vdda", "nan", "--vddl", "nan"]) == 1


def test_first_period_after_a_wake_fails(tmp_path):
    # S4 closes at 120 us for 7 us (a wake cut short), then at 127 and
    # 147 us: the last whole period is the first after the wake
    wave = order_run(settle_at=115e-6)
    wave["s4"] = np.where(((TIME > 120e-6) & (TIME < 125e-6)) | ((TIME > 127e-6) & (TIME < 142e-6)) |
                          ((TIME > 147e-6) & (TIME < 162e-6)), VDDA, 0.0)
    wave["s2"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError):
        order(write(tmp_path / "run.txt", wave))


def test_two_s4_closings_fail(tmp_path):
    wave = order_run(settle_at=115e-6)
    wave["s4"] = np.where(((TIME > 120e-6) & (TIME < 135e-6)) | ((TIME > 140e-6) & (TIME < 155e-6)), VDDA, 0.0)
    with pytest.raises(MeasureError):
        order(write(tmp_path / "run.txt", wave))
