# ============================================================================
# phases.py    phase sources of the core's auto-zero transient
# ============================================================================
"""PWL sources at the logic level for the sequencer outputs that reach the
core and the buffer through their level shifters, in the order that
rtl/sequencer.sv gives them, with a fixed wake zero."""

CLOCK_FIRST = 0.5e-6
CLOCK_PERIOD = 1e-6
# the co-simulation's output delay, and the make delay of the control block
# on every closing edge of a switch
OUTPUT_DELAY = 20e-9
MAKE_DELAY = 3.5e-9
EDGE = 0.2e-9

SIGNALS = ["pd_buffer", "pd_core", "wake", "settle", "s1", "s2", "s3", "s4"]
SWITCHES = {"s1", "s2", "s3", "s4"}

# The wake zero is held long enough for alive to rise and be counted at
# every corner, because PWL sources cannot follow alive.
WAKE_ZERO_CYCLES = 15
AMPLIFY_CYCLES = 27
ZERO_CYCLES = 3

STATES = {
    "power-down":  {"pd_buffer", "pd_core"},
    "buffer on":   {"pd_core"},
    "core on":     set(),
    "wake zero":   {"wake", "settle", "s1", "s2"},
    "wake gap":    {"settle", "s2"},
    "amplify":     {"s3", "s4"},
    "amplify gap": {"s3"},
    "zero":        {"s1", "s2"},
    "zero gap":    {"s2"},
}

SEQUENCE = [
    ("power-down", 2),
    ("buffer on", 1),
    ("core on", 1),
    ("wake zero", WAKE_ZERO_CYCLES),
    ("wake gap", 1),
    ("amplify", AMPLIFY_CYCLES),
    ("amplify gap", 1),
    ("zero", ZERO_CYCLES),
    ("zero gap", 1),
    ("amplify", AMPLIFY_CYCLES),
    ("amplify gap", 1),
    ("zero", ZERO_CYCLES),
    ("zero gap", 1),
    ("amplify", AMPLIFY_CYCLES),
    ("power-down", 3),
]


def edges(sequence=SEQUENCE):
    """[(time, {signal: level})] of each clock edge that changes a state,
    and the time at which the sequence ends."""
    out = []
    cycle = 0
    for state, cycles in sequence:
        if state not in STATES or cycles < 1:
            raise ValueError(f"bad step {state!r} x {cycles}")
        out.append((CLOCK_FIRST + cycle * CLOCK_PERIOD, {name: int(name in STATES[state]) for name in SIGNALS}))
        cycle += cycles
    return out, CLOCK_FIRST + cycle * CLOCK_PERIOD


def pwl_points(changes, name):
    """(time, level) corners of one signal; a switch closes MAKE_DELAY later."""
    points = [(0.0, changes[0][1][name])]
    for time, levels in changes[1:]:
        old, new = points[-1][1], levels[name]
        if new == old:
            continue
        start = time + OUTPUT_DELAY + (MAKE_DELAY if name in SWITCHES and new else 0.0)
        points += [(start, old), (start + EDGE, new)]
    return points


def sources(sequence=SEQUENCE):
    """SPICE lines of the PWL sources (net NAME_in, through 1 kOhm to
    NAME_l) and the end of the sequence."""
    changes, end = edges(sequence)
    lines = []
    for name in SIGNALS:
        corners = " ".join(f"{time:.7e} {{vddl*{level}}}" for time, level in pwl_points(changes, name))
        lines.append(f"v{name} {name}_in 0 pwl({corners})")
        lines.append(f"r{name} {name}_in {name}_l 1k")
    return lines, end
