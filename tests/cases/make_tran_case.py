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
READY_AT = 5e-6
ALIVE_AT = 4e-6
EDGE = 2e-9
# before PD release VREF shows an operating-point artefact that no figure may read
ARTEFACT = 2.7


def _gate(time, intervals, high):
    """A gate that is high over each (rise, fall) interval, with linear edges of EDGE."""
    points, levels = [0.0], [0.0]
    for rise, fall in intervals:
        points += [rise, rise + EDGE, fall, fall + EDGE]
        levels += [0.0, high, high, 0.0]
    points.append(time[-1])
    levels.append(0.0)
    return np.interp(time, points, levels)


def _toggles(time, edges, high):
    """Starts low and toggles between 0 and high at each edge, with edges of EDGE."""
    points, levels, level = [0.0], [0.0], 0.0
    for edge in edges:
        points += [edge, edge + EDGE]
        levels += [level, high - level]
        level = high - level
    points.append(time[-1] + EDGE)
    levels.append(level)
    return np.interp(time, points, levels)


def waveforms(final=FINAL, vdda=VDDA, gaps_23=(4e-9, 3e-9, 5e-9), gaps_32=(5e-9, 6e-9, 7e-9),
              ready_at=READY_AT, bump=0.0, ng_steps=(2e-3, -5e-3, 3e-3), vbg_bumps=(), alive_edges=(ALIVE_AT,),
              guard_at=None, guard_edges=None):
    """Four auto-zero periods from 10 us; S3 is on in amplify, S2 in zero.
    gaps_23: for the amplify phases that follow a zero (the second to the
    fourth), the time from the S2 fall to the S3 rise; gaps_32: for the zero
    phases inside the run (the first to the third), from the S3 fall to the
    S2 rise. A negative gap is an overlap. bump adds a Gaussian overshoot of
    that height 8 us after release. ng_steps are the steps on ng at the
    second to the fourth closing of S4. vbg_bumps are (time, height) pairs
    of Gaussian bumps on vbg. alive toggles at each of alive_edges, starting
    low. With guard_at, VREF starts at the guard's release instead of PD's,
    and good toggles at guard_edges (default: rises at guard_at)."""
    starts = [10e-6 + index * PERIOD for index in range(4)]
    delays_23 = [0.0, *gaps_23]
    delays_32 = [*gaps_32, 0.0]
    s3_on = [(start + delays_23[index], start + AMPLIFY) for index, start in enumerate(starts)]
    s2_on = [(start + AMPLIFY + delays_32[index], start + PERIOD) for index, start in enumerate(starts)]
    edges = [value for pair in s3_on + s2_on for edge in pair for value in (edge, edge + EDGE)]
    time = np.union1d(np.linspace(0, 120e-6, 24001), [value for value in edges if value < 120e-6])
    pd = np.where(time < RELEASE, VDDL, 0.0)
    wake = RELEASE if guard_at is None else guard_at
    vref = np.where(time < wake, 0.0, final * (1 - np.exp(-(time - wake) / TAU)))
    vref = np.where(time < 0.5e-6, ARTEFACT, vref)
    vref = vref + bump * np.exp(-(((time - wake - 8e-6) / 0.2e-6) ** 2))
    phase = np.mod(time - 10e-6, PERIOD)
    s4 = np.where((time >= 10e-6) & (phase < AMPLIFY), vdda, 0.0)
    # 1 mV of ripple: +0.5 mV during amplify, -0.5 mV otherwise
    vref = vref + np.where(time > 40e-6, np.where(s4 > 0, 0.5e-3, -0.5e-3), 0.0)
    offset = np.where(s4 > 0, 0.2e-3, -3e-3)
    idd = np.full_like(time, -30e-6)
    outng = np.full_like(time, 0.04)
    vbg = np.where(time < 0.5e-6, ARTEFACT, 1.05)
    for at, height in vbg_bumps:
        vbg = vbg + height * np.exp(-(((time - at) / 0.2e-6) ** 2))
    top = np.full_like(time, 1.10)
    s2 = _gate(time, s2_on, vdda)
    s3 = _gate(time, s3_on, vdda)
    ready = np.where(time < ready_at, 0.0, VDDL)
    ng = np.full_like(time, 0.65)
    for index, step in enumerate(ng_steps):
        ng = ng + np.where(time >= starts[index + 1], step, 0.0)
    alive = _toggles(time, alive_edges, vdda)
    if guard_edges is None:
        guard_edges = (guard_at if guard_at is not None else 1e-6,)
    good = _toggles(time, guard_edges, vdda)
    return time, {"vref": vref, "idd": idd, "offset": offset, "s4": s4, "pd": pd,
                  "outng": outng, "vbg": vbg, "top": top, "s2": s2, "s3": s3, "ready": ready, "ng": ng,
                  "alive": alive, "good": good}


def write(path, final=FINAL, vdda=VDDA, **changes):
    time, columns = waveforms(final, vdda, **changes)
    with open(path, "w") as out:
        out.write(" ".join(["time", *columns]) + "\n")
        for row in zip(time, *columns.values()):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


if __name__ == "__main__":
    write(sys.argv[1])
