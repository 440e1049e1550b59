# ============================================================================
# run.py    model bench: block runs, model and transistors compared
# ============================================================================
"""Runs the core and buffer blocks and the whole-macro transient at the
corner that signoff gives, writes the model's parameters, runs the model
in Icarus over the same window and prints VREF of both and their
difference. Exits non-zero when any run or measurement fails."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, HERE)

import extract  # noqa: E402
import phases  # noqa: E402
import points  # noqa: E402
import tran  # noqa: E402
from waveform import MeasureError, print_figures, crossings, peak_to_peak, period, read_wrdata, settling  # noqa: E402

PERIOD_NUMBER = 3
MODEL_SOURCES = ["rtl/sequencer.sv", "model/bandgap_model.sv", "benches/model/tb_model_tran.sv"]
# Icarus stops at the transistor run's end; a hung model is stopped here
MODEL_TIMEOUT = 300


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def corner_parameters(header):
    """Names that the corner header sets with .param."""
    names = set()
    for line in header:
        if line.lower().startswith(".param"):
            names.update(name.lower() for name in re.findall(r"(\w+)\s*=", line))
    return names


def build(header, netlist, deck, extra=()):
    """A runnable deck: the corner header, the cells, and the deck's body
    without its title and without its own values of the corner's
    parameters, with extra lines placed before .control."""
    body = points.inline(deck)[1:]
    own = corner_parameters(header)
    kept = []
    for line in body:
        names = re.findall(r"(\w+)\s*=", line) if line.lower().startswith(".param") else []
        if names and all(name.lower() in own for name in names):
            continue
        kept.append(line)
    at = next((index for index, line in enumerate(kept) if line.strip().lower() == ".control"), None)
    if at is None:
        raise BenchError(f"{deck} has no .control")
    kept[at:at] = list(extra)
    return [f"* {os.path.basename(deck)}"] + header + [f".include {netlist}"] + kept


def simulate(folder, text):
    """Runs one deck in folder with ngspice; returns its log."""
    status, bad, log_text = points.run_deck(folder, text)
    if status != 0 or bad:
        raise BenchError(f"{folder}: ngspice exit {status}" + (f", {bad[0]}" if bad else ""))
    return log_text


def tran_stop(text):
    for line in text:
        match = re.match(r"^\s*tran\s+\S+\s+(\S+)", line, re.IGNORECASE)
        if match:
            value = match.group(1).lower()
            return float(value[:-1]) * 1e-6 if value.endswith("u") else float(value)
    raise BenchError("core_az.sp has no tran line")


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def run_model(folder, parameters_path, vdda, vddl, stop):
    image = os.path.join(folder, "model.vvp")
    waves = os.path.join(folder, "model_tran.txt")
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, path) for path in MODEL_SOURCES],
                              capture_output=True, text=True)
    if compile_.returncode != 0:
        raise BenchError(f"iverilog: {compile_.stderr.strip()}")
    try:
        result = subprocess.run(["vvp", "-n", image, f"+parameters={parameters_path}", f"+waves={waves}",
                                 f"+vdda={vdda}", f"+vddl={vddl}", f"+stop_ns={stop * 1e9:.0f}"],
                                capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError("the model run timed out") from None
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "model run done" not in result.stdout:
        raise BenchError(f"the model run failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return waves


def model_figures(path, vdda, vddl):
    wave = read_wrdata(path, ["vref", "s4", "pd"])
    start, end = period(wave["time"], wave["s4"], vdda / 2, PERIOD_NUMBER)
    vref = tran.vref_average(path, PERIOD_NUMBER, vdda)
    released = crossings(wave["time"], wave["pd"], vddl / 2, rising=False)
    if len(released) != 1:
        raise MeasureError(f"PD falls {len(released)} times in the model run, once is expected")
    release = released[0]
    return {
        "vref_v": vref,
        "ripple_mv": 1e3 * peak_to_peak(wave["time"], wave["vref"], start, end),
        "wake_us": 1e6 * settling(wave["time"], wave["vref"], vref, 0.005, release),
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def figures(model, transistors, parameters):
    """Printed figures: the difference in VREF, both sides, and the main
    parameters."""
    for side in (model, transistors):
        if not all(np.isfinite(side[name]) for name in ["vref_v", "ripple_mv", "wake_us"]):
            raise MeasureError("a figure of the comparison is not finite")
    return {
        "vref_error_mv": 1e3 * abs(model["vref_v"] - transistors["vref_v"]),
        "model_vref_v": model["vref_v"],
        "transistor_vref_v": transistors["vref_v"],
        "model_ripple_mv": model["ripple_mv"],
        "transistor_ripple_mv": transistors["ripple_mv"],
        "model_wake_us": model["wake_us"],
        "transistor_wake_us": transistors["wake_us"],
        "vbe1_v": parameters["vbe1_v"],
        "dvbe_mv": 1e3 * parameters["dvbe_n"] * extract.thermal_voltage(parameters["temp_c"]) * np.log(8),
        "r2_r1": parameters["r2_ohm"] / parameters["r1_ohm"],
        "r3b_r1": parameters["r3b_ohm"] / parameters["r1_ohm"],
        "core_current_ua": 1e6 * parameters["core_current_a"],
        "stored_offset_mv": 1e3 * parameters["offset_zero_v"],
        "buffer_offset_mv": 1e3 * parameters["buffer_offset_v"],
        "loop_tau_us": 1e6 * parameters["loop_tau_s"],
        "ng_step_mv": 1e3 * parameters["ng_step_close_v"],
        "alive_delay_us": 1e6 * parameters["alive_delay_s"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    env = os.environ
    try:
        missing = [name for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_VDDL", "SIGNOFF_TEMP"] if not env.get(name)]
        if missing:
            raise BenchError("not set: " + ", ".join(missing))
        folder = env["SIGNOFF_DIR"]
        vdda, vddl, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDL"]), float(env["SIGNOFF_TEMP"])
        with open(env["SIGNOFF_HEADER"]) as handle:
            header = handle.read().splitlines()
        netlist = env["SIGNOFF_NETLIST"]

        # decks, all built before any run
        sources, sequence_end = phases.sources()
        az_deck = build(header, netlist, os.path.join(HERE, "core_az.sp"), ["* phases"] + sources)
        if tran_stop(az_deck) < sequence_end:
            raise BenchError("core_az.sp stops before the phase sequence ends")
        dc_deck = build(header, netlist, os.path.join(HERE, "core_dc.sp"))
        tran_deck = build(header, netlist, os.path.join(ROOT, "benches", "tran.sp"))

        def blocks():
            return (simulate(os.path.join(folder, "core_dc"), dc_deck),
                    simulate(os.path.join(folder, "core_az"), az_deck))

        # the transistor run alongside the block runs
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            macro = pool.submit(simulate, os.path.join(folder, "tran"), tran_deck)
            block = pool.submit(blocks)
            dc_log, _ = block.result()
            macro.result()

        # parameters
        parameters = extract.core(extract.printed(dc_log, extract.OPERATING_POINT), temp)
        parameters.update(extract.buffer(extract.printed(dc_log, extract.SWEEPS)))
        parameters.update(extract.auto_zero(os.path.join(folder, "core_az", "core_az.txt"), vdda))
        parameters_path = os.path.join(folder, "model_parameters.txt")
        extract.write_parameters(parameters_path, dict(parameters, vdda_v=vdda, vddl_v=vddl))

        # both sides over the same window
        transistors = tran.figures(os.path.join(folder, "tran", "tran.txt"), PERIOD_NUMBER, vdda, vddl)
        stop = read_wrdata(os.path.join(folder, "tran", "tran.txt"), [])["time"][-1]
        model = model_figures(run_model(folder, parameters_path, vdda, vddl, stop), vdda, vddl)
        found = figures(model, transistors, parameters)
    except (BenchError, MeasureError, points.PointError, OSError) as error:
        print(f"error: model: {error}")
        return 1

    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
