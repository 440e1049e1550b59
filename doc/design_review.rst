Design review
=============

The plan of the macro was reviewed before any design work, by reading it
against the specification and working concrete cases by hand. Twelve
findings came out of that review and two more cases out of a second
reading. Each is kept below with the case that fails, its severity, the fix
in the design or the reason for none, and the run that covers it. Figures
come from the schematic; each names its bench, and "CI" means the run of
``signoff run signoff/bandgap.toml`` at the tt, ss_cold and ff_hot corners.
What a run does not cover yet is listed in signoff/pending.

1 Findings
----------

The table follows the numbering of the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Below about half its current the core has a dead band: both diodes
       are off, V(A) and V(B) are equal, and a zero taken there parks the
       loop or lets it crawl out over hundreds of microseconds.
     - high
     - The start-up injects into ng until V(vbg) exceeds V(A), which needs
       conducting diodes, and raises alive. The wake zero ends two cycles
       after alive.
     - ``make deadband`` (tt process): \|V(A) - V(B)\| is 0.26 mV at 50 %
       of the 8 uA master current at -40 C and 29 mV at 27 C; alive rises
       at 76, 61 and 37 % at -40, 27 and 125 C. startup and tran at every
       corner in CI. The 16-seed start-up runs and the forced dead-band
       case are pending.
   * - 2
     - The step that reconnection puts on ng reaches VREF with the gain
       from ng to the tap, and the output drifts in the gap.
     - high
     - Native MN with degeneration puts ng near VBE. Dummies on S1, S4 and
       now on the plate switches S2 and S3 (see doc/failures).
     - ``make ngstep``: 2.40 V/V from ng to the tap, C_hold 8.30 pF,
       0.29 mV/fC at tt. tran prints V(out) - V(ng) before S4 closes
       (-186 mV at tt; the output node is about 9 fF, estimated from a
       scratch run, so this is about 1.7 fC). tran.ripple_mv at every corner in CI. The ng step at each
       S4 edge is not printed yet.
   * - 3
     - The gate line of a large mirror makes a pole near the loop
       crossover and costs phase margin or wake-up time.
     - high
     - Only master, A, B and out on pg, master at four units, bias through
       one small leg and NMOS mirrors.
     - stab.loop_pm_deg in CI: 66 deg at each corner. tran.wake_us at
       ss_cold 11.2 us.
   * - 4
     - The residual offset adds the finite-gain term, the S1 charge and
       droop, and sampled kT/C is invisible to a transient.
     - medium
     - Gain well above 66 dB at both output levels, C_os of 5.9 pF.
     - ota.gain_db in CI (107 dB at tt, 85 dB at ff_hot).
       tran.az_offset_mv with 16 seeds at each corner in CI. The kT/C
       statement belongs in the datasheet, which is pending.
   * - 5
     - Coarse tap units and a linear sum of errors overrun the 3 % band.
     - medium
     - A fine tap section of 1.15 kOhm units; random terms are held by the
       3-sigma row.
     - tran prints the tap ratio (0.944 at tt); function_typ and
       vref_mismatch in CI.
   * - 6
     - The fixed-phase decks have no valid operating point, because inn
       floats on C_os.
     - high
     - Bench-only 10 MOhm noiseless paths on inn and ng; each deck prints
       its operating point and fails unless \|V(A) - V(B)\| < 1 mV and the
       output is in range.
     - The check in stab, psrr and noise, every corner in CI; at ff_hot it
       caught an 11 mV shift from leakage through the first 1 GOhm paths.
       The comparison of the .ac margin with a transient overshoot is
       pending.
   * - 7
     - Default tolerances are coarser than the offset limit and the switch
       charges.
     - medium
     - reltol 1e-4, vntol 1e-8, chgtol 1e-18 in [spice] options.
     - The run at ten times tighter tolerances is pending.
   * - 8
     - Without power-on knowledge the sequencer starts unknown, and READY
       can be high during a slow VDDA ramp.
     - medium
     - PD high while VDDL rises (datasheet); alive reaches the sequencer
       through a down-shifter, gates READY and restarts the wake sequence
       when it falls.
     - seq.unknown_outputs (Icarus reset test) is 0. The startup bench
       (20 us ramp) meets its row at every corner, but alive reads high
       while VDDA ramps, so the first zero is wasted. The 1 us and 1 ms
       ramps and READY against VREF are pending.
   * - 9
     - With VDDL absent or late, the level shifters can close every
       switch at once.
     - medium
     - supply_guard in the VDDA domain.
     - Not built; pending.
   * - 10
     - The noise estimate leaves out the sampled kT/C of C_os.
     - low
     - The noise bench adds the sampled term from its own C_os and period.
     - noise.vn_uv at tt: 2.06 uV/rtHz, of which 0.88 from .noise and 1.86
       sampled; the stretch row stays unmet.
   * - 11
     - The supply current with the bias legs is higher than budgeted.
     - low
     - Budget redone.
     - tran.idd_ua: 36.4 uA at tt.
   * - 12
     - A planted one-unit tap fault trips no row.
     - low
     - Each planted fault is chosen to trip a row.
     - The specification's planted faults are pending; the two project
       faults below trip their rows.

2 Cases from a second reading
-----------------------------

Two more cases came from a second reading of the plan. Both held for the
plan and are handled as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - If S1 and S2 open together and S3 and S4 close a cycle later, both
       plates of C_os float through the gap, the output rails, and S4
       kicks ng.
     - high
     - Each switch has its own phase: S2 stays closed through the gap after
       S1 opens and hands over to S3 as S4 closes; S3 stays closed after S4
       opens.
     - Project row phase_interface (sequencer testbench failures, 0) with
       the planted fault tests/faults/zero_gap_open.patch; tran.ripple_mv
       at every corner.
   * - 14
     - Nothing on transistors shows VREF pulled to ground in power-down, so
       a pull-down left off would pass every row.
     - medium
     - The pd bench runs the macro, raises PD at 40 us and measures VREF
       50 us later.
     - Project row vref_pd (at most 5 mV at every corner) with the planted
       fault tests/faults/vref_pulldown_off.patch.
