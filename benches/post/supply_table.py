# ============================================================================
# supply_table.py    supply current by block over mismatch samples
# ============================================================================
"""Reads the post logs of the supply_current bench's mismatch samples from a
signoff run folder and prints the mean and sigma of each block's current."""

import argparse
import glob
import math
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError

BLOCKS = [
    ("master_ua", "core master leg"),
    ("leg_a_ua", "core leg A"),
    ("leg_b_ua", "core leg B"),
    ("leg_out_ua", "core output leg"),
    ("bias_leg_ua", "bias leg"),
    ("ota_ua", "error amplifier"),
    ("buffer_ua", "buffer"),
    ("startup_ua", "start-up"),
    ("control_ua", "supply guard and shifters"),
    ("idd_ua", "total"),
]

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_post(path):
    """{figure: value} from one post.log; every block must be there."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()} is not a number") from None
            if not math.isfinite(found[match.group(1)]):
                raise MeasureError(f"{path}: {line.strip()} is not finite")
    missing = [name for name, _ in BLOCKS if name not in found]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return found


def sample_logs(folder):
    """Post logs of the mismatch samples (not the nominal run), by sample number."""
    logs = glob.glob(os.path.join(folder, "**", "*_sample_*", "post.log"), recursive=True)
    numbered = sorted(logs, key=lambda path: int(re.search(r"_sample_(\d+)", path).group(1)))
    return numbered


def table(samples):
    """Rows of (figure, label, mean, sigma) over the samples, and the name of
    the block (not the total) whose current spreads most."""
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} samples, at least 2 are needed for a sigma")
    rows = []
    for name, label in BLOCKS:
        values = [sample[name] for sample in samples]
        rows.append((name, label, statistics.fmean(values), statistics.stdev(values)))
    blocks = [row for row in rows if row[0] != "idd_ua"]
    widest = max(blocks, key=lambda row: row[3])[1]
    return rows, widest


def format_table(rows, widest, count):
    lines = [f"{'Block':<28}{'Mean (uA)':>12}{'Sigma (uA)':>12}"]
    for _, label, mean, sigma in rows:
        lines.append(f"{label:<28}{mean:>12.3f}{sigma:>12.3f}")
    total = rows[-1]
    lines.append(f"{count} samples, total mean plus 3 sigma {total[2] + 3 * total[3]:.2f} uA, widest spread: {widest}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True, help="samples the run must hold")
    args = parser.parse_args(argv)
    try:
        logs = sample_logs(args.folder)
        if len(logs) != args.samples:
            raise MeasureError(f"{args.folder} holds {len(logs)} sample logs, {args.samples} expected")
        rows, widest = table([read_post(path) for path in logs])
    except MeasureError as error:
        print(f"error: supply table: {error}")
        return 1
    print(format_table(rows, widest, len(logs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
