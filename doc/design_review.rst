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
       corner in CI. The startup bench with 16 seeds at each corner
       (outside CI, commit 92664c3, core extracted) started every sample:
       VREF 1.037 to 1.054 V after the ramp, READY after VREF by 1.2 us or
       more. ``make deadwake`` (core extracted, commit d7fc9a6): the amplify-phase loop started with ng at 0.25 V, in
       the dead band (vbg 6 to 32 % of its final value), and a residual of
       +0.3 or -0.3 mV in series with the amplifier's input, reaches 0.5 %
       of its final vbg in 2.2 us at tt, 3.2 us at ss_cold and 4.2 us at
       ff_hot for both signs; the residual moves the final vbg by +3.2 and
       -3.1 mV, and vbg peaks at 1.11 to 1.23 V on the way. At a wake the
       buffer's slow release keeps such a peak off VREF; a core that fell
       into its dead band while running would pass it to VREF.
   * - 2
     - The step that reconnection puts on ng reaches VREF with the gain
       from ng to the tap, and the output drifts in the gap.
     - high
     - Native MN with degeneration puts ng near VBE. Dummies on S1, S4 and
       now on the plate switches S2 and S3 (see doc/failures).
     - ``make ngstep``: 2.40 V/V from ng to the tap, C_hold 8.30 pF,
       0.29 mV/fC at tt. tran prints V(out) - V(ng) before S4 closes
       (-186 mV at tt; the output node is about 9 fF, estimated from a
       scratch run, so this is about 1.7 fC). tran.ripple_mv at every corner in CI. tran prints
       ng_step_mv, the largest step on ng across the closings of S4
       after the wake: 0.08 mV at tt, 3.0 V, 27 C, 0.25 mV at ss, 3.0 V,
       125 C and -0.49 mV at ff, 3.6 V, -40 C (core extracted, commit
       1ab8f27, post script run on those waveforms).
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
     - ota.gain_db in CI; tran.az_offset_mv with 16 seeds at each corner
       in CI. The budget of the four terms, with figures, is section 5.
       The kT/C estimate is stated there and goes into the datasheet,
       which is pending.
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
       ``make loopstep`` at tt, 27 C (core extracted, commit 98a6fb7): a
       1 mV step in series with the amplifier's input overshoots the tap
       by 5.8 %, against 5.0 % for a two-pole loop with the 62.4 deg
       margin (crossover 225 kHz) that the stab bench gives there.
   * - 7
     - Default tolerances are coarser than the offset limit and the switch
       charges.
     - medium
     - vntol 1e-8 and chgtol 1e-18 in [spice] options; reltol 1e-4 at
       first, now 1e-3.
     - ``make tolerances``: the tran bench at ss_cold and ff_hot at
       reltol 1e-5, vntol 1e-9 and chgtol 1e-19, against 1e-4 and 1e-3
       (section 6).
   * - 8
     - Without power-on knowledge the sequencer starts unknown, and READY
       can be high during a slow VDDA ramp.
     - medium
     - PD high while VDDL rises (datasheet); alive reaches the sequencer
       through a down-shifter, gates READY and restarts the wake sequence
       when it falls.
     - seq.unknown_outputs (Icarus reset test) is 0. The supply guard
       holds the macro in power-down until VDDA is good (2.32 to 2.85 V at
       ss_cold, 1.78 to 2.06 V at ff_hot). The ramp_1us and ramp_100us
       benches meet their READY, peak and overlap rows at ss_cold and
       ff_hot (READY after VREF by 5.2 to 6.2 us, VREF peaks 1.048 to
       1.053 V), and so does the 1 ms ramp (``make ramps``, outside CI) at
       both (READY after VREF by 6.16 and 4.07 us, peaks 1.0486 and
       1.0472 V). The guard
       also holds alive low from about 1 V of VDDA, before the level
       shifters can act: on the 1 us ramp at ss_cold alive stays below
       0.73 V, against 0.85 V for 38 ns without it. A VDDA sag to about
       1.8 V at ff, 125 C is not caught and stays in signoff/pending.
   * - 9
     - With VDDL absent or late, the level shifters can close every
       switch at once.
     - medium
     - supply_guard in the VDDA domain forces pd_a and pd_buf high and
       every phase low through set and clear inputs of the level shifters,
       and holds the sequencer in reset, while VDDL is below about 1 V or
       VDDA is not good; it also holds alive and READY at VSS. It draws
       0.11 to 0.16 uA from VDDA.
     - guard bench (thresholds and current at each corner); supply_late
       and supply_dip at tt, ss_cold and ff_hot: no two switches closed
       together, IDD 0.04 to 0.41 uA and VREF and READY at VSS while VDDL
       is missing; pd.idd_pd_ua with VDDL at 0 (0.37 uA at ff_hot).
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
     - The model-visible circuit slip is one output-leg device of the core
       mirror at W = 16 instead of 12: VREF 1.205 V at tt (tran,
       function_typ row). The other three are the lost OTA cascode bias (ota_gain),
       an emitter via of the pnp array left out (LVS) and S3 closing one
       cycle early into the zero gap (seq_bench), each a [[fault]] entry
       of signoff/bandgap.toml.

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

3 Review of the first circuit
-----------------------------

The first circuit, built on the schematic and meeting every binding row at
tt, ss_cold and ff_hot, was run at the crossings of the specification's
ranges and its netlists and waveforms were read. The table gives each case
in the words of this project. Figures after the fix come from the tran
bench at the wake row's six points of temperature and supply at each
corner, with the core's four drawn cells extracted, from CI's run at
commit 92664c3, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Wake-up took 24.4 us at ss, 3.0 V, 125 C and 22.4 us at ff, 3.0 V,
       125 C. The wake zero stored the offset while the core still started
       (vbg near 0.63 V), and VREF sat 5.7 to 6.3 mV low until the settling
       zero.
     - high
     - A settling transconductor in the start-up drives ng from A - B
       through the wake zero, which ends four synchronised cycles after
       alive, so the offset is stored within about 8 % of the core's
       current. The settling amplify and zero are gone.
     - Locked wake row at all six points of every corner: 13.4 to 18.3 us,
       the slowest at ss, 3.0 V, 125 C.
   * - R2
     - VREF overshot after PD release to 1.37 V at tt, 1.43 V at ss_cold
       and 1.66 V at ff, 3.6 V, -40 C. The injector ran open loop and the
       buffer started late from a gate held at VSS.
     - high
     - The settling transconductor closes the start-up loop. The buffer
       holds its output stage on in power-down and wakes one cycle before
       the core, while the start-up holds vbg at VSS. Once alive has risen
       in a wake only a quarter-strength injector is left, so it cannot
       inject a second overshoot.
     - tran prints vref_peak_v; project row wake_peak, at most 1.0815 V, at
       the six points: 1.048 to 1.061 V. Over 16 seeds at ff, 3.6 V, -40 C
       (outside CI): 1.052 to 1.067 V.
   * - R3
     - No schematic carried an estimated wire load.
     - medium
     - 0.1 fF per um of estimated route on every net that joins device
       groups inside an undrawn cell, and on the nets between cells in the
       hand-written levels (2 to 20 fF). The drawn cells carry their
       extraction instead.
     - Present in every built netlist of the undrawn cells and in
       cowbird_bandgap and cowbird_bandgap_core.
   * - R4
     - The amplifier's folded-branch sinks left saturation at hot, and the
       gain fell to 73.8 dB at ss, 3.0 V, 125 C.
     - medium
     - Sinks biased from a local 16-times diode, with room for the
       cascode, and a real share of current in the folded branch.
     - The ota bench prints the sink margin (at least +57 mV) and branch
       current. ota_gain with 16 seeds at 125 C: 79.8 to 98.2 dB at
       ss_cold and 82.4 to 102.4 dB at ff_hot.
   * - R5
     - The ota bench biased the amplifier from ideal sources.
     - low
     - The bench runs the fixed-phase core with C_os and the switches.
     - ota bench in CI.
   * - R6
     - The S2 and S3 handovers broke before they made only through
       level-shifter skew, about 1.6 ns.
     - medium
     - A make delay in the control block (a buffer, two delay gates and an
       AND gate on each phase) delays every closing edge.
     - tran prints the smallest gap of each handover at 1.0 V of gate;
       project rows of at least 1 ns at the six points (2.7 to 5.7 ns) and
       over 16 seeds at each corner.
   * - R7
     - The irregular leaf cells were typed out by a script as grids of
       devices with fixed junction areas.
     - medium
     - Every irregular cell (ota, az_switch, buffer, startup,
       core_mirror, hold, the level shifters and the supply guard) is
       drawn by hand in xschem with the kit's junction expressions; ota
       and az_switch are the LVS source of their layouts. Only the two
       arrays stay with their scripts.
     - Every locked row. The redrawn buffer, startup, core_mirror and hold
       netlist device for device as their generated versions did.
   * - R8
     - READY rose 1.9 to 4.1 us before VREF was in its band at 125 C, and
       about 29 us early on a slow VDDA ramp, because the wake count ran on
       through the wake zero.
     - high
     - READY rises eight cycles into the first amplify phase after a wake
       and falls with alive. No count runs in the wake zero.
     - tran and startup print ready_lead_us; project rows ready_lead and
       startup_ready_lead, at most 0: READY follows VREF into its band by
       4.2 us or more in tran and 3.7 us or more in startup. The sequencer testbench checks READY against a slow
       ramp with alive toggling. The VDDA ramp cases are pending.

4 Review of the wake-sequence change
------------------------------------

The change above was given, with the specification and the plan, to a
reviewer who had no part in it, with the task of breaking it at the worst
corner. The reviewer ran the tran, startup and pd benches and probes of
their decks on the schematic of the first cut. Each finding is kept with
what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The first amplify phase came late enough at ss that the 110 us tran
       run had no third period, so no figure was printed.
     - high
     - tran runs to 120 us; the measured period stays the third, because
       the second holds the step of the first periodic zero.
     - tran at every wake-row point prints its figures; startup measures
       its third period too.
   * - W2
     - With READY four cycles into the first amplify, READY led VREF by
       0.49 us at ss, 3.0 V, 125 C, and by 0.77 us with -8 mV on the
       settling pair.
     - high
     - Eight cycles.
     - Project rows ready_lead and startup_ready_lead.
   * - W3
     - The settling tail, 720 um2 of gate on pg, stepped pg by 24 mV when it
       turned off; with 10 mV of pair offset VREF peaked at 1.139 V.
     - high
     - A 5 um2 tail carrying the same 3.2 uA, and a settling pair of
       L = 4 um, because VREF lands about 1 % higher for each mV of pair
       offset.
     - wake_peak at the six points, and 16 seeds at ff, 3.6 V, -40 C
       outside CI (the mismatch record, section 3).
   * - W4
     - On VDDA ramps with PD low, READY was high with VDDA at 1.3 V and
       VREF at 0, and VREF overshot to 1.19 to 1.31 V.
     - high
     - The supply guard's VDDA-good detector holds the sequencer in
       power-down while VDDA ramps.
     - ramp_1us and ramp_100us rows (finding 8); the startup bench's
       20 us ramp now peaks at 1.048 to 1.052 V.
   * - W5
     - The buffer's held-off state coupled into vbg on release (-0.58 V)
       and on PD assertion (+1.46 V), and VREF went to -0.15 V.
     - medium
     - The buffer wakes one cycle before the core, and vbg is held at VSS
       in power-down.
     - tran at the six points. The lowest VREF after release is read from
       the waveforms, not printed.
   * - W6
     - The first periodic zero moves VREF by 0.5 to 1.6 mV, because the
       wake zero is taken with the core about 8 % low.
     - medium
     - Kept: it uses a third of the 5.2 mV band and READY waits for the
       loop. A landing nearer the current would let pair offset push VREF
       over the top of its band.
     - tran measures the third period, after that step.
   * - W7
     - No row guarded the change.
     - medium
     - Project rows wake_peak, ready_lead, startup_ready_lead and the gap
       rows, with 16 seeds on the gaps.
     - signoff/bandgap.toml.
   * - W8
     - Without VDDL, the wake and settle level shifters can come up high.
     - low
     - The supply guard clears the wake and settle shifters with the
       switch phases.
     - supply_late and supply_dip: no switch gate above ground while VDDL
       is missing.

5 Residual offset budget
------------------------

Finding 4 asks for the terms of the offset left after zeroing, each with a
figure. The limit is 0.3 mV (row az_offset, magnitude at A). The terms
below come from the runs named beside them, all with the core's four drawn
cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Term
     - How it arises
     - Figure
   * - Finite gain
     - The amplifier's output moves from its zeroing level to the level of
       ng when S4 closes; the input carries that step divided by the gain.
     - tran prints out_minus_ng_mv: -59 mV (ss, 3.0 V, -40 C), -119 mV
       (tt, 3.0 V, 27 C), -117 mV (ff, 3.6 V, -40 C) and -184 mV (ss,
       3.0 V, 125 C). At the lowest gain over 16 seeds at 125 C (79.8 dB,
       review case R4) that is 19 uV; at the locked floor of 66 dB it
       would be 92 uV.
   * - S1 charge
     - Opening S1 leaves part of its channel charge on inn, against its
       half-size dummy.
     - Project row s1_step of the switch cell alone
       (``signoff sim signoff/cowbird_az_switch.toml az_switch_step``):
       0.102 mV at tt, 0.078 mV at ss_cold, 0.126 mV at ff_hot, with the
       amplifier's input pair on inn.
   * - Droop
     - Junction leakage of the switches on inn over one amplify phase of
       27 us.
     - Estimated at 0.03 mV at 125 C in the switch cell's configuration;
       it shows in the transient figure below.
   * - Together, as a transient sees them
     - The tran bench takes the mean of V(A) - V(B) over the third
       period, which holds all three terms above.
     - tran.az_offset_mv: 0.055 mV (ss, 3.0 V, -40 C), 0.062 mV (tt,
       3.0 V, 27 C), 0.067 mV (ff, 3.6 V, -40 C), 0.019 mV (ss, 3.0 V,
       125 C), single runs with no mismatch at commit 1ab8f27. The row
       takes 16 seeds at each corner in CI.
   * - Sampled kT/C
     - Opening S1 freezes the thermal noise of the amplifier's feedback
       on C_os (5.9 pF); a transient does not show it.
     - sqrt(kT/C) at 125 C: 30.5 uV rms, 92 uV at 3 sigma; 26.5 uV rms
       at 27 C. An estimate, for the datasheet.

The sum of the transient figure and the 3-sigma sampled noise is 0.16 mV
at the worst point, about half of the limit. Added linearly, the separate
terms give at most 0.019 + 0.126 + 0.03 + 0.092 = 0.27 mV, which still
meets the limit; they do not add so in the transient, because the dummy
and the loop take back part of the S1 charge.

6 Simulator tolerances
----------------------

Finding 7 asks whether the figures depend on the simulator's tolerances.
The tran bench was run at ss_cold (-40 C, 3.0 V) and ff_hot (125 C,
3.6 V) at three settings, with the core extracted, at commit 1ab8f27:
reltol 1e-3 with vntol 1e-8 and chgtol 1e-18 (as signed off now), reltol
1e-4 with the same (as signed off before), and reltol 1e-5 with vntol 1e-9
and chgtol 1e-19 (``make tolerances``). The table gives each figure at the
three settings in that order.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - VREF (V)
     - 1.0458, 1.0458, 1.0458
     - 1.0466, 1.0466, 1.0466
   * - Ripple (mV)
     - 0.5907, 0.5894, 0.5900
     - 1.7007, 1.7004, 1.6994
   * - Wake-up (us)
     - 16.371, 16.371, 16.371
     - 14.191, 14.191, 14.192
   * - VREF peak (V)
     - 1.0488, 1.0488, 1.0488
     - 1.0521, 1.0521, 1.0521
   * - Offset after zeroing (mV)
     - 0.05456, 0.05463, 0.05463
     - 0.02711, 0.02713, 0.02712
   * - V(out) - V(ng) before S4 (mV)
     - -59.26, -59.37, -59.18
     - -198.40, -198.36, -198.28
   * - S2 to S3 gap (ns)
     - 3.873, 3.872, 3.872
     - 3.805, 3.805, 3.805
   * - Supply current (uA)
     - 34.003, 34.003, 34.003
     - 40.032, 40.032, 40.032

Every figure moves by less than 0.4 % of its own value, and by less than
0.1 % of its limit. The tolerance that matters for the offset and the
switch charges is the absolute one, which stays tight. The transient at
reltol 1e-3 took 1.7 min against 3.2 min at 1e-4 and 9.8 min at 1e-5 on
one thread of a loaded machine, so sign-off now runs at 1e-3. The .op and
.ac benches (ota, stab, psrr, noise) gave the same figures to five digits
at 1e-3 and 1e-4 at tt.

The whole-macro decks (tran, startup, pd, the supply-order and ramp
benches and the model's block run) use ngspice's KLU sparse solver. The
tran bench at tt, 27 C, 3.3 V (core extracted, at commit d22bfc0 with the
option added) gave the same figures to four digits with and without it
(ripple 0.25067 and 0.25064 mV, offset 0.06274 and 0.06272 mV, wake-up
15.082 us both) in 189 s against 231 s, both runs beside a CI run. KLU
breaks .noise, so the fixed-phase decks keep the default solver.

The same decks limit the time step to 50 ns, a twentieth of the clock
period, where they had 20 ns. The step between the clock and switch edges
is set by ngspice's truncation-error control, and the limit only spaces the
points between them. The tran deck at ss_cold (-40 C, 3.0 V) and ff_hot
(125 C, 3.6 V), the startup deck at ss_cold, -40 C and the supply-dip deck
at ff_hot were each run at both limits from the netlists of the CI run at
commit 4639cbe (core extracted, one thread each, four at a time). The
table gives each figure at 20 and 50 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tran, ss_cold
     - tran, ff_hot
   * - VREF (V)
     - 1.045826, 1.045826
     - 1.046613, 1.046613
   * - Ripple (mV)
     - 0.6206, 0.6187
     - 1.6708, 1.6733
   * - Wake-up (us)
     - 15.3647, 15.3647
     - 14.1824, 14.1894
   * - VREF peak (V)
     - 1.04872, 1.04874
     - 1.05206, 1.05209
   * - READY after VREF in band (us)
     - 6.1567, 6.1566
     - 5.3389, 5.3318
   * - Offset after zeroing (mV)
     - 0.05419, 0.05424
     - 0.02679, 0.02678
   * - S2 to S3 gap (ns)
     - 4.0770, 4.0776
     - 3.9808, 3.9804
   * - Supply current (uA)
     - 34.0489, 34.0489
     - 40.1756, 40.1756

The startup deck gave VREF 1.045807 and 1.045806 V, peak 1.04831 and
1.04833 V, ripple 0.6149 and 0.6129 mV and READY 6.1774 and 6.1775 us after
VREF; the supply-dip deck gave VREF 1.052010 and 1.052041 V at its peak,
0.41205 and 0.41205 uA with VDDL missing and READY 5.327 and 5.319 us after
VREF. Every figure moves by less than 0.4 % of its own value. The time
points fell by a fifth (16 886 to 13 609 accepted at ss_cold, 16 749 to
13 511 at ff_hot) and the tran run took 62 and 64 s against 71 and 69 s.

ngspice cuts trtol from 7 to 1 in any circuit that holds XSPICE devices,
so the whole-macro decks ran at a seventh of the usual truncation-error
tolerance, whatever reltol said. The same decks now set the control
variable xtrtol to 2. The tran bench at tt (27 C, 3.3 V), ss_cold (-40 C,
3.0 V) and ff_hot (125 C, 3.6 V), core extracted, at commit 7d0d084 and
with xtrtol=2 at commit 6fd7055, moved every printed figure by less than
0.5 %, except the step of ng at tt (0.08391 and 0.08461 mV), which lies
0.4 % on either side of the figure at reltol 1e-4 (0.08425 mV). The gaps of
break before make moved by less than 0.1 % (3.9485 and 3.9457 ns at tt). At
xtrtol=3 the gaps came out 0.7 % short and at 7 by 5 %, so the decks stay
at 2. The run took 45 s of CPU at tt against 59 s. The document "Run cost
of the whole-macro transient" gives every figure at the three corners and
the profile of the run.

``make tolerances`` with both changes of that record (xtrtol=2 and the
make delay without its buffer, commit 64e2af1) gave at ss_cold and ff_hot,
against the sign-off tolerances: ripple 0.6282 and 0.6263 mV, 1.6663 and
1.6701 mV; S2 to S3 gap 4.1406 and 4.1369 ns, 3.9909 and 3.9853 ns; offset
after zeroing 0.05428 and 0.05427 mV, 0.02675 and 0.02682 mV; step of ng
0.2822 and 0.2808 mV, -0.6159 and -0.6196 mV; V(out) - V(ng) -58.98 and
-59.55 mV, -198.18 and -198.52 mV. VREF, its peak, the wake-up, READY and
the supply current agree to five digits or 0.01 %. Every figure moves by
less than 0.7 %, except V(out) - V(ng) at ss_cold (1.0 %), which spread by
0.5 % over the runs at trtol 1 and 2 as well.

7 Power-down state
------------------

Every node of the core that sets the wake has a driven state in
power-down except the error amplifier's internal nodes, the two plates of
C_os and three nodes of the start-up whose switches are open. The amplifier's only bias input is nbias, which the mirror cell pulls
to VSS, so pb, nb2, pcas, the gain-boost gates and the output take whatever
state leakage and the last event left. After a VDDA ramp at ss_cold,
-40 C they sit at 2.42, 0.07, about 0 and 1.09 V when the guard lets go;
after the 1.5 us power-down of the tran bench at ss, 3.0 V, 125 C they sit
at 2.25, 0.49, 0.02 and 3.00 V (scratch runs of the startup and tran
netlists written by ``signoff sim`` at commit 7d0d084, core extracted).

A trickle into nbias was not built. Through the amplifier's mirrors and the
buffer's bias it would cost about twenty times its own current, so the
0.11 uA left under the 0.5 uA target allows about 5 nA, which needs of the
order of 100 us to bring nb2 (about 1.7 pF) near its running level after a
VDDA ramp, against the 5 to 15 us for which the guard holds the macro. A
larger current into nbias from release until alive biased the amplifier
before the core started, but the buffer, biased from the same line, then
followed the tap's overshoot (failure note "Tap overshoot in the start-up", fifth
attempt). The mirror cell's nbias pull-down would also have to go.

The table gives the state of each node in power-down, the device that
holds it and the current of its cell from VDDA in the pd bench at ff,
3.6 V, 125 C, which draws 0.388 uA in all (scratch run of the pd netlist
of commit 7d0d084 with one supply source per cell, core extracted). With
the start-up's vbg hold and gate-line clamp (commit 025aed4) the pd bench
draws 0.390 uA there (``signoff sim``), so the start-up's share rises by
about 2 nA.

.. list-table::
   :header-rows: 1

   * - Node
     - State in power-down
     - Held by
     - Cell current from VDDA
   * - pg
     - VDDA
     - MPD of cowbird_core_mirror
     - 220 nA, the leakage of the mirror legs
   * - nbias
     - VSS
     - MND of cowbird_core_mirror
     - in the mirror's share
   * - nbias_ota, the amplifier's own bias leg
     - VSS; precharged from the buffer's release to the wake zero
     - MNDO, and the precharge's latch, of cowbird_core_mirror
     - in the mirror's share
   * - ng
     - VSS
     - MPD of cowbird_hold
     - none (no VDDA path)
   * - a, b, e8, top
     - VSS
     - R2a, R2b and the output string
     - none
   * - vbg
     - VSS
     - MVC of cowbird_startup, gated by pd (the NOR of wake and alive at
       first, see the failure note "vbg hold as a second operating point")
     - in the start-up's share
   * - alive
     - VSS
     - MAPDN of cowbird_startup, and the guard's pull-down; MAPR keeps it
       at VSS from the buffer's release to the wake zero
     - in the start-up's share
   * - start-up latch (fired), settling tail and output
     - VSS
     - MFR, MTC and MSC (settle_b and the inverse of wake high)
     - 1.2 nA for the whole start-up
   * - pg_clamp
     - near VDDA, with no current
     - MCD1 and MCD2, whose sink (MCS0, MCS1) is off outside the wake zero
     - in the start-up's share
   * - cmp, tail of the comparator, inject
     - not driven; their switches (MTPD, MJPD) are open
     - none
     - none
   * - pb, nb2, pcas, gcl, gcr, fold nodes, out of the amplifier
     - not driven (see above)
     - none
     - 6.2 nA for the whole amplifier
   * - inn and the outer plate of C_os
     - floating on C_os, 0.19 V after the ramp above
     - none
     - none

The control block and the buffer draw the other 0.16 uA.

8 Review of the landed macro
----------------------------

The macro as built to the specification (core drawn and extracted, the
other cells from their schematics) was reviewed by rerunning CI on a clean
clone, by reading its netlists, layout scripts and waveforms, and by
whole-macro runs at the worst points. The table gives each case with the
fix in this revision, or the step of the architecture that takes it where
that step is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R9
     - The supply current has no room for mismatch: at tt, 3.3 V, 27 C the
       16 seeds of CI give 34.6 to 38.7 uA, mean 37.0 and sigma 1.2 uA, so
       mean plus 3 sigma is 40.6 uA against the 40 uA limit.
     - medium
     - The amplifier's and the buffer's currents, both copies of
       the 1/4 nbias diode MBN, carried the spread and moved together.
       The master now has three units with a 48 kOhm source resistor,
       which saves 2 uA and keeps the loop's gain from ng. MBN and the
       buffer's copy at 16 times the area gave 35.51 uA, but slowed the
       start after a VDDA ramp (23.9 us and the tap at 1.63 V at
       ss_cold, -40 C), so they stay at 1/4. Mean plus 3 sigma is
       38.07 uA in the CI run at commit fad01a6, 0.07 uA over the
       38 uA target (record "Supply current").
     - ``make supply-current``, the current of each block over the 16
       seeds (record "Supply current"); project row iq_mismatch.
   * - R10
     - The amplifier's folded-branch sinks are not in common centroid: 15
       units a side over two rows put 7 of A and 8 of B in the upper row.
       The auto-zero removes the offset, so no row moves, but an amplifier
       of the ping-pong mode would carry it.
     - low
     - None yet. The layout script now says so; the redraw (16 units a
       side, or four rows) comes with the ping-pong mode, the first step
       that relies on the amplifier's own offset.
     - The amplifier's own row and every locked row on the extraction; the
       ping-pong step of the architecture (section 8.4).
   * - R11
     - The tran bench released PD 0.495 us before a rising clock edge, the
       most favourable phase, which hid about 0.5 us of wake.
     - low
     - tran releases PD 10 ns after a rising edge. The core now leaves
       power-down on the second edge after PD and the buffer on the first,
       which takes a cycle back.
     - Locked wake row at every tran point.
   * - R12
     - The tran deck ran ngspice on two threads (113 s of CPU for 60 s at
       tt), and CI sat at its 30-minute aim.
     - medium
     - Every ngspice run on one thread. The whole-macro decks set xtrtol
       to 2, because ngspice had cut trtol to 1 for the XSPICE devices,
       and the make delay drops an input buffer that repeated the one the
       flow puts at each sequencer output. The 120 us tran run at tt takes
       43.2 s of CPU alone on one core, against 58.8 s (record "Run cost
       of the whole-macro transient").
     - CI prints its run time; the cost per run and every figure before
       and after are in the run-cost record and section 6.
   * - R13
     - The ripple grows with temperature (1.68 mV at ff_hot, 1.59 to
       1.76 mV over mismatch) as a sawtooth of about 42 mV per ms, which
       fits about 24 pA of leakage into inn.
     - medium
     - Not in this revision. The leakage is to be traced and taken down at
       its cause, with the output filter after it (architecture, section
       8.3).
     - tran ripple row at every point; over mismatch with the filter.
   * - H1
     - A VDDA sag to 2.0 V for 40 us keeps READY high for 6.6 to 19.9 us
       with VREF out of its band, and VREF peaks at 1.22 to 1.37 V when
       VDDA returns.
     - high
     - Not in this revision: the brown-out comparator against vbg, which
       drops READY and leaves the core running (architecture, section
       8.2). Listed in signoff/pending (review_8_ramps).
     - Sag bench at every corner (section 8.2).
   * - H2
     - With the clock stopped at 125 C, VREF drifts about 44 mV per ms with
       READY high and leaves its band after 1 ms at ff_hot.
     - high
     - Not in this revision: the clock-loss detector and a settling zero
       before READY returns (architecture, section 8.2), and less leakage
       on the held nodes (R13).
     - Clock-stop bench at every corner (section 8.2).
   * - H3
     - VDDA stepped between 3.0 and 3.6 V in 1 us moves VREF by 10.5 to
       13.4 mV with READY high, and VREF takes 81 us to return within
       0.5 %.
     - low
     - Not in this revision: the buffer's supply rejection (architecture,
       section 8.3).
     - Step bench at every corner (section 8.3).
   * - H4
     - The real-number model matches VREF but not the wake (21.9 against
       18.3 us at ss, 3.0 V, 125 C) or the ripple, which the records made
       from the model carry.
     - medium
     - Not in this revision: the model's wake and ripple are compared with
       the transistors' with the output filter (architecture, section
       8.3).
     - Model bench rows of the wake and ripple difference (section 8.3).
   * - H5
     - The first PD release after a VDDA ramp with PD high wakes in
       20.37 us at tt, 3.0 V, -40 C, alive rising twice.
     - medium
     - The amplifier's own bias leg, precharged from the buffer's release
       to the wake zero.
     - first_wake rows at -40 C, every corner.

9 Review of revision 4
----------------------

Section 8 of the architecture, which takes the macro past the
specification, was reviewed before it was built by working cases through
it by hand from the kit's model cards and the recorded figures of the
macro. The table gives each case against the first draft and the fix now
in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - P1
     - A brown-out comparator that forces power-down loses its reference:
       power-down pulls vbg to 0 V, the comparator reads the supply as
       good, and the macro cycles between power-down and wake about every
       22 us at VDDA 2.80 V.
     - high
     - The brown-out drops READY and leaves the core, its loop and the
       comparator running. READY returns after 10 us of good supply,
       counted while alive is high.
     - Sag bench and a 16-seed threshold bench at every corner (section
       8.2, not built yet).
   * - P2
     - A filter capacitor charged from the tap's 480 kOhm in the wake adds
       about 5 us, and a 2 kHz corner gives 14 dB at 10 kHz, not 24 dB.
     - high
     - The buffer follows the tap in the wake and the filter capacitor is
       precharged from VREF through a bypass. R of 20 MOhm or less, C of
       4 pF or more, 6 pA or less of leakage on the node at 125 C.
     - tran prints the filter node against vbg at the opening; noise bench
       with the filter (section 8.3, not built yet).
   * - P3
     - An opening of the filter "once vbg is in its band" could hold up to
       31.5 mV of error and take 143 us to settle, and nothing in the
       macro can tell when vbg is in its band.
     - high
     - A timed sequencer step after the loop has settled at the slowest
       corner; 2 mV or less held at the opening.
     - Project row of the error at the opening (section 8.3, not built
       yet).
   * - P4
     - With the core released on the third edge, the wake budget reached
       20.7 us at ss, 3.0 V, 125 C.
     - high
     - The core leaves power-down on the second edge; the four-cycle wake
       zero stays. The budget is 16.7 us, the target 17 us.
     - Built in this revision: tran releases PD just after an edge, and
       the wake at every tran point is in the README, against 20 us and
       the 17 us target.
   * - P5
     - The ping-pong rows and a longer run for the filter's decay would
       take CI far past its time.
     - medium
     - Runs made cheaper first, CI aiming at 20 minutes and staying under
       25; the ping-pong mode runs its crossings and mismatch outside CI.
     - Built in this revision: CI prints its run time, and the cost per
       run is recorded in section 6.

10 Review of the release and start-up change
--------------------------------------------

The change of the release edges, with the driven power-down state and the
start-up without overshoot as then proposed, was given with the
specification and the plan to a reviewer who had no part in it, with the
task of breaking it at the worst corner. The reviewer ran the tran and
startup benches at the worst points, short PD pulses, and trickle cases
with an ideal current source in scratch copies (core extracted). Each
finding is kept with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - Q1
     - Buffer and core released on one edge: the buffer's wake pulls vbg
       to -0.46 to -0.74 V (-0.13 V before) and VREF dips deeper at every
       point, -0.143 V at ff, 3.6 V, -40 C against -0.133 V.
     - medium
     - The buffer leaves power-down on the first edge after PD and the
       core on the second (failure note "Buffer and core released on one
       edge"). The start-up also holds vbg at VSS until the wake zero.
     - tran at every point; the VREF dip stays listed as
       vref_negative_wake.
   * - Q2
     - The 17 us target is missed at ss, 3.0 V, 125 C (17.76 us): the
       start-up takes 5.2 us to alive against 4 budgeted, and the buffer
       adds 0.7 us in series.
     - medium
     - The start-up clamps the gate line in the wake zero, so MN works on
       a conducting mirror at once, and holds vbg at VSS until the wake
       zero. With the three-unit master of R9 the wake at ss, 3.0 V,
       125 C is 16.47 us (tran, core extracted, commit 1ecb443).
     - Locked wake row at every tran point; the worst wake is in the
       README against the target.
   * - Q3
     - Nothing can stop the injection in time: at ff, 3.6 V, -40 C alive
       rises with vbg already at 1.067 V and ng 0.3 V above its settled
       level, and an injector slow enough there takes about 40 us at ss,
       3.0 V, 125 C.
     - high
     - Not solved. The start-up clamps the gate line and holds vbg until
       the wake zero, which lowers the peak (1.351 to 1.291 V at ff,
       3.6 V, -40 C). A slower injector, a resistor-set injector and a
       wake zero that waits for alive each met the amplifier's own start
       and woke two or three times (failure notes "Tap overshoot in the
       start-up" and "Second wake after a VDDA ramp at -40 C"). A quick
       precharge of ng to a replica level below its lowest settled value
       is not built.
     - Project row vbg_peak at every tran point, listed in
       signoff/pending with its best figures.
   * - Q4
     - A trickle of a few nA into nbias cannot charge the amplifier's bias
       nodes in the 5 to 15 us for which the guard holds after a ramp: at
       ff_hot, -40 C alive still rises twice with 3 or 6 nA.
     - high
     - Not built (section 7). A state at the rails or a fast bias start
       needs devices inside the drawn amplifier.
     - Project rows startup_alive_rises and startup_wake at -40, 27 and
       125 C at every corner, listed in signoff/pending.
   * - Q5
     - A trickle costs 17.6 to 21.8 times its own current in the amplifier
       and the buffer, so the 0.5 uA target leaves about 7 nA, at which
       the bias is far from its running level at ff, 125 C.
     - low
     - As Q4.
     - pd at ff_hot (row ipd).
   * - Q6
     - The README and the datasheet still gave the old release edges.
     - low
     - Both now give the buffer on the first edge and the core on the
       second. Earlier review entries (R2, W5) are kept as they were.
     - None.

The reviewer also found sound: PD released 10 ns after an edge is the
slowest phase (core released 1.99 us after PD falls); a PD pulse shorter
than a period keeps the core in power-down for at least 1.05 us, which
discharges ng, and pulses in the amplify phase and in the wake zero each
gave one alive rise, a 1.058 V peak and a 12.1 us wake at ff, 3.6 V,
-40 C; the Icarus testbenches pass.
