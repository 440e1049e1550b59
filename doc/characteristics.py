# ============================================================================
# characteristics.py    datasheet characteristics table from a sign-off run
# ============================================================================
"""Usage: python3 doc/characteristics.py RUN_FOLDER COMMIT > doc/characteristics.rst

RUN_FOLDER is the output folder of `signoff run signoff/bandgap.toml`.
Minimum and maximum come from its spec/values.csv over every corner, point
and sample of a row; the typical value is the one that a bench printed at
tt, 3.3 V, 27 C."""

import csv
import os
import re
import sys


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Entries
# ----------------------------------------------------------------------------
# parameter, condition, unit, row for min, printed typ (bench folder, name),
# row for max, source

CORE = "core extracted"
ENTRIES = [
    ("Output voltage VREF", "tt, 3.3 V, 27 C", "V", None, ("tran/tt/post.log", "vref_v"), None, CORE),
    ("Output voltage VREF", "-40 to 125 C, 3.0 to 3.6 V, each corner", "V", "vref", None, "vref", CORE),
    ("VREF, mean -/+ 3 sigma", "16 mismatch seeds at each corner", "V", "vref_mismatch", None, "vref_mismatch", CORE),
    ("VREF after a VDDA ramp", "20 us ramp, PD low, -40 to 125 C", "V", "startup", None, "startup", CORE),
    ("Temperature coefficient", "box method, -40 to 125 C", "ppm/C", None, ("tc/tt/command.log", "tc_ppm"), "tc", CORE),
    ("Line regulation", "VDDA 3.0 to 3.6 V", "mV", None, ("line/tt/command.log", "dvref_mv"), "line", CORE),
    ("Supply current", "tt, 3.3 V, 27 C, one period", "uA", None, ("tran/tt/post.log", "idd_ua"), "iq", CORE),
    ("Power-down current", "ff, 3.6 V, 125 C (typ. at tt)", "uA", None, ("pd/tt/run.log", "idd_pd_ua"), "ipd", CORE),
    ("VREF in power-down", "50 us after PD rises", "mV", None, ("pd/tt/run.log", "vref_pd_mv"), "vref_pd", CORE),
    ("Wake-up time", "PD release to 0.5 % of final, 2 pF", "us", None, ("tran/tt/post.log", "wake_us"), "wake", CORE),
    ("Wake-up time after power-up", "first PD release, 40 us after a 1 us VDDA ramp, -40 C", "us", None, None, "first_wake",
     CORE),
    ("Highest VREF in a wake-up", "after PD release, also the first after power-up, 2 pF", "V", None,
     ("tran/tt/post.log", "vref_peak_v"), ("wake_peak", "first_wake_peak"), CORE),
    ("READY ahead of VREF", "READY rise before VREF within 0.5 %", "us", None, ("tran/tt/post.log", "ready_lead_us"),
     "ready_lead", CORE),
    ("Auto-zero ripple", "peak to peak, 2 pF", "mV", None, ("tran/tt/post.log", "ripple_mv"), "ripple", CORE),
    ("Residual amplifier offset", "after zeroing, 16 seeds at each corner", "mV", None,
     ("tran/tt/post.log", "az_offset_mv"), "az_offset", CORE),
    ("Amplifier DC gain", "at its operating point", "dB", "ota_gain", ("ota/tt_temp_27/run.log", "gain_db"), None, CORE),
    ("Phase margin, reference loop", "amplify phase", "deg", "loop_pm", ("stab/tt_temp_27/run.log", "loop_pm_deg"), None, CORE),
    ("Phase margin, amplifier zeroing", "zero phase", "deg", "zero_pm", ("stab/tt_temp_27/run.log", "zero_pm_deg"), None, CORE),
    ("Phase margin, buffer", "into 2 pF", "deg", "buffer_pm", ("stab/tt_temp_27/run.log", "buffer_pm_deg"), None, CORE),
    ("Switch gap, S2 to S3", "break before make, 1.0 V of gate", "ns", "gap_s2_s3", ("tran/tt/post.log", "gap_s2_s3_ns"),
     None, CORE),
    ("Switch gap, S3 to S2", "break before make, 1.0 V of gate", "ns", "gap_s3_s2", ("tran/tt/post.log", "gap_s3_s2_ns"),
     None, CORE),
    ("Supply guard current", "VDDA 3.0 to 3.6 V, -40 to 125 C", "uA", None, None, "guard_idd", "schematic"),
    ("Supply current, VDDL missing", "VDDA up, VDDL at 0", "uA", None, None, "idd_vddl_late", CORE),
    ("VREF, VDDL missing", "VDDA up, VDDL at 0", "mV", None, None, "vref_vddl_late", CORE),
    ("Highest VREF after a VDDA ramp", "1 us and 100 us ramps, PD low", "V", None, None, ("peak_ramp_1us", "peak_ramp_100us"), CORE),
    ("Supply rejection (stretch)", "1 MHz, amplify phase", "dB", "psrr", ("psrr/tt/run.log", "psrr_db"), None, CORE),
    ("Output noise (stretch)", "10 kHz, estimate", "uV/rtHz", None, ("noise/tt/run.log", "vn_uv"), "noise", CORE),
    ("Model against transistors", "VREF, magnitude of difference", "mV", None, None, "model", "model and core extracted"),
    ("Sequencer setup slack", "slow and fast logic corners, 5 % derate", "ns", "flow_setup", None, None, "routed sequencer"),
    ("Sequencer hold slack", "slow and fast logic corners, 5 % derate", "ns", "flow_hold", None, None, "routed sequencer"),
]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_values(path):
    """{row: [value, ...]} from signoff's values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} has no row and value columns")
            for line in reader:
                if line["value"] in ("", None):
                    continue
                try:
                    values.setdefault(line["row"], []).append(float(line["value"]))
                except ValueError:
                    raise TableError(f"{path}: {line['row']} has the value {line['value']!r}") from None
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    return values


def extreme(values, rows, pick):
    """pick over every value of one row or of a tuple of rows."""
    found = []
    for row in (rows,) if isinstance(rows, str) else rows:
        if row not in values:
            raise TableError(f"row {row} has no value in the run")
        found += values[row]
    return pick(found)


def read_printed(path, name):
    """The number that a bench printed as 'name = number'."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if not found:
        raise TableError(f"{path} prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise TableError(f"{path}: {name} = {found[-1]!r} is not a number") from None


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number(value, unit):
    if value is None:
        return ""
    if unit == "V":
        return f"{value:.4f}"
    if value == 0:
        return "0"
    return f"{value:.4g}"


def rows(run, entries=ENTRIES):
    values = read_values(os.path.join(run, "spec", "values.csv"))
    table = []
    for parameter, condition, unit, low, typical, high, source in entries:
        minimum = extreme(values, low, min) if low else None
        maximum = extreme(values, high, max) if high else None
        typ = read_printed(os.path.join(run, "spec", *typical[0].split("/")), typical[1]) if typical else None
        table.append((parameter, condition, number(minimum, unit), number(typ, unit), number(maximum, unit), unit, source))
    return table


def write(table, commit, out):
    out.write(".. Generated by doc/characteristics.py from the sign-off run at commit "
              f"{commit}; do not edit.\n\n")
    out.write(".. list-table::\n   :header-rows: 1\n   :widths: 26 30 9 9 9 9 14\n\n")
    header = ("Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Source")
    for line in (header,) + tuple(table):
        out.write("   * - " + line[0] + "\n")
        for cell in line[1:]:
            out.write("     - " + cell + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        table = rows(argv[0])
    except TableError as error:
        print(f"error: characteristics: {error}", file=sys.stderr)
        return 1
    write(table, argv[1], sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
