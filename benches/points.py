# ============================================================================
# points.py    one deck at several temperatures or supplies, one ngspice each
# ============================================================================
"""Runs DECK once for each point, each in a fresh ngspice process in its own
folder $SIGNOFF_DIR/NAME_VALUE, where the deck writes its data files.

The whole macro carries the sequencer as Icarus code through d_cosim, and
Icarus cannot be loaded a second time into one ngspice process, so a deck
that needs several transients is run once per point instead of looping.

A point is NAME=VALUE: temp=-40 sets the temperature, any other name a
parameter (vdd=3.0). The corner's models, options and cells come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. Exits non-zero if any run fails.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# ngspice lowercases a .model line, paths in it too, so a deck names the
# project through this link in its run folder, which run_deck makes
LINK = "project"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)

# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error\b|.*\berror:|.*mismatched XSPICE|.*simulation\(s\) aborted|"
                     r".*timestep too small|.*no such vector|.*is not a valid .* line)", re.IGNORECASE)


# one thread per run, as signoff runs its own decks
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class PointError(Exception):
    pass


def parse_point(text):
    """'temp=-40' -> ('temp', -40.0)."""
    match = re.fullmatch(r"([a-z_][a-z0-9_]*)=([-+0-9.eE]+)", text)
    if not match:
        raise PointError(f"{text!r} is not NAME=VALUE")
    try:
        return match.group(1), float(match.group(2))
    except ValueError:
        raise PointError(f"{text!r} has no number") from None


def inline(path, seen=()):
    """The text of a deck with its project includes (relative, or under
    $ROOT) written in place, and $ROOT elsewhere replaced by LINK, so that
    it runs in any folder that run_deck prepares."""
    if path in seen:
        raise PointError(f"{path} includes itself")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PointError(f"cannot read {path}: {error.strerror}") from None
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not match.group(1).startswith("/"):
            name = match.group(1).replace("$ROOT", ROOT)
            out.extend(inline(os.path.join(os.path.dirname(path), name), seen + (path,)))
        else:
            out.append(line.replace("$ROOT", LINK))
    return out


PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def corner_parameters(header):
    """Names that the corner header assigns with .param."""
    names = set()
    for line in header:
        match = PARAM.match(line)
        if match:
            names.update(name.lower() for name, _ in ASSIGNMENT.findall(match.group(1)))
    return names


def drop_assignments(body, names):
    """The deck's own .param assignments of names, left out, as signoff
    leaves them out of its own decks, so that the corner's values hold."""
    out = []
    for line in body:
        match = PARAM.match(line)
        if not match:
            out.append(line)
            continue
        kept = [f"{name}={value}" for name, value in ASSIGNMENT.findall(match.group(1)) if name.lower() not in names]
        if kept:
            out.append(".param " + " ".join(kept))
    return out


def point_deck(header, netlist, body, name, value):
    """Header with the point's temperature or parameter, the cells, and the
    deck's body with its title line and its own copies of the corner's
    parameters dropped."""
    header = list(header)
    overrides = []
    if name == "temp":
        temps = [i for i, line in enumerate(header) if line.lower().startswith(".temp")]
        if len(temps) != 1:
            raise PointError("the corner header has no single .temp line")
        header[temps[0]] = f".temp {value:g}"
    else:
        overrides.append(f".param {name}={value:g}")
    body = drop_assignments(body[1:], corner_parameters(header))
    at = next((i for i, line in enumerate(body) if line.strip().lower() in (".control", ".end")), None)
    if at is None:
        raise PointError("the deck has neither .control nor .end")
    body[at:at] = overrides
    return [f"* point {name}={value:g}"] + header + [f".include {netlist}"] + body


def run_deck(where, text):
    """Runs the deck lines in folder where with one fresh ngspice; returns
    (exit status, the log's failure lines, the log)."""
    os.makedirs(where, exist_ok=True)
    link = os.path.join(where, LINK)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(ROOT, link)
    with open(os.path.join(where, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(where, "run.sp"), "w") as handle:
        handle.write("\n".join(text) + "\n")
    with open(os.path.join(where, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    with open(os.path.join(where, "run.log")) as log:
        log_text = log.read()
    return status, [line.strip() for line in log_text.splitlines() if FAILURE.match(line)], log_text


def run_point(folder, name, value, text):
    """One point's deck in its own folder; returns a failure line or None."""
    status, bad, _ = run_deck(os.path.join(folder, f"{name}_{value:g}"), text)
    if status != 0 or bad:
        return f"{name}={value:g}: exit {status}" + (f", {bad[0]}" if bad else "")
    return None


def run(deck, points, env, jobs=1):
    header_path = env.get("SIGNOFF_HEADER")
    netlist = env.get("SIGNOFF_NETLIST")
    folder = env.get("SIGNOFF_DIR")
    if not (header_path and netlist and folder):
        raise PointError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    try:
        with open(header_path) as handle:
            header = handle.read().splitlines()
    except OSError as error:
        raise PointError(f"cannot read {header_path}: {error.strerror}") from None
    body = inline(deck)
    # every deck is built before any run, so a bad deck fails before ngspice starts
    decks = [(name, value, point_deck(header, netlist, body, name, value)) for name, value in points]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda point: run_point(folder, *point), decks))
    return [line for line in results if line]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("point", nargs="+", help="NAME=VALUE, one ngspice run each")
    parser.add_argument("--jobs", type=int, default=1, help="points run at once, one thread each")
    args = parser.parse_args(argv)
    try:
        points = [parse_point(text) for text in args.point]
        failed = run(args.deck, points, os.environ, args.jobs)
    except PointError as error:
        print(f"error: points: {error}")
        return 1
    for line in failed:
        print(f"error: points: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
