# ============================================================================
# make_tran_case.py    writes the synthetic tran waveform case
# ============================================================================
"""Writes a wrdata-style file whose figures are known in closed form
(see tests/test_waveform.py)."""

import sys

import numpy as np

VDDA, VDDL = 3.3, 1.8
RELEASE, TAU, FINAL = 2e-6, 1e-6, 1.05
PERIOD, AMPLIFY = 32e-6, 27e-6


def waveforms(final=FINAL, vdda=VDDA):
    time = np.linspace(0, 120e-6, 24001)
    pd = np.where(time < RELEASE, VDDL, 0.0)
    vref = np.where(time < RELEASE, 0.0, final * (1 - np.exp(-(time - RELEASE) / TAU)))
    phase = np.mod(time - 10e-6, PERIOD)
    s4 = np.where((time >= 10e-6) & (phase < AMPLIFY), vdda, 0.0)
    # 1 mV of ripple: +0.5 mV during amplify, -0.5 mV otherwise
    vref = vref + np.where(time > 40e-6, np.where(s4 > 0, 0.5e-3, -0.5e-3), 0.0)
    offset = np.where(s4 > 0, 0.2e-3, -3e-3)
    idd = np.full_like(time, -30e-6)
    outng = np.full_like(time, 0.04)
    vbg = np.full_like(time, 1.05)
    top = np.full_like(time, 1.10)
    return time, {"vref": vref, "idd": idd, "offset": offset, "s4": s4, "pd": pd,
                  "outng": outng, "vbg": vbg, "top": top}


def write(path, final=FINAL, vdda=VDDA):
    time, columns = waveforms(final, vdda)
    with open(path, "w") as out:
        out.write(" ".join(["time", *columns]) + "\n")
        for row in zip(time, *columns.values()):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


if __name__ == "__main__":
    write(sys.argv[1])
