Run cost of the whole-macro transient
=====================================

About 120 whole-macro transients make most of the CI run, so CI's time
follows the cost of one 120 us tran run. That run costs 43 s of CPU at tt,
27 C, 3.3 V on one core, and 40 s at ss_cold and ff_hot, where it cost 59
to 64 s at commit 7d0d084. Two changes made the difference: the decks lift
the truncation-error tolerance that ngspice cuts for XSPICE devices, and
the make delay of the control block lost its input buffer.

Every figure below comes from the deck that ``signoff sim`` writes into its
run folder (core extracted, C only, the other cells from their
schematics), run again alone under ``/usr/bin/time -v`` with ``rusage
all`` added at the end of its .control section, on the 8-core machine
shared with other work. CPU seconds are user plus system time of the whole
ngspice process. Two runs with the same time points and iterations took
43.2 and 45.9 s, so a single figure carries about 5 % of noise, while the
counts of time points and iterations repeat exactly.

1 Threads
---------

One ngspice run must use one thread. signoff's own start-up file for
ngspice sets ``num_threads=1``, the ``[spice]`` section of the sign-off
configuration sets it again through ``init``, and the point runner of tc,
line and the model bench writes its own start-up file with it. The tran
deck at tt (commit 7d0d084) took 58.8 s of CPU in 59.1 s with it, and
101.9 s of CPU in 51.7 s without it (197 % of a core), for the same 51 095
iterations.

2 Profile
---------

The table gives the tran run at tt, 27 C, 3.3 V at commit 7d0d084 (trtol
cut to 1, see below) and at commit 64e2af1.

.. list-table::
   :header-rows: 1

   * - Item
     - 7d0d084
     - 64e2af1
   * - CPU, whole process (s)
     - 58.8
     - 43.2
   * - Time points accepted
     - 13 773
     - 10 487
   * - Time points rejected
     - 3 562
     - 2 153
   * - Newton iterations
     - 51 095
     - 36 941
   * - Device evaluation and matrix load (s)
     - 37.2
     - 26.6
   * - LU factoring (s)
     - 8.0
     - 5.7
   * - Solving (s)
     - 2.3
     - 1.7
   * - Truncation error (s)
     - 2.6
     - 1.9
   * - Parsing, operating point and the rest (s)
     - 8.7
     - 7.4

The operating point takes about 2 s of it (2 271 iterations, dynamic gmin
stepping fails and true gmin stepping converges), because the sequencer's
outputs are unknown at time zero and the bridges drive them at VDDL/2.

A sampling profile (``perf``) of the run with xtrtol=2 puts 87 % of the samples in
ngspice itself and 9 % in the maths library (the exponentials and logarithms
of the device models). The sequencer's co-simulation costs almost nothing:
Icarus and the digital code models take 0.2 %. ngspice is stripped, so the
device evaluation cannot be split by model; the circuit holds about 500
BSIM4 transistors, which the table counts.

.. list-table::
   :header-rows: 1

   * - Block
     - MOS transistors
   * - Core (amplifier, mirror, start-up, hold, switches)
     - 167
   * - Output buffer
     - 19
   * - Standard cells of the control block (126 at commit 64e2af1)
     - 150
   * - Eight level shifters and two down-shifters
     - 104
   * - Supply guard
     - 62

The poly resistors (183 instances), 25 pnp devices and about 940
capacitors of the extraction and the wire loads add little.

The time points fall into two kinds. At every switch event of the
sequencer the kit's 1.8 V cells of the make delay and then the level
shifters switch within 1 to 2 ns, with steps of 1 to 10 ps. The 23
microseconds that hold a switch event or the start held 10 001 of the
13 773 accepted points at commit 7d0d084. In
every other microsecond the run takes 33 to 40 points: each clock edge is a
pair of breakpoints of the clock source, after each of which ngspice cuts
the step to a tenth and doubles it back to the 50 ns limit, which makes
about 24 points a microsecond, and the limit itself adds the rest. The
same deck with PD held high throughout (no switch event, xtrtol=2) takes
4 977 points and 16.4 s of CPU, which is the floor that the clock edges
set.

The bursts were dense because ngspice cuts trtol from 7 to 1 in any circuit
that holds XSPICE devices (the log says "Reducing trtol to 1 for xspice 'A'
devices"). The control variable ``xtrtol`` sets that value instead.

3 Changes
---------

The whole-macro decks (tran, startup, pd, supply_late, supply_dip and the
three ramps; tc, line and the model bench run the tran deck) set
``xtrtol=2``, which keeps every figure that tran prints within the
simulator noise (section 4 and the design review, section 6). The make
delay of each switch lost its input buffer (commit 64e2af1), which is a
design change: the OpenROAD flow places a buffer at each output port of
the sequencer, so the chain's own buf_2 was a second buffer. The
gaps of break before make rise by 0.01 to 0.06 ns; the smallest, at ff_hot,
-40 C, 3.6 V, is 2.819 ns against 2.807 ns.

With both changes (commit 64e2af1) the other whole-macro benches met
every row at the corner each was run at: startup and pd at tt, supply_dip
and ramp_100us at ff_hot, supply_late and ramp_1us at ss_cold, with no
time reversal in the co-simulation. Their figures stay close to those of
the CI run at commit 759e8cf (VREF peak after the VDDL dip 1.0521 V against
1.0520 V at ff_hot, after the 1 us ramp 1.0484 V against 1.0483 V at
ss_cold, power-down current 0.102 uA at tt).

The table gives the CPU seconds of the tran run at each corner, each run
alone.

.. list-table::
   :header-rows: 1

   * - Commit
     - tt, 27 C, 3.3 V
     - ss_cold, -40 C, 3.0 V
     - ff_hot, 125 C, 3.6 V
   * - 7d0d084, trtol cut to 1
     - 58.8
     - 62.8
     - 64.1
   * - 6fd7055, xtrtol=2
     - 45.1
     - 48.3
     - 49.7
   * - 64e2af1, make delay without its buffer
     - 43.2
     - 39.8
     - 39.9

4 Figures before and after
--------------------------

The table gives each figure that tran prints at the three corners, at
commit 7d0d084, 6fd7055 and 64e2af1 in that order, and at tt with reltol
1e-4 and trtol 1 as the reference for the simulator noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, reltol 1e-4
     - ss_cold
     - ff_hot
   * - VREF (V)
     - 1.049264, 1.049264, 1.049265
     - 1.049264
     - 1.045826, 1.045827, 1.045826
     - 1.046613, 1.046612, 1.046612
   * - Ripple (mV)
     - 0.2504, 0.2504, 0.2503
     - 0.2506
     - 0.6201, 0.6210, 0.6263
     - 1.6712, 1.6722, 1.6701
   * - Wake-up (us)
     - 14.5645, 14.5650, 14.5763
     - 14.5645
     - 14.8522, 14.8521, 14.8501
     - 13.6566, 13.6570, 13.6842
   * - VREF peak (V)
     - 1.054796, 1.054798, 1.054846
     - 1.054790
     - 1.048724, 1.048723, 1.048777
     - 1.052016, 1.052017, 1.052120
   * - READY after VREF in band (us)
     - 5.4468, 5.4463, 5.4350
     - 5.4469
     - 6.1595, 6.1596, 6.1616
     - 5.3550, 5.3546, 5.3274
   * - S2 to S3 gap (ns)
     - 3.9485, 3.9457, 3.9563
     - 3.9483
     - 4.0777, 4.0756, 4.1369
     - 3.9806, 3.9783, 3.9853
   * - S3 to S2 gap (ns)
     - 3.9471, 3.9431, 3.9546
     - 3.9466
     - 4.0757, 4.0732, 4.1353
     - 3.9786, 3.9777, 3.9836
   * - Supply current (uA)
     - 37.036, 37.036, 37.036
     - 37.036
     - 34.049, 34.049, 34.049
     - 40.176, 40.176, 40.176
   * - Offset after zeroing (mV)
     - 0.06275, 0.06277, 0.06272
     - 0.06281
     - 0.05426, 0.05414, 0.05427
     - 0.02678, 0.02686, 0.02682
   * - V(out) - V(ng) before S4 (mV)
     - -123.30, -123.36, -123.27
     - -123.16
     - -59.51, -59.23, -59.55
     - -198.47, -198.54, -198.52
   * - Step of ng at S4 (mV)
     - 0.08391, 0.08461, 0.08321
     - 0.08425
     - 0.2797, 0.2800, 0.2808
     - -0.6197, -0.6222, -0.6196
   * - Tap ratio
     - 0.944022 at every setting
     - 0.944022
     - 0.943989 at every setting
     - 0.944083 at every setting
   * - Period (us)
     - 31.9985, 31.9985, 31.9985
     - 31.9985
     - 32.000 at every setting
     - 32.000 at every setting

READY's lead is 0 in every run. With xtrtol=2 every figure moves by less
than 0.5 % against trtol 1, as reltol 1e-4 does, except the step of ng at
tt (0.8 %), which lies 0.4 % from the reltol 1e-4 run on one side, as the
trtol 1 run does on the other. The design
change moves the gaps by up to 1.5 %, the wake-up by up to 0.03 us and
READY's delay after VREF by up to 0.03 us, since the switches now change
one buffer delay earlier.

5 Settings tried and left out
-----------------------------

Each setting below was run on the tran deck at tt from the run folder of
commit 7d0d084. Runs marked paired ran beside another ngspice run and read
about 10 % high.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU (s)
     - Result
   * - xtrtol=3
     - 46.5, paired
     - gaps 0.7 % short, step of ng 1.3 % off the reltol 1e-4 run
   * - xtrtol=7 (ngspice's default trtol)
     - 34.4, paired
     - gaps 5 % short, step of ng 12 % high
   * - method=gear, trtol 1
     - 84.8, paired
     - more time points than trapezoidal integration
   * - step limit 100 ns, xtrtol=2
     - 51.4, paired
     - no cheaper, wake-up 0.02 us later
   * - chgtol 1e-17, xtrtol=2
     - 43.2, paired
     - offset after zeroing 0.5 % and V(out) - V(ng) 0.4 % off; chgtol
       stays at 1e-18 (design review, finding 7)
   * - chgtol 1e-16, xtrtol=2
     - 34.8, paired
     - step of ng 10 % high
   * - bypass=1, xtrtol=2
     - 452, paired
     - wrong: ripple 3.06 mV, wake-up 24.9 us
   * - bridge edges of 1 ns, xtrtol=2
     - 45.7, paired
     - step of ng 9 % low, gaps 2.6 % short
   * - gminsteps=10, noopiter, gminsteps=0 or itl1=20
     - 1 us runs
     - no cheaper operating point; source stepping fails

The clock edges set the floor of the quiet microseconds, and only a clock
without breakpoints would lower it, which would leave the sequencer's clock
edge to wherever a time point lands.
