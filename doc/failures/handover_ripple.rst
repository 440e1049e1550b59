Ripple from the plate-switch handover
=====================================

The first whole macro missed the ripple limit: 3.4 mV peak to peak at tt
(tran bench, schematic) against 2 mV. Scratch transients of the whole
macro at tt, with more nodes saved, showed where it came from. S2 opens and
S3 closes on one edge, and S4 closes on the same edge. The A-side charge of
S2 stepped A down by 28 mV and the B-side charge of S3 stepped B up by
20 mV for about 50 ns. The error amplifier, already joined to ng through
S4, followed that step and took about 15 fC from C_hold, so VREF dipped by
3.1 mV and took 2 us to recover.

Three changes were tried in scratch runs, each measured by the VREF dip
after S4 closes:

1. 1 pF from inn to ground cut the plate step from 46 to 3 mV but left the
   A and B steps. The dip was still 2.9 mV, so the capacitor was dropped.
2. The S1 dummy at the smallest device (W = 0.42 um) cut the charge left on
   inn from +0.13 to +0.07 mV and the output drift in the gap with it. The
   dip fell to 2.4 mV with the 1 pF of the first try.
3. Dummies on the A side of S2 and the B side of S3, driven by the
   complement phases, took the dip to 0.6 mV at W = 0.5 um and to +0.3 mV
   at W = 0.7 um. W = 0.6 um was kept, with the second change and the S4
   dummy also at the smallest device.

With these, the tran bench gives 0.38 mV at tt, 0.29 mV at ss_cold and
1.38 mV at ff_hot.
