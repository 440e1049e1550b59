* ============================================================================
* fixed_phase.spice    bandgap core held in one auto-zero phase
* ============================================================================
* The core of cowbird_bandgap_core.spice with a source in series with the error
* amplifier's non-inverting input, for loop gain, supply and noise runs.
* Both bench-only DC paths are 10 MOhm and noiseless: inn to B, which lies
* beside C_os and so adds no pole to the loop, and ng to ng_hold, a pole of
* 1.9 kHz with C_hold, for the floating hold node in the zeroing phase.
* 1 GOhm let about 11 pA of junction leakage at 125 C shift inn by 11 mV.
* Decks that use them set gmin to 1e-15 S, so that the paths and not gmin
* set these nodes.

.subckt core_fixed vdda vss s1 s1_b s2 s2_b s3 s3_b s4 s4_b vbg nbias ng ng_hold inject=0 step=0 step_at=1

* mirror and diode branches
xmirror vdda vss pg a b top nbias vss vdda nbias_ota vss vdda pre cowbird_core_mirror
xpnp    a e8 vss cowbird_pnp_array
xres    a b e8 top vbg vss cowbird_res_array

* master sink and hold
xhold   ng pg vss vss cowbird_hold

* error amplifier, injection and step in series with its input
vinject inp a dc 0 ac {inject} pwl(0 0 {step_at} 0 {step_at + 10n} {step})
xota    vdda vss inp inn out nbias_ota cowbird_ota
xaz     out inn ng a b s1 s1_b s2 s2_b s3 s3_b s4 s4_b vss cowbird_az_switch

* start-up
xstart  vdda vss vbg a b pg ng vss vss vdda alive pre cowbird_startup

* bench-only DC paths
rinn    inn b 10meg noisy=0
rhold   ng ng_hold 10meg noisy=0

.ends core_fixed
