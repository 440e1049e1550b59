# ============================================================================
# test_waveform.py    tests of the transient measurements
# ============================================================================
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import make_tran_case
import tran
from waveform import MeasureError, average, crossings, gated_mean, peak_to_peak, period, read_wrdata, settling

TIME = np.linspace(0, 10e-6, 10001)
RIPPLE_MEAN = 0.5e-3 * (27 - 5) / 32


# ----------------------------------------------------------------------------
# Window figures
# ----------------------------------------------------------------------------

def test_average_of_quarter_duty_square():
    square = np.where(np.mod(TIME, 2e-6) < 0.5e-6, 1.0, 0.0)
    assert average(TIME, square, 0, 8e-6) == pytest.approx(0.25, abs=2e-3)


def test_peak_to_peak_either_order():
    rising = np.interp(TIME, [0, 5e-6, 10e-6], [-1.0, 2.0, 2.0])
    falling = np.interp(TIME, [0, 5e-6, 10e-6], [2.0, -1.0, -1.0])
    assert peak_to_peak(TIME, rising, 1e-6, 9e-6) == pytest.approx(2.4, rel=1e-3)
    assert peak_to_peak(TIME, falling, 1e-6, 9e-6) == pytest.approx(2.4, rel=1e-3)


def test_window_outside_run_fails():
    with pytest.raises(MeasureError):
        average(TIME, TIME, 5e-6, 11e-6)


def test_crossings_tell_edges_apart():
    pulse = np.where((TIME > 2e-6) & (TIME < 6e-6), 1.0, 0.0)
    assert crossings(TIME, pulse, 0.5, rising=True)[0] == pytest.approx(2e-6, abs=2e-9)
    assert crossings(TIME, pulse, 0.5, rising=False)[0] == pytest.approx(6e-6, abs=2e-9)


def test_period_between_rising_edges():
    clock = np.where(np.mod(TIME, 3e-6) < 1e-6, 1.0, 0.0)
    start, end = period(TIME, clock, 0.5, 1)
    assert (start, end) == (pytest.approx(3e-6, abs=2e-9), pytest.approx(6e-6, abs=2e-9))
    with pytest.raises(MeasureError):
        period(TIME, clock, 0.5, 5)


def test_gated_mean_keeps_gated_part_only():
    gate = np.where(np.mod(TIME, 2e-6) < 1e-6, 1.0, 0.0)
    value = np.where(gate > 0.5, 1.0, -3.0)
    assert gated_mean(TIME, value, gate, 0.5, 0, 8e-6) == pytest.approx(1.0, abs=1e-2)
    assert gated_mean(TIME, -value, gate, 0.5, 0, 8e-6) == pytest.approx(-1.0, abs=1e-2)


def test_gate_never_high_fails():
    with pytest.raises(MeasureError):
        gated_mean(TIME, TIME, np.zeros_like(TIME), 0.5, 0, 8e-6)


def test_settling_of_exponential():
    rise = 1 - np.exp(-np.clip(TIME - 1e-6, 0, None) / 0.5e-6)
    expected = 0.5e-6 * math.log(200)
    assert settling(TIME, rise, 1.0, 0.005, 1e-6) == pytest.approx(expected, rel=1e-2)


def test_settling_takes_last_excursion_either_side():
    over = np.interp(TIME, [0, 2e-6, 4e-6, 10e-6], [0, 1.1, 1.0, 1.0])
    under = np.interp(TIME, [0, 2e-6, 4e-6, 10e-6], [2, 0.9, 1.0, 1.0])
    assert settling(TIME, over, 1.0, 0.005, 0) == pytest.approx(2e-6 + 2e-6 * 0.095 / 0.1, rel=1e-3)
    assert settling(TIME, under, 1.0, 0.005, 0) == pytest.approx(2e-6 + 2e-6 * 0.095 / 0.1, rel=1e-3)


def test_settling_never_reached_fails():
    with pytest.raises(MeasureError):
        settling(TIME, TIME * 2e5, 1.0, 0.005, 0)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["vref"])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time vref\n0 1.0\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vref"])


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time vref\n0 1.0\n1e-9 1.0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vref", "idd"])


# ----------------------------------------------------------------------------
# Whole-macro figures
# ----------------------------------------------------------------------------

def test_tran_figures_of_synthetic_case(tmp_path):
    path = tmp_path / "tran.txt"
    make_tran_case.write(path)
    found = tran.figures(path, 3, 3.3, 1.8)
    assert found["vref_v"] == pytest.approx(1.05 + 0.5e-3 * (27 - 5) / 32, abs=2e-5)
    assert found["ripple_mv"] == pytest.approx(1.0, abs=0.02)
    assert found["wake_us"] == pytest.approx(math.log(200), rel=0.02)
    assert found["idd_ua"] == pytest.approx(30.0, rel=1e-3)
    assert found["az_offset_mv"] == pytest.approx(0.2, abs=0.01)
    assert found["out_minus_ng_mv"] == pytest.approx(40.0, rel=1e-3)
    assert found["period_us"] == pytest.approx(32.0, abs=0.01)


@pytest.mark.parametrize("steps, largest", [((2e-3, -5e-3, 3e-3), -5.0), ((-2e-3, 5e-3, -3e-3), 5.0),
                                             ((4e-3, 1e-3, -1e-3), 4.0), ((-1e-3, 1e-3, -4e-3), -4.0)])
def test_ng_step_takes_largest_with_sign(tmp_path, steps, largest):
    path = tmp_path / "tran.txt"
    make_tran_case.write(path, ng_steps=steps)
    assert tran.figures(path, 3, 3.3, 1.8)["ng_step_mv"] == pytest.approx(largest, abs=1e-6)


def test_ng_step_skips_the_closing_after_the_wake():
    time = np.linspace(0, 10e-6, 1001)
    s4 = np.where(time > 2e-6, 3.3, 0.0)
    ng = np.where(time > 2e-6, 0.7, 0.6)
    with pytest.raises(MeasureError):
        tran.ng_step(time, ng, s4, 1.65)


# A gate edge of EDGE crosses GATE_LEVEL at level/VDDA of the way up and
# (1 - level/VDDA) of the way down, so each gap reads this much short.
GAP_SHORTFALL = make_tran_case.EDGE * (1 - 2 * tran.GATE_LEVEL / make_tran_case.VDDA)


@pytest.mark.parametrize("gaps_23, gaps_32", [((4e-9, 3e-9, 5e-9), (5e-9, 6e-9, 7e-9)),
                                              ((5e-9, 4e-9, 3e-9), (7e-9, 6e-9, 5e-9))])
def test_handover_gaps_take_smallest_either_order(tmp_path, gaps_23, gaps_32):
    path = tmp_path / "tran.txt"
    make_tran_case.write(path, gaps_23=gaps_23, gaps_32=gaps_32)
    found = tran.figures(path, 3, 3.3, 1.8)
    assert found["gap_s2_s3_ns"] == pytest.approx(1e9 * (3e-9 - GAP_SHORTFALL), abs=0.01)
    assert found["gap_s3_s2_ns"] == pytest.approx(1e9 * (5e-9 - GAP_SHORTFALL), abs=0.01)


def test_handover_overlap_reads_negative(tmp_path):
    path = tmp_path / "tran.txt"
    make_tran_case.write(path, gaps_23=(4e-9, -2e-9, 5e-9))
    found = tran.figures(path, 3, 3.3, 1.8)
    assert found["gap_s2_s3_ns"] == pytest.approx(1e9 * (-2e-9 - GAP_SHORTFALL), abs=0.01)


def test_handover_missing_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        tran.handover_gap(time, np.zeros_like(time), np.where(time > 5e-6, 3.3, 0.0), 1.0, 0.0)


def test_ready_lead_either_side(tmp_path):
    # VREF settles to the period's mean, which the ripple lifts by RIPPLE_MEAN
    band = 0.005 * (1.05 + RIPPLE_MEAN) - RIPPLE_MEAN
    settled = make_tran_case.RELEASE + math.log(1.05 / band) * make_tran_case.TAU
    for ready_at in (5e-6, 9e-6):
        path = tmp_path / f"ready_{ready_at:g}.txt"
        make_tran_case.write(path, ready_at=ready_at)
        found = tran.figures(path, 3, 3.3, 1.8)
        assert found["ready_lead_us"] == pytest.approx(max(0.0, 1e6 * (settled - ready_at)), abs=0.01)
        assert found["ready_after_us"] == pytest.approx(1e6 * (ready_at - settled), abs=0.01)


def test_ready_never_rising_fails(tmp_path):
    path = tmp_path / "tran.txt"
    make_tran_case.write(path, ready_at=1.0)
    with pytest.raises(MeasureError):
        tran.figures(path, 3, 3.3, 1.8)


def test_vref_peak_after_release_only(tmp_path):
    path = tmp_path / "plain.txt"
    make_tran_case.write(path)
    assert tran.figures(path, 3, 3.3, 1.8)["vref_peak_v"] == pytest.approx(1.0505, abs=1e-4)
    path = tmp_path / "bump.txt"
    make_tran_case.write(path, bump=0.3)
    assert tran.figures(path, 3, 3.3, 1.8)["vref_peak_v"] == pytest.approx(1.35, abs=2e-3)


def test_tran_main_fails_on_missing_file(tmp_path, capsys):
    assert tran.main([str(tmp_path / "absent.txt"), "--vdda", "3.3", "--vddl", "1.8"]) == 1
    assert "error:" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Line and temperature coefficient
# ----------------------------------------------------------------------------

def test_line_either_direction(tmp_path, capsys):
    import line
    for low, high in ((1.050, 1.052), (1.052, 1.050)):
        make_tran_case.write(tmp_path / "low.txt", low, 3.0)
        make_tran_case.write(tmp_path / "high.txt", high, 3.6)
        assert line.main([str(tmp_path / "low.txt"), str(tmp_path / "high.txt")]) == 0
        printed = capsys.readouterr().out
        assert "dvref_mv = 2.0000" in printed


def test_line_garbled_file_fails(tmp_path, capsys):
    import line
    (tmp_path / "low.txt").write_text("time vref s4\n0 nope 0\n")
    make_tran_case.write(tmp_path / "high.txt", 1.05, 3.6)
    assert line.main([str(tmp_path / "low.txt"), str(tmp_path / "high.txt")]) == 1


def test_box_method_known_answer_either_slope():
    import tc
    rising = {-40.0: 1.049, 27.0: 1.050, 125.0: 1.0506}
    falling = {-40.0: 1.0506, 27.0: 1.050, 125.0: 1.049}
    expected = 1e6 * 0.0016 / (1.050 * 165)
    assert tc.box(rising) == pytest.approx(expected, rel=1e-6)
    assert tc.box(falling) == pytest.approx(expected, rel=1e-6)


def test_box_method_needs_nominal():
    import tc
    with pytest.raises(MeasureError):
        tc.box({-40.0: 1.0, 125.0: 1.1, 60.0: 1.05})


def test_tc_from_files(tmp_path, capsys):
    import tc
    items = []
    for temperature, level in ((-40, 1.049), (27, 1.050), (125, 1.0506)):
        make_tran_case.write(tmp_path / f"tc_{temperature}.txt", level, 3.3)
        items += ["--reading", str(temperature), str(tmp_path / f"tc_{temperature}.txt")]
    assert tc.main(items + ["--vdda", "3.3"]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("tc_ppm = ")[1].split()[0])
    assert value == pytest.approx(1e6 * 0.0016 / ((1.050 + RIPPLE_MEAN) * 165), rel=1e-3)


def test_tc_missing_temperature_file_fails(tmp_path):
    import tc
    assert tc.main(["--reading", "27", str(tmp_path / "absent.txt"), "--vdda", "3.3"]) == 1


def test_repeated_time_keeps_later_sample_and_backwards_time_fails(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("time vref\n0 1.0\n1e-9 2.0\n1e-9 3.0\n2e-9 4.0\n")
    wave = read_wrdata(path, ["vref"])
    assert list(wave["vref"]) == [1.0, 3.0, 4.0]
    path.write_text("time vref\n0 1.0\n2e-9 2.0\n1e-9 3.0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vref"])


# ----------------------------------------------------------------------------
# Tap peak, alive rises and the guard's release
# ----------------------------------------------------------------------------

def test_vbg_peak_after_release_only(tmp_path):
    # the operating point before release holds vbg at ARTEFACT, which no figure may read
    path = tmp_path / "plain.txt"
    make_tran_case.write(path)
    assert tran.figures(path, 3, 3.3, 1.8)["vbg_peak_v"] == pytest.approx(1.05, abs=1e-6)
    path = tmp_path / "bump.txt"
    make_tran_case.write(path, vbg_bumps=((1e-6, -0.9), (6e-6, 0.3)))
    assert tran.figures(path, 3, 3.3, 1.8)["vbg_peak_v"] == pytest.approx(1.35, abs=2e-3)


@pytest.mark.parametrize("bumps", [((5e-6, 0.2), (9e-6, 0.12)), ((5e-6, 0.12), (9e-6, 0.2))])
def test_vbg_peak_takes_highest_either_order(tmp_path, bumps):
    path = tmp_path / "tran.txt"
    make_tran_case.write(path, vbg_bumps=bumps)
    assert tran.figures(path, 3, 3.3, 1.8)["vbg_peak_v"] == pytest.approx(1.25, abs=2e-3)


@pytest.mark.parametrize("edges, rises", [((4e-6,), 1), ((4e-6, 6e-6, 7e-6), 2), ((1e-6,), 0),
                                          ((1e-6, 3e-6, 5e-6), 1), ((4e-6, 6e-6), 1)])
def test_alive_rises_after_release(tmp_path, edges, rises):
    # PD falls at 2 us: a rise before it is not counted, and a fall is never a rise
    path = tmp_path / "tran.txt"
    make_tran_case.write(path, alive_edges=edges)
    assert tran.figures(path, 3, 3.3, 1.8)["alive_rises"] == rises


def test_wake_from_guard_release(tmp_path):
    # VREF starts at the guard's release, 6 us after PD falls
    band = 0.005 * (1.05 + RIPPLE_MEAN) - RIPPLE_MEAN
    settle = math.log(1.05 / band) * make_tran_case.TAU
    path = tmp_path / "startup.txt"
    make_tran_case.write(path, guard_at=8e-6, ready_at=15e-6, alive_edges=(5e-6, 9e-6, 10e-6, 11e-6, 12e-6))
    found = tran.figures(path, 3, 3.3, 1.8, "guard")
    assert found["wake_us"] == pytest.approx(1e6 * settle, abs=0.01)
    assert found["alive_rises"] == 2
    # taken from PD the same run reads 6 us longer and counts the early rise
    found = tran.figures(path, 3, 3.3, 1.8, "pd")
    assert found["wake_us"] == pytest.approx(1e6 * settle + 6, abs=0.01)
    assert found["alive_rises"] == 3


def test_guard_takes_last_release(tmp_path):
    path = tmp_path / "startup.txt"
    make_tran_case.write(path, guard_at=8e-6, guard_edges=(3e-6, 4e-6, 8e-6), ready_at=15e-6)
    assert tran.guard_release(*_time_and(path, "good"), 1.65) == pytest.approx(8e-6, abs=6e-9)


def _time_and(path, name):
    wave = tran.read_wrdata(path, [name])
    return wave["time"], wave[name]


@pytest.mark.parametrize("edges", [(), (8e-6, 30e-6)])
def test_guard_never_releasing_or_falling_back_fails(tmp_path, edges):
    path = tmp_path / "startup.txt"
    make_tran_case.write(path, guard_at=8e-6, guard_edges=edges, ready_at=15e-6)
    with pytest.raises(MeasureError):
        tran.figures(path, 3, 3.3, 1.8, "guard")


def test_guard_release_needs_its_vector(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    make_tran_case.write(path, guard_at=8e-6, ready_at=15e-6)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    drop = header.index("good")
    path.write_text("\n".join(" ".join(field for index, field in enumerate(line.split()) if index != drop)
                              for line in lines) + "\n")
    assert tran.main([str(path), "--release", "guard", "--vdda", "3.3", "--vddl", "1.8"]) == 1
    assert "no vector good" in capsys.readouterr().out
