Supply guard
============

The supply guard holds the macro in power-down while either supply is
missing or low. It sits in the VDDA domain of the control block and drives
the set or clear input of every level shifter, so both power-downs are high
and wake, settle and S1 to S4 are low on the VDDA side, whatever the
sequencer's outputs are. Its good signal is also down-shifted and combined
with PD in a VDDL gate (sky130_fd_sc_hd__or2b_1), which holds the sequencer
in reset. When both supplies are good again the guard releases about 5 to
15 us later, and the macro wakes as it does after PD.

1 Design
--------

The cell (cowbird_supply_guard) is a schematic of 5 V devices drawn by hand.
A stack of sixteen 0.42/20 PMOS feeds two 0.42/20 NMOS diodes, and every
other current is mirrored from the lower diode. The VDDA detector compares
VDDA with the diode stack through a native follower and one PMOS threshold.
The VDDL detector is a PMOS whose source is VDDL, so it draws its 17 nA from
VDDL, against a mirrored sink. Each detector has about 0.15 to 0.2 V of
hysteresis through a second device switched in while the supplies are good.
A NAND of the two sets a delay node, which a PMOS pulls to VDDA within
about 1 us of a VDDL fault, and a 17 nA sink discharges once both are good.
A VDDA dip is caught late or not at all. A
Schmitt trigger reads the delay node. A MIM capacitor to VDDA holds the delay
node up on a fast VDDA ramp, so the guard powers up asserted.

Because the thresholds are made of device thresholds, they fall with
temperature. The VDDA threshold must stay below 3.0 V at ss and -40 C, which
puts it near 2.06 V at ff and 125 C, where the macro still works at 2.2 V
but settles late at 2.05 V. Note that a VDDA sag to about 1.8 V at ff and
125 C is therefore not caught.

2 Ports
-------

The cell has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda, vddl, vss
     - supply
     - analog supply, logic supply (sensed, about 20 nA drawn) and ground
   * - pd_guard
     - output
     - high while a supply is low, to set of the two power-down shifters and
       clear of the other six
   * - supply_good
     - output
     - complement of pd_guard, to the down-shifter of the sequencer reset
   * - alive
     - inout
     - the start-up's alive, pulled to VSS while pd_guard is high

The level shifters have two inputs more than before, set and clear, which
force the output high or low through 2/0.5 NMOS devices on the latch nodes.
Both act with VDDL absent, because they are driven from the VDDA side.

3 Thresholds and current
------------------------

The guard bench (benches/guard.sp) ramps VDDA and VDDL over about 1 ms on
the cell loaded with its eight shifters and down-shifter. The table gives
its figures at the corner points (tt at 27 C and 3.3 V, ss_cold at -40 C and
3.0 V, ff_hot at 125 C and 3.6 V), from the schematic, by ``signoff sim
signoff/bandgap.toml guard --corner CORNER --samples 0 -j 1`` at commit
94ee72c. The current is highest at 3.6 V: 0.128 uA at tt, -40 C, 0.108 uA
at ss, -40 C and 0.152 to 0.155 uA at ff over -40 to 125 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VDDA release (V)
     - 2.53
     - 2.85
     - 2.06
   * - VDDA assertion (V)
     - 2.32
     - 2.68
     - 1.78
   * - VDDL release (V)
     - 1.15
     - 1.24
     - 1.03
   * - VDDL assertion (V)
     - 1.02
     - 1.13
     - 0.86
   * - VDDA current (uA)
     - 0.084
     - 0.045
     - 0.155

The project rows guard_idd (at most 0.2 uA, at -40, 27 and 125 C and at 3.0
and 3.6 V), guard_vdda_release (at most 2.95 V) and guard_vddl_release (at
most 1.5 V) hold these figures.

4 Supply order and ramps
------------------------

The whole macro was run on the schematic of the undrawn cells with the
core's four drawn cells extracted, by ``signoff sim signoff/bandgap.toml
BENCH --corner CORNER --samples 0 -j 1`` at commit 94ee72c. The supply_late
bench brings VDDA up with VDDL at 0 and brings VDDL up 100 us later, with
PD low. The supply_dip bench drops VDDL to 0 for 10 us while the macro runs.
Missing-VDDL figures are taken over the second half of the window. The
table gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - late, ss_cold
     - late, ff_hot
     - dip, ss_cold
     - dip, ff_hot
   * - IDD with VDDL missing (uA)
     - 1
     - 0.040
     - 0.372
     - 0.200
     - 0.412
   * - largest VREF with VDDL missing (mV)
     - 5
     - 0.000002
     - 0.00001
     - 0.050
     - 0.0009
   * - highest READY with VDDL missing (V)
     - 0.2
     - 0.0
     - 0.0
     - 0.118
     - 0.002
   * - highest switch gate with VDDL missing (V)
     - 0.5
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - zero and amplify switches closed together (ns)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - READY ahead of VREF after VDDL returns (us)
     - 0
     - 0 (follows by 5.15)
     - 0 (follows by 5.24)
     - 0 (follows by 6.12)
     - 0 (follows by 5.33)
   * - highest VREF after VDDL returns (V)
     - 1.0815
     - 1.0483
     - 1.0524
     - 1.0493
     - 1.0520

With VDDL at 0 from the start, the pd bench gives 0.369 uA at ff_hot
(row ipd_vddl_missing, at most 1 uA at every corner).

The ramp benches raise VDDA from 0 with PD low, after a PD pulse with VDDL
up. The next table gives their figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - 1 us, ss_cold
     - 1 us, ff_hot
     - 100 us, ss_cold
     - 100 us, ff_hot
   * - VDDA at release (V)
     -
     - 3.0
     - 3.6
     - 3.0
     - 2.38
   * - alive high before release (us)
     - 0
     - 0 (0.038 before MGA)
     - 0
     - 0
     - 0
   * - READY ahead of VREF (us)
     - 0
     - 0 (follows by 5.15)
     - 0 (follows by 5.23)
     - 0 (follows by 6.18)
     - 0 (follows by 5.23)
   * - highest VREF (V)
     - 1.0815
     - 1.0483
     - 1.0524
     - 1.0483
     - 1.0522

On the 1 us ramp at ss_cold alive followed VDDA through its load to 0.85 V
for 38 ns at 1.3 V of VDDA, before the level shifters could turn on the
start-up's pull-down of alive. MGA (4/0.5), driven by pd_guard itself,
now holds alive low from about 1 V of VDDA, and alive stays below 0.73 V
there (signoff sim of ramp_1us at ss_cold after the change).

With VDDL dipping to 0 on the running macro, READY's output buffer has no
supply, and READY followed VDDL down and then decayed only through the
buffer's leakage: 0.223 V at tt 5 us into the dip, against the 0.2 V row,
with READY's next stage of 10 fF on the pin (supply_dip, signoff sim at
commit d4d7026). MGR (1/0.5), driven by pd_guard beside MGA, now holds
READY at VSS while the guard holds the macro: in the second half of the
dip READY is 0.13 nV at tt and ss_cold and 21 nV at ff_hot, and the guard's thresholds
and current are unchanged (supply_dip, supply_late, ramp_1us, ramp_100us
and guard, signoff sim at commit 8062e7c with the change).

On the startup bench at ss_cold, -40 C, alive falls for 0.9 us at 49.7 us,
just after the wake zero, and the sequencer runs the wake once more. READY
still follows VREF, by 6.2 us. The guard released once, at 37.8 us.

The startup bench (20 us ramp) now peaks at 1.0483 V at ss_cold, -40 C and 1.0524 V at ff_hot, 125 C, against 1.24
to 1.47 V before the guard.

The 1 ms ramp is a make target outside CI (``make ramps``): a run took
about 20 minutes on one thread at the 20 ns time-step limit, and takes 3
to 5 minutes at 50 ns, which would still add about two minutes to a CI run
that is close to its 30 minutes. It was run at ff_hot, 125 C, the corner
where the guard releases lowest, on the tree of commit 94ee72c (20 ns): the
guard released at 2.06 V, alive was never high before it, no switches
overlapped, VREF peaked at 1.0472 V and READY followed VREF into its band
by 4.06 us. ``make ramps`` at commit 4440ec0, with the 50 ns limit (core
extracted, schematic of the undrawn cells), ran both corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Release at VDDA (V)
     - alive early (us)
     - Overlap (ns)
     - VREF (V)
     - VREF peak (V)
     - READY after VREF (us)
   * - ss_cold, -40 C
     - 2.851
     - 0
     - 0
     - 1.0458
     - 1.0486
     - 6.16
   * - ff_hot, 125 C
     - 2.062
     - 0
     - 0
     - 1.0466
     - 1.0472
     - 4.07
