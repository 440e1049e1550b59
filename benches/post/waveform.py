# ============================================================================
# waveform.py    measurements on ngspice wrdata waveforms
# ============================================================================
"""Time-weighted figures of sampled transient waveforms.

Every function raises MeasureError where its input cannot give a figure, so
that a bench never prints a number it did not measure."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def print_figures(found):
    """Prints each figure as 'name = value', the form signoff reads."""
    for name, value in found.items():
        print(f"{name} = {value:.6e}")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """{name: array} and 'time' from a file that wrdata wrote with
    wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or not rows:
        raise MeasureError(f"{path} holds no waveform")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows and header disagree")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    found = {"time": columns.get("time")}
    if found["time"] is None:
        raise MeasureError(f"{path} has no time column")
    steps = np.diff(found["time"])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time goes backwards")
    # ngspice writes a breakpoint twice, so the first of two equal times is dropped
    keep = np.concatenate((steps > 0, [True]))
    found["time"] = found["time"][keep]
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f"{path} has no vector {name}")
        found[name] = columns[name.lower()][keep]
    return found


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Interpolated times at which value passes level in one direction."""
    above = value > level
    if rising:
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[where]) / (value[where + 1] - value[where])
    return time[where] + share * (time[where + 1] - time[where])


def period(time, clock, level, first):
    """(start, end) between rising edges number first and first + 1 (from 1)."""
    edges = crossings(time, clock, level, rising=True)
    if len(edges) < first + 1:
        raise MeasureError(f"only {len(edges)} rising edges, edge {first + 1} is needed")
    return edges[first - 1], edges[first]


# ----------------------------------------------------------------------------
# Figures over a window
# ----------------------------------------------------------------------------

def _clip(time, value, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the run")
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return times, values


def average(time, value, start, end):
    times, values = _clip(time, value, start, end)
    return float(np.trapezoid(values, times) / (end - start))


def peak_to_peak(time, value, start, end):
    _, values = _clip(time, value, start, end)
    return float(values.max() - values.min())


def gated_mean(time, value, gate, level, start, end):
    """Time-weighted mean of value over the parts of the window where gate is above level."""
    times, values = _clip(time, value, start, end)
    _, gates = _clip(time, gate, start, end)
    weights = np.diff(times) * ((gates[:-1] > level) & (gates[1:] > level))
    if weights.sum() <= 0:
        raise MeasureError("the gate is never high inside the window")
    middles = (values[:-1] + values[1:]) / 2
    return float((middles * weights).sum() / weights.sum())


def settling(time, value, final, tolerance, start):
    """Time from start until value stays within tolerance (a share) of final."""
    if final == 0 or not math.isfinite(final):
        raise MeasureError("settling needs a final value other than zero")
    band = abs(final) * tolerance
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the value is still outside its band at the end of the run")
    edge = final + math.copysign(band, value[last] - final)
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)
