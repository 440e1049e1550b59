# ============================================================================
# figures.py    route violations and worst slacks from the flow's reports
# ============================================================================
import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")

VIOLATION = re.compile(r"^violation type: \S")
DETAIL = re.compile(r"^\s+(srcs|bbox|congestion information|comment)\b")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def count_violations(report_text):
    count = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif not DETAIL.match(line) or count == 0:
            raise ReportError(f"route report line {number} not understood: {line.strip()[:60]}")
    return count


def router_count(log_text):
    counts = [int(match.group(1)) for match in map(ROUTER_COUNT.search, log_text.splitlines()) if match]
    if not counts:
        raise ReportError("the route log gives no violation count (DRT-0199)")
    return counts[-1]


# The router leaves an empty report when it ends clean, so its own last count
# in the log must agree before an empty report is read as zero.
def route_violations(report_path, log_path):
    reported = count_violations(read_text(report_path))
    logged = router_count(read_text(log_path))
    if reported != logged:
        raise ReportError(f"route report lists {reported} violations but the router logged {logged}")
    return reported


# ----------------------------------------------------------------------------
# Slacks
# ----------------------------------------------------------------------------

def corner_slacks(timing_text):
    slacks = {}
    for line in timing_text.splitlines():
        match = WORST_SLACK.match(line)
        if not match:
            continue
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in slacks:
            raise ReportError(f"timing report gives the worst {kind} slack twice")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise ReportError(f"worst {kind} slack is not a number: {match.group(2)}") from error
        if not math.isfinite(value):
            raise ReportError(f"worst {kind} slack is {match.group(2)}, so no path was timed")
        slacks[kind] = value
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise ReportError(f"timing report gives no worst {kind} slack")
    return slacks


def worst_slacks(per_corner):
    if not per_corner:
        raise ReportError("no corner was timed")
    return {kind: min(slacks[kind] for slacks in per_corner.values()) for kind in ("setup", "hold")}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(route_report, route_log, timing_reports):
    lines = [f"route_violations = {route_violations(route_report, route_log)}"]
    per_corner = {corner: corner_slacks(read_text(path)) for corner, path in timing_reports.items()}
    worst = worst_slacks(per_corner)
    lines.append(f"setup_slack_ns = {worst['setup']:.4f}")
    lines.append(f"hold_slack_ns = {worst['hold']:.4f}")
    for corner, slacks in per_corner.items():
        lines.append(f"setup_slack_{corner}_ns = {slacks['setup']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {slacks['hold']:.4f}")
    return lines


def timing_argument(text):
    corner, _, path = text.partition("=")
    if corner not in CORNERS or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH with CORNER one of {', '.join(CORNERS)}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sequencer's flow run.")
    parser.add_argument("--route-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--timing", type=timing_argument, action="append", required=True)
    options = parser.parse_args(argv)

    timing_reports = dict(options.timing)
    missing = [corner for corner in CORNERS if corner not in timing_reports]
    if missing:
        parser.error(f"no timing report for {', '.join(missing)}")

    try:
        lines = figures(options.route_report, options.route_log, timing_reports)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
