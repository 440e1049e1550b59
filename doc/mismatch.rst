Mismatch
========

VREF after auto-zero is set by the diode pair, the resistor ratios, the
mirror that copies the core current into the output leg, and the buffer
outside the loop. The error amplifier's offset is stored on C_os and only
its residual reaches VREF. This record gives the spread of VREF over 200
seeds at tt and the share of each block.

1 Spread over 200 seeds
-----------------------

``make mismatch`` runs the tran bench (whole macro, core extracted, the
other cells from their schematics) at tt, 27 C and 3.3 V with 200 fixed
seeds (``--seed 1``), at commit 0bc55c9. The figures are taken over the
third auto-zero period as in CI.

The table gives the spread of the main figures. Sigma is taken over the
200 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - VREF (V)
     - 1.04906
     - 0.00391
     - 1.0398
     - 1.0584
   * - Offset after zeroing (mV)
     - 0.0632
     - 0.0019
     - 0.0567
     - 0.0686
   * - Wake-up (us)
     -
     - 0.37
     - 14.23
     - 15.45
   * - VREF peak at wake-up (V)
     -
     - 0.0043
     - 1.0442
     - 1.0661
   * - Supply current (uA)
     - 36.9
     - 1.09
     - 33.8
     - 40.6

The 3-sigma band of VREF is 1.0373 to 1.0608 V, inside the 1.0185 to
1.0815 V of the specification with 18.8 mV to spare at the low end and
20.7 mV at the high end. Every sample met the wake-up, peak, READY, ripple,
offset and gap rows. The supply current row is stated at typical without
mismatch. Over mismatch 2 of the 200 samples draw more than 40 uA (40.6 uA at most), so
the 3-sigma supply current at tt is about 40.2 uA.

2 Share of each block
---------------------

benches/mismatch/shares.sh runs the amplify-phase operating point of the
core and buffer (benches/mismatch/share.sp, schematics, tt, 27 C, 3.3 V)
with the kit's mismatch switched on in one block and off in every other,
100 fixed seeds each, at commit 0bc55c9. The error amplifier and its
switches are left out of that run, because their offset is zeroed. Their
share is the sigma of the residual offset in the 200-seed run (1.9 uV)
times the gain from A - B to VREF (10.4 V/V at tt, noise bench). The
shares are taken against the 200-seed variance (3.91 mV sigma). The four
blocks of the core and buffer add up to 96 % of it, and the rest lies with
the start-up and the sampling of the two runs.

.. list-table::
   :header-rows: 1

   * - Block
     - Sigma of VREF (mV)
     - Share of the variance
   * - core_mirror and hold
     - 3.60
     - 85 %
   * - buffer
     - 0.83
     - 4.5 %
   * - res_array
     - 0.76
     - 3.8 %
   * - pnp_array
     - 0.71
     - 3.3 %
   * - ota and az_switch, residual after zeroing
     - 0.02
     - below 0.1 %
   * - All of the above but the amplifier, together
     - 3.93
     -

The mirror that copies the core current into the output leg carries most
of the spread, because VREF scales one to one with the ratio of its output
leg to the diode legs. Its 3-sigma band of about 11 mV uses a third of the
3 % band, so its devices were kept at their present size.

3 Wake-up peak at fast and cold
-------------------------------

The start-up's injector and settling loop meet hardest at ff, 3.6 V,
-40 C, where the core starts fastest. ``make mismatch`` also runs the tran
bench there with 16 seeds. With the start-up that latches the first alive
of each wake (see the design note "Wake-up that missed its row hot and
overshot"), the peak of VREF after PD release is 1.052 to 1.067 V against
the 1.0815 V of the project's wake_peak row, and wake-up takes 13.3 to
16.4 us (signoff sim of the tran bench at ff_hot, -40 C, 3.6 V, 16
samples, core extracted). Before that change two
of the same 16 seeds peaked at 1.167 and 1.184 V. The 200-seed run of
section 1 was made before the change, which acts only during the wake, so
its VREF, offset and supply figures stand; its wake-up and peak figures
are those of the earlier start-up.
