* ============================================================================
* bandgap_core.spice    auto-zeroed bandgap core
* ============================================================================

.subckt bandgap_core vdda vss pd pd_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b vbg alive nbias

* mirror and diode branches
xmirror vdda vss pg a b top nbias pd pd_b core_mirror
xpnp    a e8 vss pnp_array
xres    a b e8 top vbg vss res_array

* master sink and hold
xhold   ng pg pd vss hold

* error amplifier with offset storage
xota    vdda vss a inn out nbias ota
xaz     out inn ng a b s1 s1_b s2 s2_b s3 s3_b s4 s4_b vss az_switch

* start-up
xstart  vdda vss vbg a pg ng pd alive startup

.ends bandgap_core
