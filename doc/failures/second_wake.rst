Second wake after a VDDA ramp at -40 C
======================================

On the startup bench at -40 C, after the VDDA ramp, alive rises, falls
2.8 to 4.3 us later and rises again at every process corner (tt 33.9, 37.1
and 39.5 us; ss_cold 45.5, 49.7 and 50.7 us; ff_hot 29.8, 32.7 and 34.9 us,
CI run at commit 15b1eaa), and the sequencer runs the wake a second time.
READY still follows VREF and VREF peaks at 1.0483 V at most, but VREF
reaches its band 18.7 to 22.5 us after the guard lets go, against 13.6 to
18.4 us at 27 and 125 C. The tran bench at the same corners, temperatures
and supplies wakes once.

Cause, found at ss_cold, -40 C by saving every node of both runs from the
netlists of the CI run at commit 4639cbe (core extracted) and comparing them at the same time
after the wake zero starts: the error amplifier's bias nodes are not driven
in power-down. Its PMOS bias diode (pb) takes no current there, and after
the 5 to 25 us VDDA ramp pb sits at 2.42 V, nb2 at 0.07 V and the
gain-boost gates gcl and gcr near 0 V, where the tran bench, which starts
from the DC operating point in power-down, has 1.97, 0.76 and 1.04 V (a
tran run with PD high from the operating point gives the same figures as
the tran bench to four digits, so the tran bench is the wake after a long
power-down). From the ramp's state the gain-boost loops start off: 4.5 us
into the wake zero the fold nodes are at 2.98 V instead of 0.08 and
0.71 V, and gcl is still at 6 mV. The weaker amplifier lets the settling
loop of the wake zero pull ng to 0.55 V after the start-up's overshoot
(0.64 V in the tran bench; 0.43 to 0.55 V at the three corners), and vbg falls to 0.78 V, below alive's
threshold.

Fix, not built: give the amplifier's bias nodes a defined state in
power-down that matches the running one, for example a PD-gated trickle
into pb, or delay the wake zero until nbias and pb are up; either changes
the drawn amplifier or the start-up. The row stays in signoff/pending.

Later runs
----------

The start-up's vbg hold and gate-line clamp (commit 025aed4) shorten the
wake at ss_cold, -40 C on the startup bench from 21.52 to 19.55 us from the
guard's release, but alive still rises twice (``signoff sim``, core
extracted). The next scratch runs showed the mechanism in more detail: the
amplifier's output, joined to inn in the wake zero, moves as its gain-boost
loops start, and C_os kicks A by -50 to -300 mV, so the settling loop pulls
ng down. The same happens on the tran bench whenever the start is slow
enough to meet the amplifier's start (failure note "Tap overshoot in the start-up").
A trickle into nbias in power-down would cost about twenty times its own
current through the amplifier's and the buffer's mirrors, so the 0.5 uA
target allows only about 5 nA, too little to charge nb2 within the guard's
hold after a ramp (design review, section 7).

A wake zero that waits for alive
--------------------------------

The sequencer was given a state before the wake zero in which wake and
settle are high but every switch is open, left when the synchronised
alive is high, so that C_os joins A only once the core runs; the wake
zero then ended on the same edge as before. On the startup bench at -40 C
alive still rose 2 to 3 times (tt 2, ss_cold 2, ff_hot 3), the tap peaked
at 1.27 to 1.61 V, and VREF took 23.6 us from the guard at ss_cold and
peaked at 1.25 V there (``signoff sim``, core extracted, start-up of
commit 025aed4). S2 now closed onto a core already at its current, and
C_os, floating until then, kicked A at that moment instead. With the
slower resistor injector of commit 493458d the tap stayed at 1.12 to
1.24 V, but alive still rose 2 to 3 times and the tran bench at ff, 3.6 V,
-40 C woke three times with VREF at 1.148 V. Both were backed out, and the
sequencer keeps S1 and S2 closed from the release.
