# ============================================================================
# test_characteristics.py    tests of the datasheet table
# ============================================================================
import io
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import characteristics
from characteristics import TableError

ENTRY = [("Wake-up time", "2 pF", "us", None, ("tran/tt/post.log", "wake_us"), "wake", "core extracted"),
         ("Loop margin", "amplify", "deg", "loop_pm", None, None, "core extracted")]


def run_folder(tmp_path, wake, margins, printed="wake_us = 1.508220e+01\n"):
    spec = tmp_path / "spec"
    (spec / "tran" / "tt").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"wake,tt temp={index},{value},us,schematic" for index, value in enumerate(wake)]
    lines += [f"loop_pm,tt temp={index},{value},deg,schematic" for index, value in enumerate(margins)]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (spec / "tran" / "tt" / "post.log").write_text(printed)
    return str(tmp_path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("wake, margins", [([13.4, 18.3], [52.7, 71.5]), ([18.3, 13.4], [71.5, 52.7])])
def test_max_and_min_in_both_orders(tmp_path, wake, margins):
    table = characteristics.rows(run_folder(tmp_path, wake, margins), ENTRY)
    assert table[0][2:5] == ("", "15.08", "18.3")
    assert table[1][2:5] == ("52.7", "", "")


def test_worst_over_two_rows():
    values = {"peak_1us": [1.048, 1.052], "peak_100us": [1.050]}
    assert characteristics.extreme(values, ("peak_1us", "peak_100us"), max) == 1.052
    assert characteristics.extreme(values, ("peak_100us", "peak_1us"), min) == 1.048
    with pytest.raises(TableError):
        characteristics.extreme(values, ("peak_1us", "peak_1ms"), max)


def test_voltage_keeps_four_decimals():
    assert characteristics.number(1.05021, "V") == "1.0502"


def test_written_table_names_its_commit(tmp_path):
    out = io.StringIO()
    characteristics.write(characteristics.rows(run_folder(tmp_path, [15], [60]), ENTRY), "abc1234", out)
    text = out.getvalue()
    assert "commit abc1234" in text and "     - 18" not in text and "     - 15.08" in text


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_row_fails(tmp_path):
    folder = run_folder(tmp_path, [15], [60])
    entry = [("Gain", "", "dB", "ota_gain", None, None, "")]
    with pytest.raises(TableError):
        characteristics.rows(folder, entry)


def test_garbled_value_fails(tmp_path):
    folder = run_folder(tmp_path, ["fast"], [60])
    with pytest.raises(TableError):
        characteristics.rows(folder, ENTRY)


def test_missing_printed_figure_fails(tmp_path):
    folder = run_folder(tmp_path, [15], [60], printed="ripple_mv = 0.25\n")
    with pytest.raises(TableError):
        characteristics.rows(folder, ENTRY)


def test_missing_run_folder_fails(tmp_path):
    assert characteristics.main([str(tmp_path / "none"), "abc1234"]) == 1
