Error amplifier sink headroom and its bench
===========================================

Design-review cases R4 and R5 of the first circuit.

The failure
-----------

- The folded-branch sinks left saturation at 125 C. They mirrored the
  core's nbias diode (W/L 1/4) directly, so they ran at its overdrive, with
  a vdsat of 0.21 to 0.22 V at 125 C, while the native boosters held their
  drains at one native VGS, 0.16 to 0.19 V. vds - vdsat was -37 mV at
  ff_hot and -52 to -54 mV at sf, 3.0 and 3.6 V, 125 C. The sinks sank less than
  their 4 uA, and the folded branches kept 0.37 to 0.75 uA, 12 to 19 % of
  the sink current.
- The ota bench biased each copy from an ideal 0.5 uA source into its own
  nbias diode, and set inn with an ideal follower, so its gain was not the
  gain in the macro. At the amplify level minus 0.15 V it read 73.8 dB at
  ss, 3.0 V, 125 C.

The fix
-------

- The sinks now take their gate from a local diode, MNB3 (two units of
  4/4), fed with one pb unit by MPB4. Its W/L is 16 times that of the nbias
  diode, so the sinks (15 units of 4/4, 7.5 times MNB3, 3.75 uA) run
  with about 0.1 V less overdrive: vdsat 0.08 to 0.10 V. The boosters are
  unchanged, so the sink drains and the output swing stay where they were.
- The NMOS cascodes are 2 x 4/2 in place of 4/4, wide for a low vdsat, so
  the output stays linear down to 0.3 V at 125 C (81.5 dB at fs, 3.6 V,
  125 C with the output held at 0.30 V on the old ideal bench, 107 dB or
  more at 1.5 V at -40 C).
- The tail stays at 10 units (5 uA), the folded branches carry 1.25 uA at
  the nominal 0.5 uA unit (1.38 uA at tt). The amplifier draws 10.4 uA at
  tt, 0.6 uA more than before, because the sinks no longer starve; the
  whole macro draws 36.92 uA at tt (tran bench, 40 uA limit).
- benches/ota.sp now places the amplifier in the bandgap core held in one
  phase (benches/lib/ota_phase.spice, the fixed-phase core with the
  amplifier's supply and nbias on pins of their own). The gain is
  v(out) / (v(inp) - v(inn)) at 1 mHz with the loop closed, in the amplify
  phase (out on ng, C_hold and the native sink) and in the zeroing phase
  (out on inn and C_os, ng held). The bench prints the worst vds - vdsat of
  the four sink instances (sink_margin_mv), the lowest folded-branch
  current (i_fold_ua) and its share of the sink current.
- In the amplify phase ng also moves the amplifier's own nbias through the
  core mirror. With mismatch that second path moved the output as much as
  the input did: the ratio swung from 57 to 98 dB over 16 samples at
  ss_cold, 125 C. In the macro ng, and so nbias, is the same in both phases
  of a period, so the amplify copy takes its nbias from a copy that no
  source drives at AC.

Figures
-------

ota bench at the crossings (schematic; process, VDDA, temperature,
passives with the process as in the corners, typical with sf and fs):

================  =========  ================  ===========  =======
point             gain (dB)  sink margin (mV)  i_fold (uA)  gm (uS)
================  =========  ================  ===========  =======
ss, 3.0 V, -40 C  109.3      269               1.40         62.5
ss, 3.0 V, 125 C  107.3      120               1.10         34.2
ss, 3.6 V, 125 C  107.0      121               1.12         34.8
ff, 3.0 V, -40 C  111.5      230               1.62         82.8
ff, 3.6 V, 125 C  107.8      83                1.30         46.4
sf, 3.0 V, 125 C  107.3      57                1.03         38.8
sf, 3.6 V, 125 C  107.1      58                1.05         39.4
fs, 3.6 V, -40 C  109.8      293               1.61         73.2
fs, 3.6 V, 125 C  107.0      144               1.28         39.9
tt, 3.3 V, 27 C   110.8      191               1.38         55.0
================  =========  ================  ===========  =======

Before the fix the same bench read a sink margin of -37 mV at ff, 3.6 V,
125 C and -52 mV at sf, 3.6 V, 125 C. gm is 55 uS at tt and falls to 34
to 46 uS at 125 C, as the pair runs in weak inversion.

ota_gain with 16 mismatch seeds at 125 C
(``signoff sim signoff/bandgap.toml ota --corner ss_cold --samples 16 --at temp=125``
and the same at ff_hot):

=======  ============  =============  ================  ============
corner   nominal (dB)  16 seeds (dB)  sink margin (mV)  i_fold (uA)
=======  ============  =============  ================  ============
ss_cold  107.3         79.8 to 98.2   109 to 121        0.84 to 1.32
ff_hot   107.8         82.4 to 102.4  73 to 85          1.00 to 1.58
=======  ============  =============  ================  ============

The lowest of the samples is the zeroing phase (79.8 dB, one sample just
under the 80 dB target; the locked row asks 66 dB); the amplify phase
reads 86.6 dB or more. A - B of the amplify copies carries the amplifier's
own offset, -2.3 to 4.8 mV, because the bench stores no offset on C_os;
the operating-point check allows 10 mV for it.

These figures are from the schematic as drawn for the layout (pairs in two
units each, PMOS cascodes 2 x 4/8, MPB2 as two 1/16 in series, dummies).
The drawn cell alone (signoff/cowbird_ota.toml, benches/ota_cell.sp on the
extracted netlist) reads 106 dB or more at the three corners, and its
output node is 23 fF at 1 MHz, 11 fF of it wiring.
