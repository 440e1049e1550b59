# ============================================================================
# test_supply_current.py    tests of the supply current by block
# ============================================================================
import os
import statistics
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))

import supply_current
import supply_table
from waveform import MeasureError

VDDA = 3.3
PERIOD, AMPLIFY = 32e-6, 27e-6

# block currents in amplify and in zero, in A
AMPLIFY_CURRENT = {"control": 0.1e-6, "buffer": 11e-6, "ota": 10e-6, "startup": 0.4e-6,
                   "master": 8e-6, "leg_a": 2e-6, "leg_b": 2.1e-6, "leg_out": 1.9e-6}
ZERO_CURRENT = dict(AMPLIFY_CURRENT, ota=4e-6, master=6e-6)
BIAS_LEG = 0.5e-6


def _average(name):
    return (AMPLIFY_CURRENT[name] * AMPLIFY + ZERO_CURRENT[name] * (PERIOD - AMPLIFY)) / PERIOD


def write_case(path, drop=None, scale=None, garble=False, mirror_sign=1.0, stray=0.0):
    """Four auto-zero periods from 10 us with S4 high in amplify. Each block
    has its own source, so the bench's vdda source carries only stray (A),
    negative as ngspice gives a supply's current."""
    time = np.linspace(0, 140e-6, 28001)
    phase = np.mod(time - 10e-6, PERIOD)
    amplify = (time >= 10e-6) & (phase < AMPLIFY)
    waves = {"s4": np.where(amplify, VDDA, 0.0)}
    for name in AMPLIFY_CURRENT:
        waves[name] = np.where(amplify, AMPLIFY_CURRENT[name], ZERO_CURRENT[name])
    legs = waves["master"] + waves["leg_a"] + waves["leg_b"] + waves["leg_out"]
    waves["mirror"] = legs + BIAS_LEG
    waves["idd"] = np.full_like(time, -stray)
    waves["mirror"] = mirror_sign * waves["mirror"]
    if scale:
        waves[scale] = 2 * waves[scale]
    names = ["idd", "s4", "control", "buffer", "mirror", "ota", "startup", "master", "leg_a", "leg_b", "leg_out"]
    if drop:
        names.remove(drop)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index, moment in enumerate(time):
            row = [f"{moment:.9e}"] + [f"{waves[name][index]:.9e}" for name in names]
            if garble and index == 500:
                row[3] = "nonsense"
            handle.write(" ".join(row) + "\n")
    return path


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def test_known_block_currents(tmp_path):
    found = supply_current.figures(write_case(tmp_path / "case.txt"), 3, VDDA)
    assert found["ota_ua"] == pytest.approx(1e6 * _average("ota"), rel=1e-3)
    assert found["master_ua"] == pytest.approx(1e6 * _average("master"), rel=1e-3)
    assert found["leg_b_ua"] == pytest.approx(2.1, rel=1e-3)
    assert found["bias_leg_ua"] == pytest.approx(0.5, abs=2e-3)
    total = sum(_average(name) for name in AMPLIFY_CURRENT) + BIAS_LEG
    assert found["idd_ua"] == pytest.approx(1e6 * total, rel=1e-3)


def test_window_is_one_period(tmp_path):
    found = supply_current.figures(write_case(tmp_path / "case.txt"), 3, VDDA)
    # the amplify-phase value alone would be 10 uA
    assert found["ota_ua"] == pytest.approx(9.0625, rel=1e-3)


def test_doubled_block_doubles(tmp_path):
    found = supply_current.figures(write_case(tmp_path / "case.txt", scale="buffer"), 3, VDDA)
    assert found["buffer_ua"] == pytest.approx(22.0, rel=1e-3)


def test_unmeasured_block_fails(tmp_path):
    with pytest.raises(MeasureError):
        supply_current.figures(write_case(tmp_path / "case.txt", stray=0.5e-6), 3, VDDA)


def test_swapped_ammeter_sign_fails(tmp_path):
    with pytest.raises(MeasureError):
        supply_current.figures(write_case(tmp_path / "case.txt", mirror_sign=-1.0), 3, VDDA)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(MeasureError):
        supply_current.figures(write_case(tmp_path / "case.txt", drop="leg_out"), 3, VDDA)


def test_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        supply_current.figures(write_case(tmp_path / "case.txt", garble=True), 3, VDDA)


def test_missing_file_exits_nonzero(tmp_path):
    assert supply_current.main([str(tmp_path / "none.txt"), "--vdda", "3.3"]) == 1


def test_unknown_supply_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert supply_current.main([str(write_case(tmp_path / "case.txt"))]) == 1


# ----------------------------------------------------------------------------
# Table over samples
# ----------------------------------------------------------------------------

NOMINAL = {"master_ua": 8.0, "leg_a_ua": 2.0, "leg_b_ua": 2.0, "leg_out_ua": 2.0, "bias_leg_ua": 0.5,
           "ota_ua": 10.0, "buffer_ua": 11.0, "startup_ua": 0.4, "control_ua": 0.1}


def write_samples(folder, spreads, count=4, drop=None, garble=False):
    """count sample folders and a nominal one; each block i of spreads moves
    by spread times (-1.5, -0.5, 0.5, 1.5)."""
    offsets = [-1.5, -0.5, 0.5, 1.5][:count]
    for index in range(count + 1):
        name = "tt_temp_27.0_vdd_3.3" + (f"_sample_{index}" if index else "")
        run = folder / "spec" / "supply_current" / name
        run.mkdir(parents=True)
        values = dict(NOMINAL)
        if index:
            for block, spread in spreads.items():
                values[block] += spread * offsets[index - 1]
        values["idd_ua"] = sum(values.values())
        lines = [f"{key} = {value:.6e}" for key, value in values.items() if key != drop]
        if garble and index == 2:
            lines[0] = "master_ua = 8.0e+0x"
        (run / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def test_table_mean_and_sigma(tmp_path):
    folder = write_samples(tmp_path, {"buffer_ua": 0.4, "ota_ua": 0.2})
    rows, widest = supply_table.table([supply_table.read_post(path) for path in supply_table.sample_logs(folder)])
    by_name = {row[0]: row for row in rows}
    sigma = statistics.stdev([-1.5, -0.5, 0.5, 1.5])
    assert by_name["buffer_ua"][2] == pytest.approx(11.0)
    assert by_name["buffer_ua"][3] == pytest.approx(0.4 * sigma, rel=1e-4)
    assert by_name["ota_ua"][3] == pytest.approx(0.2 * sigma, rel=1e-4)
    assert by_name["idd_ua"][3] == pytest.approx(0.6 * sigma, rel=1e-4)
    assert widest == "buffer"


def test_widest_either_order(tmp_path):
    first = write_samples(tmp_path / "first", {"buffer_ua": 0.4, "ota_ua": 0.2})
    second = write_samples(tmp_path / "second", {"buffer_ua": 0.2, "ota_ua": 0.4})
    for folder, expected in ((first, "buffer"), (second, "error amplifier")):
        _, widest = supply_table.table([supply_table.read_post(path) for path in supply_table.sample_logs(folder)])
        assert widest == expected


def test_nominal_run_is_left_out(tmp_path):
    folder = write_samples(tmp_path, {"buffer_ua": 0.4})
    assert len(supply_table.sample_logs(folder)) == 4
    assert supply_table.main([str(folder), "--samples", "4"]) == 0


def test_wrong_sample_count_fails(tmp_path):
    folder = write_samples(tmp_path, {"buffer_ua": 0.4}, count=3)
    assert supply_table.main([str(folder), "--samples", "4"]) == 1


def test_missing_figure_fails(tmp_path):
    folder = write_samples(tmp_path, {"buffer_ua": 0.4}, drop="leg_b_ua")
    assert supply_table.main([str(folder), "--samples", "4"]) == 1


def test_garbled_figure_fails(tmp_path):
    folder = write_samples(tmp_path, {"buffer_ua": 0.4}, garble=True)
    assert supply_table.main([str(folder), "--samples", "4"]) == 1


def test_one_sample_fails():
    with pytest.raises(MeasureError):
        supply_table.table([dict(NOMINAL, idd_ua=34.0)])


def test_nan_figure_fails(tmp_path):
    folder = write_samples(tmp_path, {"buffer_ua": 0.4})
    log = supply_table.sample_logs(folder)[1]
    with open(log, "a") as handle:
        handle.write("ota_ua = nan\n")
    assert supply_table.main([str(folder), "--samples", "4"]) == 1
