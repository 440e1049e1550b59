Tap overshoot in the start-up
=============================

The start-up injects into ng until vbg rises above A, and the tap then
overshoots its final value. In the tran bench at ff, 3.6 V, -40 C vbg
peaks at 1.351 V, against a final 1.044 V, and ng reaches 0.94 V against
its settled 0.67 V (``signoff sim`` at commit 7d0d084, core extracted). VREF
does not follow, because the buffer is still starting, but the buffer is
slowed on purpose for this reason only.

Causes
------

Three lags let the injector run on after the core has its current.

- pg starts at VDDA. MN must slew the 5 pF gate line by about one
  threshold before the legs conduct, so ng is already above its final
  level when the core current appears (0.82 V at ff, 3.6 V, -40 C).
- The buffer's release pulls vbg to -0.4 to -0.64 V through the gate of
  its input pair, on the same clock edge as the core's release, and vbg
  must climb back before alive can rise.
- The tap has about 0.5 us of time constant (463 kOhm against the
  buffer's input pair), so vbg lags the leg current.

The injector is a PMOS with its gate at VSS, so its current spans about
3.7 to 1 between ff, 3.6 V, -40 C (ng rises 0.4 V/us) and ss, 3.0 V,
125 C (0.11 V/us). An injector slow enough for the first is too slow for
the second.

Fix built
---------

Two changes in the start-up, each seen to help in every run made:

- MVC holds vbg at VSS until the wake zero starts (a NOR of wake and
  alive), so the buffer's release no longer pulls vbg below VSS. That gate
  was later replaced by pd alone, because it made a second operating point
  in the fixed-phase decks (failure note "vbg hold as a second operating
  point"); the buffer now leaves power-down a cycle before the core, so pd
  still holds vbg through the buffer's release.
- A follower (MPC) clamps pg to about two diode drops below VDDA less one
  threshold during the wake zero, so the gate line is slewed at once and
  MN works on a conducting mirror.

The table gives the figures from the tran and startup benches
(``signoff sim``, core extracted), before the change (commit 7d0d084) and
after it (commit 025aed4).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - vbg peak, tran, ff, 3.6 V, -40 C (V)
     - 1.351
     - 1.291
   * - vbg peak, tran, tt, 3.3 V, 27 C (V)
     -
     - 1.133
   * - wake, tran, ff, 3.6 V, -40 C (us)
     - 12.93
     - 12.93
   * - wake, tran, tt, 3.3 V, 27 C (us)
     - 14.57
     - 14.59
   * - wake, tran, ss, 3.0 V, 125 C (us)
     - 17.75
     - 16.75
   * - wake from the guard, startup, ss_cold, -40 C (us)
     - 21.52
     - 19.55
   * - alive rises, startup, ss_cold, -40 C
     - 2
     - 2
   * - power-down current, pd, ff, 3.6 V, 125 C (uA)
     - 0.388
     - 0.390

The tap still overshoots, and the row vbg_peak stays open.

Attempts that failed
--------------------

Each was a scratch run of the netlists that `signoff sim` wrote at commit
7d0d084 (core extracted), with the change patched in.

- Full injector at half strength (two 0.42/20 in series): vbg peak
  1.188 V at ff, 3.6 V, -40 C. At a quarter (four in series) 1.078 V, but
  the startup bench at ss_cold, -40 C then woke three times and took
  26.5 us, and the tran wake at ss, 3.0 V, 125 C rose to 21.1 us.
- With the pg clamp and the vbg hold, half strength gave 1.151 V at ff,
  3.6 V, -40 C and 18.93 us of wake at ss, 3.0 V, 125 C; a quarter gave
  1.068 V and 21.01 us, over the 20 us row.
- The comparator reading the top of the output string in place of the
  tap: 1.333 V. The top sits 27 kOhm above the tap and sees the same
  capacitance.
- Setting the first-alive latch from a third device of the settling pair
  (A above B by about 15 mV): the amplifier's own start kicks A by -50 to
  -300 mV through C_os in the same microsecond, so A - B gives no clean
  sign of a conducting core, and the latch did not set before alive.
- A current of about 1.5 uA into nbias from release until alive, so the
  amplifier is biased before the core starts: the buffer, biased from the
  same line, then followed the tap's overshoot and VREF peaked at 1.289 V.
- The full injector set by a 2.6 MOhm res_high_po (0.35/2600) from VDDA
  through a switch, with the clamp and the hold above (commit 493458d,
  ``signoff sim``): the tap stayed at or below 1.072 V at all six ff
  points and at ss and tt, -40 C, but the slower start fell into the
  amplifier's own wake (below), alive rose three times, and the wake took
  22.28 us at ss, 3.0 V, -40 C and 18.11 us at tt, 3.0 V, -40 C. It was
  backed out.
- That resistor injector with the nbias current above: alive rose once
  and the wake took 17.15 us at tt, 3.0 V, -40 C, but at ff, 3.6 V, -40 C
  the tap peaked at 1.163 V and VREF at 1.090 V (scratch runs of the netlists of commit 493458d).

What is left
------------

Every slower start runs into the error amplifier's own wake. Its bias
comes from nbias, which only rises once the core's mirror conducts, and its
gain-boost loops start off (failure note "Second wake after a VDDA ramp at -40 C"). For the next
microsecond or two the amplifier's output, joined to inn, moves by tens of
millivolts, and C_os (5.9 pF, outer plate on A) kicks A by -50 to -300 mV.
The settling loop reads that as a core above its current and pulls ng
down, and alive falls. A start-up without overshoot at ff, -40 C therefore
needs the amplifier settled before the core conducts, without waking the
buffer early: a bias line of its own for the amplifier, or a wake zero that
closes S2 only once the amplifier's bias is up. Both change a drawn cell,
the mirror cell or the sequencer.

Replica precharge, tried and backed out
---------------------------------------

The full injector and its latch were replaced by a precharge of ng in the
cycle between the core's release and the wake zero (hold high, pd low).
A replica of the master sink, an nfet_05v0_nvt 5/4 (half of MN) over eight
1.41/50 res_high_po in series (twice Rs), takes its current from VDDA
through a 0.35/1200 res_high_po, so its gate (rep) tracks the resistor
corner. A five-transistor follower (PMOS pair 4/2 with its body on the
tail, tail of 5 to 12 uA through a 0.35/150 res_high_po) drives ng to rep
on C_hold, and the gate-line clamp runs in the same cycle. Everything is
off outside that cycle. The weak injector stayed. In a second step the
settling transconductor was made to sink at most a quarter of its tail
(MSB 10/4 against MSA 50/4 nf=5, MSO 2/4 against MSM 8/4), because at full
sink the amplifier's kicks through C_os still pulled ng down until alive
fell on the startup bench.

The table gives the figures at the four tran points and the startup bench
at -40 C (``signoff sim``, core extracted, the other cells from their
schematics): the start-up of commit 1ecb443, the precharge with the
transconductor unchanged, and the precharge with the quarter sink (both
built on commit 1ecb443 and backed out). Each entry is the tap's peak in V, the
rises of alive and the wake in us.

.. list-table::
   :header-rows: 1

   * - Run
     - 1ecb443
     - Precharge
     - Precharge, quarter sink
   * - tran, ff, 3.6 V, -40 C
     - 1.340, 1, 13.02
     - 1.073, 1, 12.02
     - 1.146, 1, 11.92
   * - tran, tt, 3.3 V, 27 C
     - 1.158, 1, 14.91
     - 1.065, 1, 13.93
     - 1.067, 1, 12.85
   * - tran, ss, 3.0 V, 125 C
     - 1.050, 1, 16.47
     - 1.050, 1, 14.55
     - 1.049, 1, 14.67
   * - tran, ss, 3.0 V, -40 C
     -
     - 1.059, 1, 14.48
     - 1.114, 1, 13.76
   * - startup, ss_cold, -40 C
     - 1.148, 2, 15.42
     - 1.059, 3, 21.21
     - 1.075, 1, 13.56
   * - startup, tt, -40 C
     -
     - 1.064, 3, 19.43
     - 1.106, 1, 12.25
   * - startup, ff_hot, -40 C
     -
     - 1.072, 2, 18.76
     - 1.161, 1, 11.76

With the quarter sink all 18 tran points woke in 11.90 to 14.67 us, the
power-down current at ff, 3.6 V, 125 C was 0.380 uA and the supply current
at tt 35.02 uA. The tap still peaked at 1.049 to 1.182 V, highest at 3.6 V
and -40 C (1.182 V at tt), VREF peaked at 1.087 V at tt, 3.6 V, -40 C and
1.082 V at ss, 3.6 V, -40 C, over the 1.0815 V of the wake_peak row, and
alive rose twice at ff, 3.0 V, -40 C. The change was backed out.

Two findings from these runs limit any start-up of this kind:

- The buffer's input pulls the tap up by 0.13 to 0.15 V while VREF slews
  up into 2 pF, about 2 us after the wake zero starts. With the buffer's
  input fed from a copy of vbg (scratch run of the tran netlist at ff,
  3.6 V, -40 C, quarter sink) the tap peaked at 1.013 V against 1.146 V.
  The tap's peak is therefore the core's level in the wake zero plus this
  pull. The start-up of commit 1ecb443 and the full-sink precharge kept
  VREF low only because the amplifier's kicks had pulled the core to about
  88 % of its current while VREF slewed.
- At -40 C alive rises only above about 78 % of the core's current
  (vbg above A + 25 mV, with A near 0.8 V), so the wake-zero level cannot
  be set far enough below 100 % to absorb the buffer's pull. With MSB at
  8/4 the tap peaked at 1.075 to 1.138 V at the four 3.0 and 3.6 V points
  at -40 C with VREF at or below 1.065 V, but alive rose twice at ff,
  3.0 V, -40 C; at 7/4 it rose three times there (scratch runs of the tran
  netlists). The replica's VDDA term adds to this: at 3.0 V, -40 C the
  precharge left ng at 0.517 V against 0.651 V settled (ff), below
  alive's level.

Two further scratch variants, with MSB at 8/4, did not settle it: an RC of
1 MOhm and 0.5 pF on the comparator's A input (tap 1.077 V at ff, 3.6 V,
-40 C, but alive twice on the startup bench at ff_hot), and one vbg device
of the comparator switched out while alive is high (tap 1.079 V and alive
once on the tran and startup benches at ff and ss, -40 C). The second
lowers alive's threshold to about A itself, which leaves a dead core with
alive high to the comparator's offset, so it was not pursued.

A start-up without overshoot therefore needs the buffer's pull on the tap
removed (its input stage, or a slower VREF slew in the wake) or alive's
threshold at -40 C moved well below the wake-zero level. The precharge
itself works: at the end of its cycle ng sat 0.06 to 0.18 V below its
settled level at all 18 tran points (quarter-sink runs), and the tap's
later peaks come from the wake zero.
