# ============================================================================
# test_points.py    tests of the one-process-per-point bench runner
# ============================================================================
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import points
from points import PointError

HEADER = ["* ss_cold", ".option seed=1", ".temp -40", ".param vdd=3.0", ".param vddl=1.62"]


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def test_parse_point():
    assert points.parse_point("temp=-40") == ("temp", -40.0)
    assert points.parse_point("vdd=3.6") == ("vdd", 3.6)


@pytest.mark.parametrize("text", ["temp:-40", "temp=", "=3.0", "vdd=3.0.1", "vdd=fast"])
def test_garbled_point_fails(text):
    with pytest.raises(PointError):
        points.parse_point(text)


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

BODY = ["* title", "vdda vdda 0 {vdd}", ".param vdd=3.3 vddl=1.8 load=2p", ".control", "tran 1n 1u", ".endc", ".end"]


def test_temperature_point_replaces_the_corner_temperature():
    deck = points.point_deck(HEADER, "cells.spice", BODY, "temp", 125.0)
    temps = [line for line in deck if line.startswith(".temp")]
    assert temps == [".temp 125"]
    assert ".include cells.spice" in deck
    assert "* title" not in deck


def test_parameter_point_follows_the_corner_value():
    deck = points.point_deck(HEADER, "cells.spice", BODY, "vdd", 3.6)
    assert deck.index(".param vdd=3.6") == deck.index(".control") - 1
    assert deck.index(".param vdd=3.6") > deck.index(".param vdd=3.0")
    assert ".temp -40" in deck


def test_deck_own_corner_parameters_are_dropped():
    deck = points.point_deck(HEADER, "cells.spice", BODY, "temp", 125.0)
    assert ".param vdd=3.0" in deck and ".param vddl=1.62" in deck
    assert ".param load=2p" in deck
    assert not [line for line in deck if "vdd=3.3" in line or "vddl=1.8" in line]


def test_deck_parameters_stay_without_corner_values():
    deck = points.point_deck(HEADER[:3], "cells.spice", BODY, "temp", 125.0)
    assert ".param vdd=3.3 vddl=1.8 load=2p" in deck


def test_header_without_temperature_fails():
    with pytest.raises(PointError):
        points.point_deck(HEADER[:2], "cells.spice", BODY, "temp", 125.0)


def test_deck_without_end_fails():
    with pytest.raises(PointError):
        points.point_deck(HEADER, "cells.spice", BODY[:3], "vdd", 3.0)


# ----------------------------------------------------------------------------
# Includes
# ----------------------------------------------------------------------------

def test_inline_writes_project_includes_in_place(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "inner.spice").write_text("r1 a 0 1k\nx1 a $ROOT/x\n")
    (tmp_path / "deck.sp").write_text("* title\n.include lib/inner.spice\n.include /opt/kit.spice\n.end\n")
    lines = points.inline(str(tmp_path / "deck.sp"))
    assert lines[1] == "r1 a 0 1k"
    assert lines[2] == f"x1 a {points.LINK}/x"
    assert lines[3] == ".include /opt/kit.spice"


def test_run_deck_links_the_project(tmp_path):
    # a folder with capitals, which ngspice would lower in a .model line
    where = tmp_path / "Run" / "temp_27"
    deck = ["* link", "v1 a 0 1", "r1 a 0 1k", ".op", ".end"]
    for _ in range(2):
        status, bad, _ = points.run_deck(str(where), deck)
        assert status == 0 and not bad
        assert os.path.realpath(where / points.LINK) == os.path.realpath(points.ROOT)


def test_inline_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.include absent.spice\n.end\n")
    with pytest.raises(PointError):
        points.inline(str(tmp_path / "deck.sp"))


def test_inline_self_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.include deck.sp\n.end\n")
    with pytest.raises(PointError):
        points.inline(str(tmp_path / "deck.sp"))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_log_lines_that_void_a_run():
    assert points.FAILURE.match("Error: Could not find include file bandgap_core.spice")
    assert points.FAILURE.match("Instance: a.x   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.")
    assert points.FAILURE.match("error: operating point out of range")
    assert not points.FAILURE.match("Note: Simulation executed from .control section")


def test_run_needs_the_signoff_environment(tmp_path):
    with pytest.raises(PointError):
        points.run(str(tmp_path / "deck.sp"), [("temp", 27.0)], {})


def test_run_missing_header_fails(tmp_path):
    environment = {"SIGNOFF_HEADER": str(tmp_path / "absent.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(PointError):
        points.run(str(tmp_path / "deck.sp"), [("temp", 27.0)], environment)


def _environment(tmp_path):
    (tmp_path / "header.spice").write_text("\n".join(HEADER) + "\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}


def test_run_passes_and_writes_each_point(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nv1 a 0 {vdd}\nr1 a 0 1k\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n")
    failed = points.run(str(deck), [("vdd", 3.0), ("vdd", 3.6)], _environment(tmp_path))
    assert failed == []
    low = (tmp_path / "vdd_3" / "out.txt").read_text().split()
    high = (tmp_path / "vdd_3.6" / "out.txt").read_text().split()
    assert float(low[-1]) == pytest.approx(3.0)
    assert float(high[-1]) == pytest.approx(3.6)


@pytest.mark.parametrize("line", ["r1 a 0", "x1 a 0 absent_cell"])
def test_run_reports_a_failed_simulation(tmp_path, line):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* title\nv1 a 0 {{vdd}}\nr2 a 0 1k\n{line}\n.control\nop\n.endc\n.end\n")
    failed = points.run(str(deck), [("temp", 125.0)], _environment(tmp_path))
    assert len(failed) == 1 and failed[0].startswith("temp=125")
