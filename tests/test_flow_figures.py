# ============================================================================
# test_flow_figures.py    tests of the flow's route and slack figures
# ============================================================================
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import figures
from figures import ReportError

# Six violations in the form that the detailed router writes them
REPORT_SIX = """violation type: Short
\tsrcs: net:s3_next net:clknet_1_1__leaf_clk
\tbbox = (15.3400, 44.6400) - (15.4800, 44.7800) on Layer met1
violation type: Short
\tsrcs: net:_15_ net:count\\[4\\]
\tbbox = (37.8800, 23.5600) - (38.0200, 23.7000) on Layer met1
violation type: Short
\tsrcs: net:_24_ net:state\\[0\\]
\tbbox = (39.7200, 36.4800) - (39.8600, 36.6200) on Layer met1
violation type: Short
\tsrcs: net:settle net:wake
\tbbox = (30.5200, 48.2300) - (30.6600, 48.3700) on Layer met2
violation type: Short
\tsrcs: net:settle net:wake
\tbbox = (30.5200, 48.2300) - (30.6600, 48.2700) on Layer met2
violation type: Metal Spacing
\tsrcs: net:state\\[2\\]
\tbbox = (36.8850, 25.1050) - (37.1750, 25.2000) on Layer met1
"""

LOG_SIX = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 6 violations.
[INFO DRT-0199]   Number of violations = 6.
"""

LOG_CLEAN = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0195] Start 3rd guides tiles iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
Design area 965 um^2 49% utilization.
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def six(tmp_path):
    return write(tmp_path, "drc_six.rpt", REPORT_SIX), write(tmp_path, "route_six.log", LOG_SIX)


def clean(tmp_path):
    return write(tmp_path, "drc_clean.rpt", ""), write(tmp_path, "route_clean.log", LOG_CLEAN)


def timing(setup, hold):
    return f"startup banner\n\nworst slack max {setup}\nworst slack min {hold}\n"


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def test_route_report_with_six_violations(tmp_path):
    assert figures.route_violations(*six(tmp_path)) == 6


def test_clean_route_reads_zero(tmp_path):
    assert figures.route_violations(*clean(tmp_path)) == 0


def test_router_count_is_the_last_iteration():
    assert figures.router_count(LOG_CLEAN) == 0
    assert figures.router_count(LOG_CLEAN + "[INFO DRT-0199]   Number of violations = 2.\n") == 2


def test_missing_route_report_fails(tmp_path):
    _, log = clean(tmp_path)
    with pytest.raises(ReportError):
        figures.route_violations(str(tmp_path / "5_route_drc.rpt"), log)


def test_missing_route_log_fails(tmp_path):
    report, _ = clean(tmp_path)
    with pytest.raises(ReportError):
        figures.route_violations(report, str(tmp_path / "5_2_route.log"))


def test_route_log_without_count_fails(tmp_path):
    report, _ = clean(tmp_path)
    log = write(tmp_path, "route.log", "[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(ReportError):
        figures.route_violations(report, log)


def test_report_and_router_count_disagree_fails(tmp_path):
    report, _ = clean(tmp_path)
    _, log = six(tmp_path)
    with pytest.raises(ReportError):
        figures.route_violations(report, log)


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:a net:b\nTruncated out\n",
    "\tsrcs: net:a net:b\n\tbbox = (1.0, 1.0) - (1.1, 1.1) on Layer met1\n",
    "<html>no report</html>\n",
])
def test_garbled_route_report_fails(text):
    with pytest.raises(ReportError):
        figures.count_violations(text)


# ----------------------------------------------------------------------------
# Slacks
# ----------------------------------------------------------------------------

def test_slacks_of_one_corner():
    assert figures.corner_slacks(timing("4.2827", "-0.5841")) == {"setup": 4.2827, "hold": -0.5841}


@pytest.mark.parametrize("slow, fast", [((4.28, 0.58), (4.81, 0.11)), ((4.81, 0.11), (4.28, 0.58))])
def test_worst_of_corners_either_order(slow, fast):
    worst = figures.worst_slacks({"slow": dict(zip(("setup", "hold"), slow)),
                                  "fast": dict(zip(("setup", "hold"), fast))})
    assert worst == {"setup": 4.28, "hold": 0.11}


def test_negative_slack_is_the_worst():
    worst = figures.worst_slacks({"slow": {"setup": -0.2, "hold": 0.3}, "fast": {"setup": 0.1, "hold": -0.05}})
    assert worst == {"setup": -0.2, "hold": -0.05}


@pytest.mark.parametrize("text", [
    "worst slack max 4.2827\n",
    "worst slack max 4.2827\nworst slack min four\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",
    "",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(ReportError):
        figures.corner_slacks(text)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_prints_worst_and_corner_figures(tmp_path, capsys):
    slow = write(tmp_path, "timing_slow.log", timing("4.2827", "0.5841"))
    fast = write(tmp_path, "timing_fast.log", timing("4.8093", "0.1127"))
    report, log = six(tmp_path)
    status = figures.main(["--route-report", report, "--route-log", log,
                           "--timing", f"slow={slow}", "--timing", f"fast={fast}"])
    assert status == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {
        "route_violations": "6",
        "setup_slack_ns": "4.2827",
        "hold_slack_ns": "0.1127",
        "setup_slack_slow_ns": "4.2827",
        "hold_slack_slow_ns": "0.5841",
        "setup_slack_fast_ns": "4.8093",
        "hold_slack_fast_ns": "0.1127",
    }


def test_command_without_a_corner_fails(tmp_path):
    report, log = clean(tmp_path)
    slow = write(tmp_path, "timing_slow.log", timing("4.2827", "0.5841"))
    with pytest.raises(SystemExit) as stop:
        figures.main(["--route-report", report, "--route-log", log,
                      "--timing", f"slow={slow}"])
    assert stop.value.code != 0


def test_command_with_missing_timing_report_fails(tmp_path, capsys):
    report, log = clean(tmp_path)
    slow = write(tmp_path, "timing_slow.log", timing("4.2827", "0.5841"))
    status = figures.main(["--route-report", report, "--route-log", log,
                           "--timing", f"slow={slow}", "--timing", f"fast={tmp_path / 'timing_fast.log'}"])
    assert status != 0
    assert "route_violations" not in capsys.readouterr().out
