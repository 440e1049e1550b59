Supply current
==============

The macro draws its analog supply current through the core's mirror, the
error amplifier, the output buffer, the start-up and the supply guard with
its level shifters. The core mirror carries the master leg, the three legs
A, B and out, and two bias legs: MBN sets nbias, from which the buffer
takes every bias current, and its copy MBNO sets nbias_ota for the error
amplifier. Together the two draw about 22 uA of the total on copies of
one bias voltage.

1 Bench
-------

benches/supply_current.sp runs the tran bench's stimuli around a
bench-only copy of the macro (benches/lib/split.spice), in which each
block draws from a supply source of its own and the mirror's four leg
outputs run through zero-volt sources. Each current is averaged over the
third auto-zero period, the window of the tran bench's idd_ua. The copy
keeps the instance order of the product netlists, so a seed draws the same
mismatch as in the tran bench, and each seed's total matches the tran
bench's idd_ua to 0.1 nA. ``make supply-current`` runs the bench over the
16 fixed seeds of CI's mismatch rows at tt, 3.3 V and 27 C, and
benches/post/supply_table.py prints the mean and sigma of each block.
Sigma is taken over the 16 samples (n - 1).

2 Current by block
------------------

The table gives each block's current over the 16 seeds for three circuits:
the first circuit (commit bec27ce), the nbias diode and the buffer's copy
at 16 times their area with a three-unit master (commit 29d8b33), and the
circuit kept, the three-unit master alone (commit 1ecb443). Each runs the
core's four drawn cells from their extraction and the other cells from
their schematics. Each cell gives the mean and the sigma in uA.

.. list-table::
   :header-rows: 1

   * - Block
     - First circuit
     - Larger nbias devices
     - Kept
   * - core master leg
     - 8.067, 0.025
     - 6.049, 0.021
     - 6.044, 0.022
   * - core leg A
     - 2.027, 0.008
     - 2.027, 0.009
     - 2.026, 0.009
   * - core leg B
     - 2.027, 0.004
     - 2.026, 0.004
     - 2.026, 0.003
   * - core output leg
     - 2.022, 0.006
     - 2.021, 0.007
     - 2.023, 0.007
   * - bias leg
     - 0.556, 0.004
     - 0.556, 0.004
     - 0.556, 0.004
   * - error amplifier
     - 10.277, 0.731
     - 8.811, 0.571
     - 10.615, 0.715
   * - buffer
     - 11.490, 0.690
     - 11.349, 0.353
     - 11.513, 0.389
   * - start-up
     - 0.376, 0.002
     - 0.376, 0.002
     - 0.375, 0.002
   * - supply guard and shifters
     - 0.121, 0.001
     - 0.121, 0.001
     - 0.121, 0.001
   * - total
     - 36.963, 1.201
     - 33.336, 0.725
     - 35.299, 0.972
   * - total, mean plus 3 sigma
     - 40.57
     - 35.51
     - 38.22

The bench at commit 5a84a0a, with the start-up's four hold devices gone and
the tran deck's xtrtol=2, gives 35.358 uA mean and 0.905 uA sigma in all,
38.07 uA at mean plus 3 sigma, equal to the tran bench's iq_mismatch in
CI. Only the buffer moves with the new draw (11.572 uA mean, 0.565 uA
sigma); the other blocks agree with the kept column to 0.001 uA.

The circuit of commit 1ce11e1 gives the error amplifier a bias leg of its
own, precharged in the release (failure note "First wake after a
power-up"). The two bias legs then draw 1.111 uA (0.007 uA sigma), the
amplifier 10.792 uA (0.872 uA) and the buffer 11.354 uA (0.690 uA), and
the total is 35.883 uA mean and 1.155 uA sigma, 39.35 uA at mean plus
3 sigma (``make supply-current`` at that commit). The mirror legs, the
start-up and the guard agree with the kept column to 0.004 uA. The mean
grows by the new leg's 0.53 uA. The sigma of the amplifier and the buffer
moves with the new draw, as the buffer's did above without a change to
it, so the 16 seeds do not tell whether the separate leg adds spread. The
CI run at commit 9b14996, whose draws differ again because the start-up
gained a device (MAPR), gives 38.32 uA at mean plus 3 sigma.

The mirror legs spread by 1 % or less of their current. Nearly all of the
spread lies in the error amplifier and the buffer. In the first circuit
their currents were correlated (0.41 over the 16 seeds), because both copy
the threshold of the small diode MBN (1/4, 4 um2). The rest of each
block's spread comes from its own 1/4 copy of MBN and its PMOS mirrors.
The seeds draw in device order, so a circuit with other devices draws
other values, and the sigma of one block moves between the first circuit
and the kept one although its devices did not change.

3 Design
--------

The master leg has three mirror units in place of four, which saves 2 uA.
MN's source resistor grows from three to four 1.41/50 segments (about
48 kOhm), so the loop's gain from ng to the leg current, and the level of
ng, stay as they were. Mean plus 3 sigma is 38.22 uA over the 16 seeds,
within the 40 uA row and 0.22 uA over the 38 uA target of the plan.

MBN and the buffer's copy MNB at 4/16, the same W/L at 16 times the
area, took their share of the spread down by a factor of 4 and gave
35.51 uA. They were not kept, because the start after a VDDA ramp then
went wrong: on the startup bench at ss_cold, -40 C the wake from the
guard took 23.9 us, the tap peaked at 1.63 V and VREF at 1.25 V, against
15.4 us, 1.15 V and 1.053 V with the diode at 1/4 (``signoff sim``, core
extracted). MBN alone at 4/16 gave 24.0 us and MNB alone 20.2 us. The
larger gates slow nbias, and with it the error amplifier's own start in
the wake zero (failure note "Second wake after a VDDA ramp at -40 C").

A bias leg 3 % weaker (MBP 1.45/20) would have taken about 0.7 uA off the
amplifier and the buffer. It moved the wake from the guard at ss_cold,
-40 C from 15.4 to 19.5 us on the startup bench, within 0.5 us of the
20 us row, so it was not kept either. At the time the wake ran twice
after a ramp at -40 C and its length swung with small bias changes. The
amplifier's own bias leg of commit 1ce11e1 takes the current over the
38 uA target of the plan by 1.35 uA at mean plus 3 sigma, within the
40 uA row.

4 Effect on the other rows
--------------------------

The table gives the figures of the other benches at the points where they
sit closest to their limits, for the first circuit (commits bec27ce and
f3b6fad, which carry the same circuit) and for the larger nbias devices
with the three-unit master (commit 29d8b33), which was not kept. They are
signoff sim runs without mismatch, core extracted. The kept circuit's
figures at every point are those of the CI run that the README names.

.. list-table::
   :header-rows: 1

   * - Figure, point
     - First circuit
     - Larger nbias devices
   * - wake, ss_cold, 125 C, 3.0 V (us)
     - 17.76
     - 18.66
   * - wake, tt, 27 C, 3.3 V (us)
     - 14.57
     - 14.88
   * - wake_peak, ff_hot, -40 C, 3.6 V (V)
     - 1.0596
     - 1.0633
   * - ripple, ff_hot, -40 C, 3.6 V (mV)
     - 0.54
     - 0.73
   * - ripple, ss_cold, 125 C, 3.0 V (mV)
     - 1.04
     - 0.96
   * - psrr at 1 MHz, tt / ss_cold / ff_hot (dB)
     - 26.85 / 28.05 / 24.82
     - 26.65 / 27.85 / 24.72

In the stab bench after the change, loop_pm is 50.1 to 73.3 deg (least at
ff_hot, -40 C), zero_pm 88.8 to 93.8 deg and buffer_pm 55.9 to 76.5 deg.
With the bias change alone, and four master units, the supply rejection
at 1 MHz was 26.48 / 27.72 / 24.60 dB, so the larger nbias devices and
not the master take the 0.1 to 0.2 dB. The cause is not yet traced.
Before the change loop_pm was 52.7 to 71.5 deg, and with the bias change
alone 53.7 to 75.6 deg, so the three-unit master costs about 3.7 deg at
ff_hot, -40 C.

5 Tran bench over mismatch
--------------------------

The tran bench over the same 16 seeds at tt, 3.3 V, 27 C (signoff sim,
core extracted) gives the supply current that the project's iq_mismatch
row judges. Its figures equal the supply_current bench's seed by seed.

.. list-table::
   :header-rows: 1

   * - Figure
     - First circuit (commit bec27ce)
     - Larger nbias devices (commit 29d8b33)
     - Kept (commit 1ecb443)
   * - supply current, mean (uA)
     - 36.96
     - 33.34
     - 35.30
   * - supply current, sigma (uA)
     - 1.20
     - 0.73
     - 0.97
   * - supply current, mean plus 3 sigma (uA)
     - 40.57
     - 35.51
     - 38.22
   * - VREF, mean minus and plus 3 sigma (V)
     - 1.0413 to 1.0585
     - 1.0380 to 1.0603
     - 1.0393 to 1.0603
   * - wake-up (us)
     - 13.76 to 14.74
     - 13.95 to 15.12
     - 14.71 to 15.07

The change adds and removes devices, so the seeds draw other devices than
before, and the VREF band of 16 seeds moves with the draw, as it did when
the supply guard gained a device.
