VDDA-good threshold too low when hot
====================================

The first VDDA-good detector compared VDDA with two stacked NMOS diodes, a
native follower and a PMOS threshold, all in weak inversion at a few
nanoamperes. Its threshold moved by about -5.3 mV/C, from 2.66 V at ss and
-40 C to 1.56 V at ff and 125 C (scratch DC runs of the cell alone). The
macro itself needs more than that when hot: at ff, 125 C the tran bench
gives VREF = 1.0464 V at 2.2 V but 0.980 V at 1.9 V, with READY 20 us ahead
of VREF, and at 2.05 V READY leads by 1.05 us. Released at 1.6 V, the macro
would wake on a slow ramp with READY ahead of a low VREF.

The diodes and the sense PMOS are now 0.42/20 devices run at a higher
current density, where their threshold moves less with temperature, and the
bias stack takes its gates from c1. The threshold spans 2.87 V at ss, -40 C
to 2.06 V at ff, 125 C. A threshold built from device thresholds cannot
narrow this much further within 0.2 uA, because ss, -40 C must still
release below 3.0 V.

A first hysteresis device of 4/4 beside the sense PMOS kept the detector
good down to 1.0 V, because the sense PMOS alone already carried about the
sink current at its own threshold. It is now one more sense unit through a
switch, about 0.2 V of hysteresis.
