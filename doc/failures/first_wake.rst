First wake after a power-up
===========================

The first release of PD after VDDA comes up with PD held high, as the ports
table asks, woke in 20.37 us at tt, 3.0 V, -40 C, over the 20 us of the wake
row, and alive rose twice at all six points of the first_wake bench
(``signoff sim`` at commit 99c3b83, core extracted). A release after a short
power-down wakes in 14.4 us at the same point.

Cause
-----

The error amplifier took all its bias from nbias, which rises only once the
core's mirror conducts, about 0.8 us after the core's release. Its bias
nodes are not driven in power-down, so after a VDDA ramp they sit near off
(nb2 at 0.07 V, pb and pcas within 0.6 V of VDDA, the gain-boost gates at
VSS), where a short power-down leaves them near their running levels. From
there the amplifier took about 4 us to bias up in the wake zero. Its tail
conducts before the folded-branch sinks, so the fold nodes and the tail sit
at VDDA for about 2 us, and these swings reach A through the input pair's
capacitance and, with S1 and S2 closed, through C_os. The start-up's
settling loop read the kicks on A as a core above its current and pulled
ng down, vbg fell below alive's threshold, and the wake zero started again
behind the synchroniser.

Fix
---

The amplifier has a bias leg of its own in the mirror cell (MBPO and MBNO,
copies of MBP and MBN), and a current of about 1.3 uA set by a res_high_po
precharges that leg from the buffer's release until the wake zero starts,
two clock cycles. A latch, set in power-down and cleared by wake, ends the
precharge. The amplifier then biases up while the core is still off, from
the same state at every wake, and the buffer, biased from nbias alone,
releases as slowly as before. The leg adds its 0.5 uA to the supply
current.

The amplifier's start in the precharge kicks A up through its input pair,
and A can fall back below vbg just after the core's release. On the
startup bench alive then pulsed for 0.1 to 0.4 us at tt, 125 C and at
ff_hot, 27 and 125 C, with the core dead (CI run in a clone at commit
53cd0b3). The start-up therefore holds alive at VSS (MAPR, gated by the
latch's output pre) until the wake zero starts.

The table gives the wake in us and the rises of alive on the first_wake
bench before the change (``signoff sim`` at commit 99c3b83) and after it
(CI run at commit 9b14996), core extracted, the other cells from their
schematics. The second rise after the change is a 20 ns pulse of alive
while the core rises, which did not lengthen the wake.

.. list-table::
   :header-rows: 1

   * - Point at -40 C
     - Before
     - After
   * - tt, 3.0 V
     - 20.37, 2
     - 14.38, 1
   * - tt, 3.6 V
     - 18.35, 2
     - 13.36, 1
   * - ss, 3.0 V
     - 15.70, 2
     - 15.43, 1
   * - ss, 3.6 V
     - 19.51, 2
     - 14.51, 1
   * - ff, 3.0 V
     - 19.04, 2
     - 14.04, 2
   * - ff, 3.6 V
     - 18.01, 2
     - 13.02, 1

In the same CI run the tran bench wakes in 13.02 to 16.47 us over the 18
points, VREF peaks at 1.0663 V at most and dips to -0.133 V at most, as
at commit fad01a6. The tap peaks higher, 1.050 to 1.439 V against 1.050
to 1.345 V, because the amplifier's kicks no longer pull ng down while
the start-up overshoots (failure note "Tap overshoot in the start-up").
The startup bench wakes once at eight of its nine points, and at tt,
-40 C alive pulses for about 50 ns before its rise.

Attempts that failed
--------------------

Each was run at the six first_wake points or at tt, 3.0 and 3.6 V, -40 C,
from the netlists that ``signoff sim`` wrote at commit 99c3b83 (core
extracted).

- S1 closed in the wake zero only once the synchronised alive is high, with
  S2 holding the outer plate on A (a sequencer change, ``signoff sim``).
  The wake took 14.42 to 18.37 us, but alive still rose twice at tt, 3.6 V
  and at ff at both supplies. The amplifier, open while S1 is open, rails
  its output, and S1 closing on it kicked A by -0.3 to -0.4 V.
- S1 closed from the start of the wake zero and S2 only once alive is
  synchronised (scratch runs at tt, 3.0 and 3.6 V). The kick at each S2
  closing pulled alive down again, alive toggled 20 to 60 times and the
  wake never ended in the 160 us run. The fold nodes still reached A
  through the input pair with the plate open.
- The precharge into the shared nbias (scratch run of the tran netlist at
  ff, 3.6 V, -40 C): the buffer, biased early as well, followed the tap's
  overshoot and VREF peaked at 1.223 V.
- The own leg precharged for one cycle, to the core's release, at about
  2.5 uA, with A and B held at VSS until the core's release (scratch runs
  at tt, 3.0 and 3.6 V). The amplifier was still biasing up at the core's
  release, its tail fell by about 1.4 V when the precharge ended, A went
  to -0.27 V and alive rose once before the core conducted: two rises,
  15.38 and 14.36 us.
- The own leg precharged for two cycles at about 0.65 uA (3 MOhm): alive
  rose twice at tt, 3.6 V.
- A and B held at VSS until the core's release with the two-cycle
  precharge (``signoff sim``). A sat about 0.1 V below vbg just after the
  release and alive pulsed there, at ff, 3.0 V with the full leg (three
  rises) and at four of the six points with the leg at half its current
  (MBNO 1/8, 0.65 uA of precharge).
