==========================================================
cowbird-ref: auto-zeroed 1.05 V bandgap reference, SKY130
==========================================================

1 Description
=============

cowbird-ref is a 1.05 V reference macro for the SKY130 analog domain of an
optical-link transceiver. It runs from a 3.0 to 3.6 V analog supply (VDDA)
over -40 to 125 C and drives the 2 pF load of the laser-bias and
receiver-threshold DACs. A power-down pin pulls VREF to ground, and a
defined wake-up sequence with a READY flag brings it back within 20 us.

The core is a current-mode bandgap of pnp_05v5 diodes in a 1:8 ratio and
res_high_po resistors, fed by a g5v0d10v5 PMOS mirror whose output leg
drives a tapped resistor string. A PMOS-input folded-cascode amplifier
holds the two diode legs equal by driving the gate of a native NMOS that
sinks the mirror's master current. Its offset is stored on a 5.9 pF MIM
capacitor in every 32 us auto-zero period, and a hold capacitor keeps the
gate steady while it zeroes. A two-stage Miller buffer outside the loop
drives VREF. A SystemVerilog sequencer on the 1.8 V logic supply (VDDL),
clocked at 1 MHz, runs power-down, wake-up and the non-overlapping phases
through level shifters. There is no trim.

The block diagram shows the signal path and the control path.

::

   VDDA ─┬──────────────┬─────────┬─────────┬───────────┐
     master (3 units)  leg A     leg B     leg out     bias legs ─► nbias ─► buffer
         │ pg           │         │         │          └─► nbias_ota ─► ota, precharged
     hold: MN ◄─ ng    Q1       R1 + 8 Q8  R3 string ─► vbg ─► buffer ─► VREF
         ▲  C_hold      │         │
         │ S4           │         │
        ota (+) ◄─────── A         │
            (-) ◄─ inn ─ C_os ─ S2 to A (zero), S3 to B (amplify); S1: out to inn
     startup: injects into ng until vbg > A, then raises alive

   CLK, PD ─► sequencer (VDDL) ─► level shifters ─► pd, S1 to S4 (VDDA)
   alive ─► down-shifter ─► sequencer ─► READY
   VDDA, VDDL ─► supply guard ─► set and clear of the level shifters, sequencer reset

The leg current is VT ln 8 / R1 + VBE / R2, flat in temperature for R2/R1
near 10.4, and the tap gives VREF = R3b (VT ln 8 / R1 + VBE1 / R2). In the
zero phase (S1, S2) the amplifier follows A and C_os takes its offset. In
the amplify phase (S3, S4) C_os sits between B and the inverting input,
and the amplifier drives ng.

2 Pins
======

The macro has seven pins.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 22 44

   * - Pin
     - Direction
     - Domain
     - Allowed range
     - Function
   * - VDDA
     - supply
     -
     - 3.0 to 3.6 V
     - analog supply
   * - VDDL
     - supply
     -
     - 1.62 to 1.98 V
     - logic supply of the sequencer and level shifters; either supply may
       come up first
   * - VSS
     - ground
     -
     - 0 V
     - common ground
   * - CLK
     - input
     - VDDL
     - 1 MHz, 0 to VDDL
     - sequencer clock; the auto-zero period is 32 cycles
   * - PD
     - input
     - VDDL
     - 0 to VDDL
     - power-down, active high; resets the sequencer asynchronously
   * - VREF
     - output
     - VDDA
     - 2 pF load
     - 1.05 V reference; at VSS in power-down
   * - READY
     - output
     - VDDL
     - CMOS load
     - high once the wake-up sequence has ended with the core alive; held
       at VSS by the supply guard while a supply is low

3 Electrical characteristics
============================

The table gives each characteristic over the three sign-off corners: tt
(3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high R and C) and ff_hot (ff,
3.6 V, 125 C, low R and C), with VDDL at 1.8, 1.62 and 1.62 V. Rows marked
with a range of temperature or supply hold at -40, 27 and 125 C and at 3.0
and 3.6 V at every corner. Typical values are printed at tt, 3.3 V, 27 C.
Every figure comes from the CI run of ``signoff run signoff/bandgap.toml``
named in the table's first line, with the four core cells (ota, az_switch,
pnp_array, res_array) extracted from their layout (capacitance only) and
the other cells from their schematics. VREF is averaged over one auto-zero
period, and every error is untrimmed.

.. include:: characteristics.rst

Two figures are estimates. ngspice has no periodic noise analysis and its
devices are silent in a transient, so the noise row adds the sampled kT/C
of C_os (5.9 pF, 32 us period) to the .noise result of the amplify phase:
0.87 and 1.86 uV/rtHz at tt. The same sampling leaves a random offset on
C_os at each zeroing of sqrt(kT/C), 26.5 uV rms at 27 C and 30.5 uV rms at
125 C, which the residual offset row does not contain. With the offset to
VREF gain of 10.4 it moves VREF by about 0.28 mV rms from one period to
the next at 27 C. These figures count the switches' kT/C alone. The
amplifier's own noise, sampled on C_os at the same zeroing, adds more and
is not counted, so the noise row, the offset and the period-to-period
step of VREF are all lower bounds. The stretch rows (supply rejection and noise) are not
met and are printed only.

4 Typical performance
=====================

The plots come from the same CI run and are drawn by doc/plots/make_plots.py
from its run folder, except the histogram, which comes from ``make
mismatch`` (200 fixed seeds at tt, commit 0bc55c9).

.. figure:: plots/vref_temperature.png

   VREF against temperature at the three corners (tc bench, core
   extracted).

.. figure:: plots/vref_supply.png

   VREF against VDDA at -40, 27 and 125 C at each corner (tran bench, core
   extracted).

.. figure:: plots/wake.png

   Wake-up into 2 pF at the three corners, PD released at 1.51 us, just after a clock edge (tran
   bench, core extracted). The band of VREF is shaded.

.. figure:: plots/az_period.png

   One auto-zero period, VREF less its mean, from the closing of S4. The
   shaded parts are the two gaps and the zero phase.

.. figure:: plots/loop_gain.png

   Loop gain of the reference loop in the amplify phase and of the buffer
   into 2 pF, tt, 27 C (stab bench, core extracted).

.. figure:: plots/vref_mismatch.png

   VREF over 200 mismatch seeds at tt, 3.3 V, 27 C, with the 3 sigma
   bounds dashed (tran bench, core extracted, commit 0bc55c9).

5 Power-down and wake-up
========================

PD high resets the sequencer at once, opens every switch, pulls the mirror
gate pg to VDDA and ng, vbg and VREF to VSS. The supply guard does the same
while a supply is low (section 6). The wake-up after PD falls
runs on the rising edges of CLK as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Step
     - Clock edge after PD falls
     - Action
   * - buffer release
     - 1
     - the buffer leaves power-down, with vbg still held at VSS, and the
       error amplifier's own bias leg is precharged
   * - core release
     - 2
     - the core leaves power-down and the start-up injects into ng
   * - wake zero
     - 3
     - S1 and S2 close and the precharge ends
   * - alive
     - when vbg passes V(A)
     - the start-up flags a running core; two synchroniser cycles later
       the sequencer counts four more cycles of zero
   * - wake gap
     - 1 cycle
     - S1 opens, S2 stays closed
   * - first amplify
     - 27 cycles
     - S3 and S4 closed; READY rises after 8 of them
   * - periodic auto-zero
     - 32 cycles
     - 27 amplify, 1 gap with S3 held, 3 zero, 1 gap with S2 held

The wake-up takes 13.0 to 16.5 us from PD release to VREF within 0.5 % of
its final value with PD released just after a clock edge, the slowest
phase (tran, every point, CI run at commit 9b14996), and
READY never rises before VREF is in that band. The range holds for the
first release after a power-up as well: with VDDA ramped in 1 us while PD
is high and PD released 40 us later, the wake takes 13.0 to 15.4 us at
-40 C (first_wake, 3.0 and 3.6 V at every corner, same run). The error
amplifier biases up in the two cycles before the wake zero, from a
precharge of its own bias leg, so its state in power-down does not set
the wake. VREF stays below 1.0663 V in these wakes. Over 16 mismatch
seeds of the first wake at tt, 3.3 V, -40 C the wake took 13.5 to 14.5 us
and VREF peaked at 1.0710 V, inside its band, before READY rose
(``signoff sim`` at commit 9b14996). If alive falls while the
macro runs, READY drops and the wake-up starts again. The switches that
change over on one clock edge break before they make: each closing edge is
delayed by two delay gates in the control block, which leaves 2.7 ns or
more at 1.0 V of gate.

Note that VREF dips to -0.09 to -0.13 V just after the buffer is released
(Figure 3; tran, every point, CI run at commit 9b14996), because the buffer's input pair is fully inverted in
power-down. A DAC input that cannot take this must be held off until
READY.

6 Supply order
==============

VDDA and VDDL may come up in either order, and PD may be low while they
do. A supply guard in the VDDA domain holds the macro in power-down while
VDDA is below its good level or VDDL is below about 1 V: it forces both
power-downs high and every switch open on the VDDA side of the level
shifters, pulls alive and READY to VSS, and holds the sequencer in reset
through a down-shifted flag combined with PD. READY therefore stays at VSS
while VDDL is missing, when its own buffer has no supply. The guard lets go 5 to 15 us after both
supplies are good, and the macro then wakes as it does after PD. A dip of
VDDL during operation puts the macro back into power-down, and READY
falls. A dip of VDDA is caught late or not at all, and READY can stay high
while VREF leaves its band, so VDDA must stay within its range while the
macro runs. The guard draws at most 0.16 uA from VDDA and about 20 nA
from VDDL.

The thresholds follow the guard bench (schematic, each corner).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Threshold
     - tt, 27 C
     - ss, -40 C
     - ff, 125 C
   * - VDDA good, rising (V)
     - 2.53
     - 2.85
     - 2.06
   * - VDDA low, falling (V)
     - 2.32
     - 2.68
     - 1.78
   * - VDDL good, rising (V)
     - 1.15
     - 1.24
     - 1.03
   * - VDDL low, falling (V)
     - 1.02
     - 1.13
     - 0.86

After a VDDA ramp with PD low the macro wakes once, and VREF is in its
band 12.7 to 15.8 us after the guard lets go at every corner and
temperature, with READY after it (startup bench, core extracted, CI run at
commit 9b14996). At tt, -40 C alive pulses for about 50 ns before it
rises, while the core passes 60 % of its current. The pulse does not
lengthen the wake, and it stays an open item of the design.

Because the VDDA thresholds are made of device thresholds, they fall with
temperature, so a VDDA sag to about 1.8 V at ff and 125 C is not caught
either.

7 Application notes
===================

- VREF is specified into 2 pF. A larger load slows the buffer and eats
  into its phase margin (56 deg at the worst corner into 2 pF).
- VREF carries the auto-zero ripple at 31.25 kHz (1 MHz over 32), up to
  1.7 mV peak to peak. A DAC that samples VREF should sample late in the
  period, or VREF should be filtered on the board side of the DAC.
- READY is the only valid-output flag. VREF between PD release and READY
  is not specified.
- CLK must run while the macro is powered up: the held gate ng droops
  without periodic zeroing.
- The sequencer is a synchronous block on sky130_fd_sc_hd and closes
  timing at 1 MHz with several microseconds of setup slack (Sequencer
  through the OpenROAD flow, section 4).

8 Schematics and layout
=======================

Every leaf cell is an xschem schematic with the kit's junction
expressions. The regular arrays (pnp_array, res_array) are typed out by
scripts in xschem/gen, and every other cell is drawn by hand. The figures
show the output buffer and the start-up.

.. figure:: plots/schematic_cowbird_buffer.png

   cowbird_buffer: PMOS-input two-stage Miller follower.

.. figure:: plots/schematic_cowbird_startup.png

   cowbird_startup: dead-band start-up, alive flag and settling
   transconductor.

The four cells of the core are drawn in Magic by the scripts in layout/
and pass DRC in the KLayout and Magic decks and LVS in every CI run.

.. figure:: plots/layout_cowbird_ota.png

   cowbird_ota layout.

.. figure:: plots/layout_cowbird_az_switch.png

   cowbird_az_switch layout.

.. figure:: plots/layout_cowbird_pnp_array.png

   cowbird_pnp_array layout.

.. figure:: plots/layout_cowbird_res_array.png

   cowbird_res_array layout.
