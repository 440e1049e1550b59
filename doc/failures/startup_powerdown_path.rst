Power-down current through the start-up comparator
==================================================

The first whole-macro pd bench drew 18 to 23 uA in power-down against the
1 uA limit. A PMOS pulled the comparator output cmp to VDDA in power-down,
to hold the injecting state. With the tail switched off, that current ran
backwards through the vbg input pair into the tail, through the A input
device and into the load diode.

The pull-up on cmp is gone. An NMOS now holds alive low in power-down,
which is the same injecting state, and the comparator floats until it is
released.
