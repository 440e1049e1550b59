# ============================================================================
# spectrum.py    auto-zero ripple spectrum of the model's VREF
# ============================================================================
"""Usage: python3 benches/model/spectrum.py WAVES [--plot PNG] [--title TEXT]

WAVES holds time and vref, sampled evenly over a whole number of auto-zero
periods from an S4 closing, as tb_ripple.sv writes it. Prints the peak to
peak ripple and the amplitude of the first harmonics of the auto-zero
frequency, and draws the spectrum if asked."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "post"))
from waveform import MeasureError, read_wrdata  # noqa: E402

AUTO_ZERO_PERIOD = 32e-6
HARMONICS = 8
MINIMUM_PERIODS = 4


def spectrum(time, value, period=AUTO_ZERO_PERIOD):
    """(frequencies, peak amplitudes) of value over its whole periods,
    with no window, so that every harmonic of the period falls on a bin."""
    if len(time) < 16:
        raise MeasureError("too few samples for a spectrum")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise MeasureError("the samples are not evenly spaced")
    span = step.mean() * len(time)
    periods = span / period
    if periods < MINIMUM_PERIODS or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"the run holds {periods:.3f} auto-zero periods, a whole number of {MINIMUM_PERIODS} "
                           "or more is needed")
    amplitudes = np.abs(np.fft.rfft(value - value.mean())) * 2 / len(value)
    frequencies = np.fft.rfftfreq(len(value), step.mean())
    return frequencies, amplitudes


def harmonics(frequencies, amplitudes, period=AUTO_ZERO_PERIOD, count=HARMONICS):
    """Amplitude at each of the first count harmonics of 1 / period."""
    lines = []
    for order in range(1, count + 1):
        index = int(np.argmin(np.abs(frequencies - order / period)))
        if abs(frequencies[index] - order / period) > 1e-6 / period:
            raise MeasureError(f"harmonic {order} falls between bins")
        lines.append(float(amplitudes[index]))
    return lines


def figures(path):
    wave = read_wrdata(path, ["vref"])
    frequencies, amplitudes = spectrum(wave["time"], wave["vref"])
    lines = harmonics(frequencies, amplitudes)
    found = {
        "ripple_mv": 1e3 * float(np.ptp(wave["vref"])),
        "periods": round((wave["time"][-1] - wave["time"][0] + np.diff(wave["time"]).mean()) / AUTO_ZERO_PERIOD),
        "largest_khz": 1e-3 * float(frequencies[1:][np.argmax(amplitudes[1:])]),
    }
    for order, amplitude in enumerate(lines, start=1):
        found[f"harmonic_{order}_uv"] = 1e6 * amplitude
    return found, frequencies, amplitudes


def plot(frequencies, amplitudes, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = (frequencies > 0) & (frequencies <= 1e6)
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.semilogy(frequencies[shown] / 1e3, np.maximum(amplitudes[shown], 1e-9) * 1e6, linewidth=0.8)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Amplitude (uV peak)")
    axes.set_ylim(1e-2, None)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("--plot")
    parser.add_argument("--title", default="VREF ripple spectrum, model")
    args = parser.parse_args(argv)
    try:
        found, frequencies, amplitudes = figures(args.waves)
    except MeasureError as error:
        print(f"error: spectrum: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(frequencies, amplitudes, args.plot, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
