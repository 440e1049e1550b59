Wake-up that missed its row hot and overshot
============================================

Runs of the first circuit at the crossings of the ranges showed three
faults in the wake-up. At 125 C alive rises when the core carries only
about 37 % of its current, so the wake zero stored the amplifier's offset
with A far from its settled level, and about 2 % of the later plate step
stayed on C_os through charge sharing with the parasitics of inn. VREF then
sat 5.7 to 6.3 mV low until the settling zero, and wake-up took 24.4 us at
ss, 3.0 V, 125 C. VREF also overshot after PD release, to 1.37 V at tt and
1.66 V at ff, 3.6 V, -40 C, and READY came from a count of clock cycles
that ran on while the sequencer waited in the wake zero.

Causes
------

- The start-up injector drives ng open loop until alive, and ng overshot
  its settled level by up to 25 % at ff, -40 C.
- The buffer started late. Its PMOS bias was held at VDDA with a 1 pF
  bypass, so the tail came on about 1.6 us after release, and its output
  stage started from a gate held at VSS. VREF rose at the slew rate of the
  output stage until the first stage caught up, and the input pair kicked
  vbg by about 0.45 V as its tail charged.
- The wake zero sampled a core that was still starting.

Fix
---

A settling transconductor in the start-up compares A with B through a 5:4
pair and drives ng for as long as the wake zero lasts, so the core is
within about 8 % of its current when the offset is stored. The wake zero
ends four synchronised cycles after alive. The settling amplify and zero
were removed. READY rises eight cycles into the first amplify phase and
falls with alive, with no count that can run during the wake zero. The
buffer wakes one cycle before the core while vbg is held at VSS, and its
output stage is held on in power-down, so it follows vbg from the start.

Attempts that failed
--------------------

Each was run in the tran bench at tt and at ff, 3.6 V, -40 C on the
schematic.

- No precharge of the buffer's PMOS bias, no bypass capacitor, four times
  the buffer bias, a boosted tail and the body of the pair on VDDA each
  left an overshoot of 0.15 V or more.
- A native clamp from VDDA on VREF held the peak to 1.065 V at tt but let
  it reach 1.152 V at ff.
- Releasing the outputs of the sequencer half a cycle after the clock edge,
  to make the break-before-make gap, left the amplifier's output floating
  in the long gap, where it railed to VDDA, and ripple rose to 14 mV. The
  gap is now made by a delay on the closing edge in the control block.
- The settling tail first turned off with the output switch, and its
  charge stepped A - B from -3 to -10 mV. It now turns off one cycle
  later.
- That tail was first biased as 1.5 leg units on pg (720 um2 of gate).
  Turning it off stepped pg by 24 mV, vbg jumped by 0.1 V, and with 10 mV
  of pair offset VREF peaked at 1.139 V (ff, 3.6 V, -40 C). It is now a
  device of 5 um2 that carries the same 3.2 uA. A first cut of 2 um2 carried
  5.6 uA, and the start-up rang: alive fell once and VREF peaked at 1.174 V
  at ff, 3.6 V, -40 C.
- The buffer's output stage was first held on with its tail at VDDA, and
  the tail's fall at release pulled vbg to -1.08 V and VREF to -0.16 V
  through the gate of the 480 um2 input pair. Waking the buffer a cycle
  before the core, against a clamped vbg, removed both.
- With READY four cycles into the first amplify phase, READY led VREF into
  its band by 0.49 us at ss, 3.0 V, 125 C. It is now eight cycles.
- The measured period was at first the second after the wake. It still
  holds the step of the first periodic zero (1.0 to 1.6 mV at 125 C), and
  ripple read 2.36 mV at ff_hot. The tran bench now runs to 120 us and
  measures the third period.
- To give the fixed-phase decks an operating point, the settling tail and
  output were then clamped to VSS by settle_b. The tail clamp, a strong
  NMOS, pulled the tail from 1.7 V to VSS at the first amplify edge, just
  as S3 and S4 closed; the pair's gate charge kicked A and B, the amplifier
  stepped ng by -150 mV, the core fell back into its start-up, alive
  dropped, the sequencer restarted the wake, and VREF peaked at 1.138 V
  with wake-up at 26.2 us (tran, tt, 27 C, 3.3 V and 3.0 V, core
  extracted). Four long clamp devices in series (about 1 uA) still kicked
  the first amplify and VREF peaked at 1.115 V; without the tail clamp the
  fixed-phase operating point failed its check at 27 C and -40 C. The
  tail clamp now closes with the wake gap, through a local inverter of
  wake, when S1 and S4 are open, so the kick reaches neither C_os nor ng:
  peak 1.055 V and wake-up 16.1 us at tt, 27 C, 3.0 V; 1.060 V and 13.4 us
  at ff, 3.6 V, -40 C; 1.049 V and 18.4 us at ss, 3.0 V, 125 C (tran,
  core extracted). The output clamp stays on settle_b, a cycle after the
  output switch opens.
- With mismatch, 2 of 16 seeds at ff, 3.6 V, -40 C peaked at 1.167 and
  1.184 V (tran, core extracted). The injector took vbg to 1.26 to 1.37 V
  before alive rose, the settling loop then pulled ng down until alive
  fell, the injector ran a second time, and the buffer, awake by then,
  followed the second overshoot. The start-up now latches the first alive
  of each wake and then leaves only a quarter-strength injector, enough to
  leave the dead band but not to fight the settling loop: 16 seeds peak at
  1.052 to 1.067 V. A latch set by alive alone was set while VDDA still
  ramped, when alive reads high with the core off, and the real start at
  -40 C then came too late for the startup bench's third period; the set
  now needs vbg above a native threshold too, and the latch is cleared
  outside the wake by settle_b. Cleared by settle_b while alive could still
  set it, the latch drew 40 uA in every amplify phase and the supply
  current read 77 uA at tt (CI); the set path now also needs wake.
