Corners at the crossings of the ranges
======================================

The locked rows hold at tt, ss_cold and ff_hot, with the transient rows at
-40, 27 and 125 C and 3.0 and 3.6 V of each. The run below adds the
crossings that those corners leave out: slow process with hot and low
supply, fast process with hot and low supply, fast and cold, the skewed
processes, passives against transistors and the logic supply against the
analog supply. Each block's shortest bench (ota, buffer, stab, seq_cosim,
pd and the whole-macro tran) runs once at each corner.

The figures come from ``make crossings`` (benches/crossings/run.sh with
benches/crossings/crossings.toml) at commit 92664c3, with the core's four
drawn cells extracted and the other cells from their schematics, at the
sign-off's tolerances. Every locked row met its limit at every corner
where it applies. The supply current row is stated at typical only. At ss
with low R and C the supply current is 42.6 uA, because the core's current
scales as 1/R.

1 Corners
---------

The corners are defined as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - R and C
     - Temperature
     - VDDA
     - VDDL
   * - ss_hot_low
     - ss
     - typical
     - 125 C
     - 3.0 V
     - 1.62 V
   * - ff_hot_low
     - ff
     - typical
     - 125 C
     - 3.0 V
     - 1.62 V
   * - ff_cold
     - ff
     - typical
     - -40 C
     - 3.6 V
     - 1.62 V
   * - sf
     - sf
     - typical
     - 27 C
     - 3.3 V
     - 1.8 V
   * - fs
     - fs
     - typical
     - 27 C
     - 3.3 V
     - 1.8 V
   * - ss_rc_low
     - ss
     - low
     - 27 C
     - 3.3 V
     - 1.8 V
   * - ff_rc_high
     - ff
     - high
     - 27 C
     - 3.3 V
     - 1.8 V
   * - vddl_low_vdda_high
     - tt
     - typical
     - 27 C
     - 3.6 V
     - 1.62 V
   * - vddl_high_vdda_low
     - tt
     - typical
     - 27 C
     - 3.0 V
     - 1.98 V

2 Results
---------

The table gives the figures against the locked limits. The smallest S2 to
S3 and S3 to S2 gaps of the tran bench were equal to within 2 ps, so one
column holds the smaller.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF (V)
     - Wake-up (us)
     - VREF peak (V)
     - Ripple (mV)
     - READY lead (us)
     - Gap (ns)
     - Supply (uA)
     - Offset (mV)
     - PD current (uA)
     - OTA gain (dB)
     - Loop, zero, buffer PM (deg)
   * - Limit
     - 1.0185 to 1.0815
     - 20
     - 1.0815
     - 2
     - 0
     - at least 1
     - 40 at tt
     - 0.3
     - 1
     - at least 66
     - at least 45
   * - ss_hot_low
     - 1.0478
     - 16.34
     - 1.0484
     - 1.37
     - 0
     - 5.71
     - 33.7
     - 0.021
     - 0.117
     - 106.7
     - 68.8, 93.5, 65.7
   * - ff_hot_low
     - 1.0466
     - 15.26
     - 1.0471
     - 1.26
     - 0
     - 4.72
     - 34.1
     - 0.023
     - 0.239
     - 99.5
     - 68.4, 90.6, 66.6
   * - ff_cold
     - 1.0443
     - 13.67
     - 1.0524
     - 0.74
     - 0
     - 2.70
     - 39.4
     - 0.058
     - 0.015
     - 109.3
     - 56.6, 91.7, 66.4
   * - sf
     - 1.0474
     - 15.14
     - 1.0532
     - 0.49
     - 0
     - 3.81
     - 36.9
     - 0.058
     - 0.038
     - 109.9
     - 62.0, 92.0, 67.6
   * - fs
     - 1.0499
     - 14.37
     - 1.0552
     - 0.32
     - 0
     - 3.73
     - 37.0
     - 0.068
     - 0.019
     - 111.2
     - 62.8, 93.7, 67.2
   * - ss_rc_low
     - 1.0496
     - 14.97
     - 1.0623
     - 0.48
     - 0
     - 3.92
     - 42.6
     - 0.075
     - 0.018
     - 111.8
     - 59.1, 93.8, 57.4
   * - ff_rc_high
     - 1.0491
     - 14.81
     - 1.0506
     - 0.42
     - 0
     - 3.31
     - 33.0
     - 0.053
     - 0.024
     - 109.5
     - 65.2, 92.3, 74.8
   * - vddl_low_vdda_high
     - 1.0493
     - 15.08
     - 1.0549
     - 0.26
     - 0
     - 3.60
     - 37.2
     - 0.063
     - 0.018
     - 110.4
     - 62.1, 92.1, 67.3
   * - vddl_high_vdda_low
     - 1.0493
     - 16.08
     - 1.0547
     - 0.24
     - 0
     - 4.17
     - 36.7
     - 0.062
     - 0.018
     - 110.6
     - 62.6, 94.1, 67.5

The buffer kept at least 0.87 V of headroom (vddl_high_vdda_low) and the
sequencer co-simulation gave handovers of 4.5 ns or more at half the
supply. The slowest wake-up, 16.3 us at ss, 3.0 V, 125 C, leaves 3.7 us
to the limit.

3 Rerun after the start-up and supply-current changes
-----------------------------------------------------

``make crossings`` was run again at commit cfffc46, with the sequencer
releasing the core on the second clock edge, the start-up's gate-line
clamp, the three-unit master and the decks at xtrtol=2 (core extracted,
the other cells from their schematics). Every locked row met its limit at
every corner where it applies. The supply current at ss with low R and C
is 40.28 uA, against 42.6 uA before, and is stated at typical only. The
project's vbg_peak row, which stands in signoff/pending, is missed at
every corner but ss_hot_low. The table gives the figures of each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF (V)
     - Wake (us)
     - Ripple (mV)
     - Supply (uA)
     - loop_pm (deg)
     - Highest VREF (V)
     - Highest vbg (V)
     - S2 to S3 gap (ns)
   * - ss_hot_low
     - 1.048
     - 15.67
     - 1.25
     - 31.88
     - 65.8
     - 1.051
     - 1.053
     - 6.05
   * - ff_hot_low
     - 1.047
     - 14.60
     - 1.13
     - 32.27
     - 65.4
     - 1.050
     - 1.098
     - 4.95
   * - ff_cold
     - 1.044
     - 13.32
     - 0.90
     - 37.46
     - 53.2
     - 1.056
     - 1.305
     - 2.82
   * - sf
     - 1.047
     - 14.93
     - 0.66
     - 34.94
     - 58.6
     - 1.057
     - 1.144
     - 4.00
   * - fs
     - 1.050
     - 14.89
     - 0.26
     - 35.04
     - 59.5
     - 1.059
     - 1.197
     - 3.93
   * - ss_rc_low
     - 1.050
     - 14.58
     - 0.31
     - 40.28
     - 55.4
     - 1.067
     - 1.150
     - 4.17
   * - ff_rc_high
     - 1.049
     - 14.23
     - 0.56
     - 31.32
     - 62.2
     - 1.053
     - 1.196
     - 3.46
   * - vddl_low_vdda_high
     - 1.049
     - 13.89
     - 0.42
     - 35.28
     - 58.8
     - 1.059
     - 1.223
     - 3.78
   * - vddl_high_vdda_low
     - 1.049
     - 14.92
     - 0.36
     - 34.76
     - 59.3
     - 1.058
     - 1.103
     - 4.39

The slowest wake-up at the crossings is 15.7 us at ss_hot_low, and the
smallest phase margin of the reference loop 53.2 deg at ff_cold.
