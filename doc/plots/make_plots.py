# ============================================================================
# make_plots.py    datasheet plots from signoff run folders
# ============================================================================
"""Usage: python3 doc/plots/make_plots.py RUN_FOLDER

RUN_FOLDER is a signoff output folder such as build/signoff/bandgap, after
a run of the tran and tc benches. Writes doc/plots/*.png."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "post"))
from tran import vref_average
from waveform import period, read_wrdata

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = {"tt": 3.3, "ss_cold": 3.0, "ff_hot": 3.6}
TEMPERATURES = [-40, 0, 27, 60, 95, 125]


def tran_plot(run):
    wave = read_wrdata(os.path.join(run, "spec", "tran", "tt", "tran.txt"), ["vref", "s4"])
    time, vref = wave["time"] * 1e6, wave["vref"]
    start, end = period(wave["time"], wave["s4"], 3.3 / 2, 3)
    figure, (whole, window) = plt.subplots(1, 2, figsize=(8, 3))
    whole.plot(time, vref, lw=0.8)
    whole.set(xlabel="time (us)", ylabel="VREF (V)", title="PD high from 10 ns to 2 us", ylim=(-0.05, 1.3))
    inside = (wave["time"] >= start) & (wave["time"] <= end)
    window.plot(time[inside], 1e3 * (vref[inside] - vref[inside].mean()), lw=0.8)
    window.set(xlabel="time (us)", ylabel="VREF - mean (mV)", title="measured period")
    figure.suptitle("Whole macro at tt, core drawn and extracted (tran bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "tran_tt.png"), dpi=80)


def tc_plot(run):
    figure, axis = plt.subplots(figsize=(4.5, 3))
    for corner, vdda in CORNERS.items():
        values = [vref_average(os.path.join(run, "spec", "tc", corner, f"temp_{t}", "tran.txt"), 3, vdda)
                  for t in TEMPERATURES]
        axis.plot(TEMPERATURES, values, marker="o", label=corner)
    axis.set(xlabel="temperature (C)", ylabel="VREF (V)", title="VREF, core extracted (tc bench)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "vref_temperature.png"), dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    tran_plot(sys.argv[1])
    tc_plot(sys.argv[1])
