Real-number model
=================

The real-number model (model/bandgap_model.sv) stands for the whole macro
in Icarus. It instantiates the sequencer RTL unchanged and replaces the
analog side by the core equation, the offset stored on C_os, the charge
steps that S4 puts on ng, and first-order wake-up, loop and buffer
responses. Its parameters come from block runs that the model bench makes
at each corner, and the bench compares its VREF with the whole-macro
transient over the same auto-zero period (row model, at most 2 mV).

1 Equations
-----------

The loop holds V(A) - V(B) at the offset Vos stored on C_os, so each diode
leg carries

    I = (dVBE - Vos) / R1 + (VBE1 - Vos) / R2,   dVBE = N VT ln 8,   VT = k T / q

and the output leg, a share m of that current, gives the tap voltage

    VREF_core = m R3b I

where R3b is the string below the tap. With S4 closed, vbg approaches
VREF_core with the loop time constant. With S4 open, vbg holds and drifts
with the droop of ng. Each closing and opening of S4 adds its step on ng,
times the open-loop gain from ng to the tap. The offset is stored as S1
opens, the wake zero's value while settle is high and the periodic value
after that, and drifts at its own rate through the amplify phase.

In power-down vbg is at VSS. After the core is released the start-up
holds vbg at VSS for the start-up delay, then raises it to the wake
landing (the level at which the settling loop holds the core in the wake
zero) with its own time constant. The start-up compares vbg with V(A),
which sits at VBE1 once the diodes conduct, so alive is vbg above VBE1.
Below that the core is in its dead band, where the loop has no error
signal, and vbg falls back to VSS unless a wake zero injects. The buffer
follows vbg plus its offset with its own time constant, and its pull-down
takes VREF to VSS while pd_buffer is high. The model steps every 10 ns.

The model has the macro's ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - vdda, vddl, vss
     - real input
     - supplies; VREF is taken from vss, and a supply outside the datasheet
       range gives a warning
   * - clk, pd
     - logic input
     - to the sequencer
   * - vref
     - real output
     - VREF
   * - ready
     - logic output
     - READY from the sequencer

A testbench can force the core's vbg to take it into its dead band while
it runs. alive then falls, and the sequencer drops READY and restarts the
wake sequence, as it does on transistors.

2 Parameters
------------

``benches/model/run.py`` runs two block decks at the corner through the
corner's header and cells, and writes the parameters to a file that the
model reads with +parameters. The decks are these:

* core_dc.sp: the core written out flat in the amplify phase, with a 0 V
  source in each leg and diode branch and a source in series with the
  error amplifier's input that cancels its systematic offset, so the
  operating point has V(A) equal to V(B). The buffer is on the tap. A
  second core in the zeroing phase with ng from a source gives the gain
  from ng to vbg, and one .ac sweep gives that gain and the buffer's
  bandwidth.
* core_az.sp: cowbird_bandgap_core, the buffer and the core's level
  shifters from power-down through a wake zero held for 16 cycles and
  three amplify phases of 27 cycles, with the phases from PWL sources in
  the sequencer's order. PD rises again at the end.

The table gives each parameter, where it comes from and its value at the
three corners, from the run of section 3.

.. list-table::
   :header-rows: 1
   :widths: 22 38 13 13 14

   * - Parameter
     - Taken from
     - tt
     - ss_cold
     - ff_hot
   * - VBE1 (V)
     - V(A), core_dc
     - 0.6775
     - 0.7988
     - 0.4887
   * - dVBE (mV)
     - V(A) - V(E8), core_dc
     - 54.42
     - 42.31
     - 72.29
   * - R2 / R1
     - V(B) over the R2b current, (V(B) - V(E8)) over the Q8 current
     - 10.400
     - 10.400
     - 10.399
   * - R3b / R1
     - V(vbg) over the output leg current
     - 8.803
     - 8.804
     - 8.802
   * - m, output leg over leg B
     - leg currents, core_dc
     - 0.9975
     - 0.9978
     - 0.9972
   * - Leg current (uA)
     - leg B, core_dc
     - 2.028
     - 1.840
     - 2.220
   * - Buffer offset (mV)
     - V(VREF) - V(vbg), core_dc
     - -0.094
     - -0.077
     - -0.128
   * - Buffer time constant (ns)
     - 1 / (2 pi f3dB) into 2 pF, core_dc
     - 254
     - 276
     - 244
   * - ng to vbg gain (V/V)
     - .ac at 10 Hz, zeroing phase, core_dc
     - 2.395
     - 2.517
     - 2.233
   * - Start-up delay (us)
     - release to vbg at 10 % of the landing, core_az
     - 2.78
     - 3.81
     - 2.08
   * - Start-up time constant (us)
     - 10 to 90 % of the landing over ln 9, core_az
     - 0.336
     - 0.413
     - 0.306
   * - Wake landing (V)
     - vbg over the last cycle of the wake zero, core_az
     - 0.9169
     - 0.9367
     - 0.8797
   * - Loop time constant (us)
     - first amplify, 1 - 1/e of the way to its end value, core_az
     - 1.096
     - 1.089
     - 1.172
   * - Offset after the wake zero (mV)
     - line through V(A) - V(B) in the first amplify, at its start
     - 0.1736
     - 0.1107
     - 0.3110
   * - Offset after a periodic zero (mV)
     - the same in the third amplify
     - 0.0675
     - 0.0601
     - 0.0793
   * - Offset drift (uV/us)
     - slope of that line
     - -0.325
     - -0.345
     - -4.053
   * - ng step at S4 opening (mV)
     - ng 100 ns after minus 20 ns before, second opening
     - 0.0563
     - 0.0489
     - 0.0582
   * - ng step at S4 closing (mV)
     - the same, third closing
     - 0.2217
     - 0.4135
     - -0.3766
   * - ng droop (uV/us)
     - ng over the zero phase between them
     - 1.546
     - 1.653
     - -50.815
   * - VREF pull-down (ns)
     - VREF to 1/e after PD, core_az
     - 4.2
     - 4.1
     - 5.0

3 Agreement with the transistors
--------------------------------

The model bench runs the model over the window of the tran bench and the
tran deck itself (benches/tran.sp) through the same header and cells, and
takes VREF over the third auto-zero period as the tran bench does. The
transistor side has the core's four drawn cells from their extraction and
the other cells from their schematics, as in every row. The table gives
both sides at each corner from ``make model-parameters`` (``signoff sim
signoff/bandgap.toml model --corner CORNER -j 1``) at commit 5abc5ca. VREF
of the model is a figure of the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VREF, model (V)
     - 1.04933
     - 1.04589
     - 1.04658
   * - VREF, transistors (V)
     - 1.04926
     - 1.04583
     - 1.04661
   * - Difference (mV), row model, at most 2
     - 0.063
     - 0.061
     - 0.033
   * - Ripple, model (mV)
     - 0.513
     - 0.812
     - 1.219
   * - Ripple, transistors (mV)
     - 0.249
     - 0.603
     - 1.691
   * - Wake-up, model (us)
     - 17.56
     - 18.23
     - 17.62
   * - Wake-up, transistors (us)
     - 15.08
     - 15.36
     - 14.18
   * - Bench time (min)
     - 2.5
     - 2.1
     - 3.0

The agreement in VREF is closer than the agreement of its terms. The
block runs differ from the macro in the offset that a periodic zero
stores and in the step that an S4 closing puts on ng, with the same
switch edges and, at tt, the same V(out) - V(ng) before the closing. The
table gives both from core_az and from the tran deck of the same run. The
cause is not found. At ff_hot the model's ripple and droop raise its
period average by 0.53 mV above its settled value while its larger stored
offset lowers it by 0.50 mV, so the 0.03 mV there is partly a
cancellation. The model's wake-up comes 2.5 to 3.4 us later than the
transistors', because its first amplify settles as one time constant
without the overshoot that takes the transistors into the band early.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Stored offset, core_az (mV)
     - 0.068
     - 0.060
     - 0.079
   * - Stored offset, transistors (mV)
     - 0.063
     - 0.054
     - 0.027
   * - ng step at S4 closing, core_az (mV)
     - 0.222
     - 0.413
     - -0.377
   * - ng step at S4 closing, transistors (mV)
     - 0.072
     - 0.271
     - -0.634

4 Sequencer testbench
---------------------

rtl/tb/tb_bandgap.sv runs the sequencer inside the model with the tt
parameters committed in model/parameters_tt.txt, and the seq bench prints
its failed checks as seq.failures (row seq_bench, at most 0). The band of
VREF is the model's own final value, VREF_core with the periodic offset
plus the buffer offset, within 0.5 %. The testbench checks the following:

* non-overlap at every falling clock edge: S1 never with S4, S2 never
  with S3, S1 only with S2, S4 only with S3, and C_os never with both
  plates open while the core runs;
* order of the phases, both gaps one cycle long, the periodic amplify 27
  cycles, the periodic zero 3 cycles and the auto-zero period 32 cycles;
* wake only in the zero phase and with settle, settle only in the wake
  zero and the wake gap, READY eight cycles into the first amplify;
* READY only with VREF in its band, except for up to four cycles after
  alive falls, while READY comes through the alive synchroniser;
* VREF within 5 mV of VSS from 1 us after PD rises;
* each wake in 20 us or less, taken when READY rises;
* PD raised in the steady amplify phase, at the buffer's and the core's
  release, in the wake zero, the wake gap, the first amplify, the
  amplify gap, the zero and the zero gap, with every output off 1 ns
  later, and a wake after each;
* vbg forced to VSS for 3 us in the amplify phase and for 5 us in the
  zero phase: READY drops within four cycles of alive falling, the wake
  sequence starts again and READY returns.

At commit a8f4543 the seq bench gives failures = 0. With the planted fault
tests/faults/phase_overlap.patch applied to a copy (S3 closed with the gap
after the periodic zero), it gives failures = 262 and phase_interface 45.

5 Records from the model
------------------------

Runs too long for CI use the model with the committed parameters of each
corner. ``make model-records`` (benches/model/records.sh) runs both
records below at commit a8f4543. Every figure in this section comes from
the model, not from transistors.

5.1 Power-down cycling
~~~~~~~~~~~~~~~~~~~~~~

tb_pd_cycling.sv raises and releases PD at seeded random moments for
10 ms, power-down spans of 50 ns to 40 us and awake spans of 0.1 to
100 us, so that many wakes are cut short. It checks READY only with VREF
in its band, VREF within 5 mV of VSS from 1 us after PD rises, and each
wake in 20 us or less. The table gives the result at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed
     - PD cycles
     - Wakes to READY
     - Wakes cut by PD
     - Longest wake (us)
     - Failures
   * - tt
     - 1
     - 148
     - 113
     - 35
     - 18.04
     - 0
   * - ss_cold
     - 2
     - 141
     - 108
     - 33
     - 18.71
     - 0
   * - ff_hot
     - 3
     - 139
     - 117
     - 22
     - 17.91
     - 0

5.2 Ripple spectrum
~~~~~~~~~~~~~~~~~~~

tb_ripple.sv runs 256 auto-zero periods (8.2 ms) from an S4 closing,
200 us after PD release, and benches/model/spectrum.py takes the
spectrum of VREF without a window over the whole periods, so each
harmonic of 31.25 kHz falls on a bin. The model's ripple differs from
the transistors' as section 3 gives, so the lines show what the model's
parameters give and not a spectrum of the transistors. The table gives
the peak to peak ripple and the first four harmonics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ripple (mV pp)
     - 31.25 kHz (uV)
     - 62.5 kHz (uV)
     - 93.75 kHz (uV)
     - 125 kHz (uV)
   * - tt
     - 0.513
     - 95.1
     - 69.4
     - 42.4
     - 22.2
   * - ss_cold
     - 0.812
     - 120.3
     - 91.9
     - 63.2
     - 45.3
   * - ff_hot
     - 1.219
     - 392.3
     - 186.2
     - 110.1
     - 67.1

Figure 1 shows the spectrum at tt, from the model, drawn by
benches/model/spectrum.py in the same run.

.. image:: plots/model_ripple_spectrum.png
   :alt: VREF ripple spectrum of the model at tt
