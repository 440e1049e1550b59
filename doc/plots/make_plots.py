# ============================================================================
# make_plots.py    datasheet plots from signoff run folders
# ============================================================================
"""Usage: python3 doc/plots/make_plots.py RUN_FOLDER [MISMATCH_FOLDER]

RUN_FOLDER is the output folder of `signoff run signoff/bandgap.toml`
(build/signoff/bandgap). MISMATCH_FOLDER is the tran folder of `make
mismatch` (build/mismatch/tran); without it the histogram is left as it
is. Writes doc/plots/*.png."""

import glob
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
BAND = (1.0185, 1.0815)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, name), dpi=80)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Whole-macro transients
# ----------------------------------------------------------------------------

def wake_plot(run):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for corner in CORNERS:
        wave = read_wrdata(os.path.join(run, "spec", "tran", corner, "tran.txt"), ["vref", "ready"])
        time = wave["time"] * 1e6
        upper.plot(time, wave["vref"], lw=0.8, label=corner)
        lower.plot(time, wave["ready"], lw=0.8, label=corner)
    upper.axhspan(*BAND, color="0.9")
    upper.set(ylabel="VREF (V)", xlim=(0, 30), ylim=(-0.15, 1.2), title="PD released at 1.51 us, 2 pF load (tran bench)")
    lower.set(xlabel="time (us)", ylabel="READY (V)")
    upper.legend(fontsize=7)
    save(figure, "wake.png")


def period_plot(run):
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner, vdda in CORNERS.items():
        wave = read_wrdata(os.path.join(run, "spec", "tran", corner, "tran.txt"), ["vref", "s4"])
        start, end = period(wave["time"], wave["s4"], vdda / 2, 3)
        inside = (wave["time"] >= start) & (wave["time"] <= end)
        time = (wave["time"][inside] - start) * 1e6
        vref = wave["vref"][inside]
        axis.plot(time, 1e3 * (vref - vref.mean()), lw=0.8, label=corner)
    axis.axvspan(27, 28, color="0.9")
    axis.axvspan(28, 31, color="0.8")
    axis.axvspan(31, 32, color="0.9")
    axis.set(xlabel="time from S4 closing (us)", ylabel="VREF - mean (mV)",
             title="One auto-zero period: amplify, gap, zero, gap (tran bench)")
    axis.legend(fontsize=7)
    save(figure, "az_period.png")


def tc_plot(run):
    figure, axis = plt.subplots(figsize=(4.5, 3))
    for corner, vdda in CORNERS.items():
        values = [vref_average(os.path.join(run, "spec", "tc", corner, f"temp_{t}", "tran.txt"), 3, vdda)
                  for t in TEMPERATURES]
        axis.plot(TEMPERATURES, values, marker="o", label=corner)
    axis.set(xlabel="temperature (C)", ylabel="VREF (V)", title="VREF against temperature (tc bench)")
    axis.legend(fontsize=8)
    save(figure, "vref_temperature.png")


def supply_plot(run):
    figure, axis = plt.subplots(figsize=(4.5, 3))
    for corner in CORNERS:
        for temperature, style in ((-40, "v-"), (27, "o-"), (125, "^-")):
            supplies, values = [], []
            for vdda in (3.0, 3.6):
                path = os.path.join(run, "spec", "tran", f"{corner}_temp_{temperature}_vdd_{vdda}", "tran.txt")
                supplies.append(vdda)
                values.append(vref_average(path, 3, vdda))
            axis.plot(supplies, values, style, lw=0.8, label=f"{corner}, {temperature} C")
    axis.set(xlabel="VDDA (V)", ylabel="VREF (V)", title="VREF against VDDA (tran bench)")
    axis.legend(fontsize=6, ncol=3)
    save(figure, "vref_supply.png")


# ----------------------------------------------------------------------------
# Loop gain and mismatch
# ----------------------------------------------------------------------------

def loop_plot(run):
    wave = np.loadtxt(os.path.join(run, "spec", "stab", "tt_temp_27", "stab.txt"), skiprows=1)
    frequency = wave[:, 0]
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for column, label in ((1, "reference loop, amplify"), (5, "buffer into 2 pF")):
        gain.semilogx(frequency, wave[:, column], lw=0.8, label=label)
        # folded so that both start near 0 deg; the jumps fall above the crossovers
        phase.semilogx(frequency, np.mod(wave[:, column + 1] + 300, 360) - 300, lw=0.8, label=label)
    gain.axhline(0, color="0.6", lw=0.5)
    gain.set(ylabel="loop gain (dB)", ylim=(-40, 140), title="Loop gains at tt, 27 C (stab bench)")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    gain.legend(fontsize=7)
    save(figure, "loop_gain.png")


def mismatch_plot(folder):
    paths = sorted(glob.glob(os.path.join(folder, "spec", "tran", "*_sample_*", "tran.txt")))
    if not paths:
        sys.exit(f"error: no mismatch samples under {folder}")
    values = np.array([vref_average(path, 3, 3.3) for path in paths])
    figure, axis = plt.subplots(figsize=(4.5, 3))
    axis.hist(values, bins=25)
    axis.axvline(values.mean() - 3 * values.std(ddof=1), color="0.4", ls="--", lw=0.8)
    axis.axvline(values.mean() + 3 * values.std(ddof=1), color="0.4", ls="--", lw=0.8)
    axis.set(xlabel="VREF (V)", ylabel="samples",
             title=f"{len(values)} mismatch seeds at tt, sigma {1e3 * values.std(ddof=1):.2f} mV")
    save(figure, "vref_mismatch.png")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    wake_plot(sys.argv[1])
    period_plot(sys.argv[1])
    tc_plot(sys.argv[1])
    supply_plot(sys.argv[1])
    loop_plot(sys.argv[1])
    if len(sys.argv) == 3:
        mismatch_plot(sys.argv[2])
