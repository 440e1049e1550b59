Buffer release below ground
===========================

VREF dips to about -0.1 V for 1 to 2 us after PD is released, because the
buffer's input pair is fully inverted in power-down (gates at VSS, tail and
first stage at VDDA) and the first stage then slews down through CC. Two
power-down states were tried on the schematic at ff, 3.6 V, -40 C and ss,
3.0 V, 125 C with the core extracted (tran bench, `signoff sim` at commit
76afa85). Neither was kept.

- Tail and first stage pulled to VSS in power-down, so the pair holds no
  charge. The dip went (at most -4 mV), but the buffer now followed vbg
  from the start, and vbg overshoots to 1.35 V while the start-up lifts the
  core at ff, -40 C. VREF peaked at 1.48 V (1.41 V at tt). The original
  buffer meets wake_peak only because its slow release lets vbg come back
  before VREF follows.
- VREF held at VSS by a latch from power-down until the first S4 closing.
  The dip shrank to -16 mV after a spike of a few nanoseconds at release,
  but the first stage saturates while the output is held, and VREF
  overshot to 1.61 V (ff, -40 C) and 1.30 V (ss, 125 C) when it was let go.

A fix has to take the overshoot of vbg out of the start-up first. The
buffer is left as it was, and the dip stays open in the pending list.
