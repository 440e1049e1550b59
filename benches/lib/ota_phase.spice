* ============================================================================
* ota_phase.spice    bandgap core held in one phase, for the error amplifier
* ============================================================================
* The fixed-phase core of fixed_phase.spice (same cells, same connections),
* with three changes for the ota bench:
* - the error amplifier takes its supply from its own pin vota, so the bench
*   can read its current through a 0 V source;
* - the error amplifier takes its bias from its own pin nbota, which the
*   bench ties to the amplifier's bias line (pin nbias here, the mirror's
*   nbias_ota) of this copy or of another copy at the same operating point;
* - the bench-only path from inn to B is a parameter, rinn. The amplify
*   phase needs it (inn floats on C_os); in the zeroing phase S1 drives inn
*   from the output, and the 10 MOhm path would load the output, whose own
*   resistance is some GOhm, so that copy sets rinn=1e15 (the gmin of the
*   deck, 1e-15 S, is of the same size).
* The error amplifier sees the core's bias, the switches, C_os, C_hold
* and the gate of the native master sink.

.subckt core_ota vdda vota vss s1 s1_b s2 s2_b s3 s3_b s4 s4_b vbg nbias nbota ng ng_hold inject=0 rinn=10meg

* mirror and diode branches
xmirror vdda vss pg a b top nbias_buffer vss vdda nbias vss vdda pre cowbird_core_mirror
xpnp    a e8 vss cowbird_pnp_array
xres    a b e8 top vbg vss cowbird_res_array

* master sink and hold
xhold   ng pg vss vss cowbird_hold

* error amplifier, injection in series with its input
vinject inp a dc 0 ac {inject}
xota    vota vss inp inn out nbota cowbird_ota
xaz     out inn ng a b s1 s1_b s2 s2_b s3 s3_b s4 s4_b vss cowbird_az_switch

* start-up
xstart  vdda vss vbg a b pg ng vss vss vdda alive pre cowbird_startup

* bench-only DC paths, noiseless
rinn    inn b {rinn} noisy=0
rhold   ng ng_hold 10meg noisy=0

.ends core_ota
