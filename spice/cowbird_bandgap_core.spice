* ============================================================================
* cowbird_bandgap_core.spice    auto-zeroed bandgap core
* ============================================================================

.subckt cowbird_bandgap_core vdda vss pd pd_b pd_buf wake settle_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b vbg alive nbias

* mirror and diode branches
xmirror vdda vss pg a b top nbias pd pd_b nbias_ota pd_buf wake pre cowbird_core_mirror
xpnp    a e8 vss cowbird_pnp_array
xres    a b e8 top vbg vss cowbird_res_array

* master sink and hold
xhold   ng pg pd vss cowbird_hold

* error amplifier with offset storage, biased from its own leg, which the
* mirror precharges from the buffer's release to the wake zero
xota    vdda vss a inn out nbias_ota cowbird_ota
xaz     out inn ng a b s1 s1_b s2 s2_b s3 s3_b s4 s4_b vss cowbird_az_switch

* start-up
xstart  vdda vss vbg a b pg ng pd wake settle_b alive pre cowbird_startup

* estimated wire loads between the cells, 0.1 fF per um of route; the
* amplifier and its switch cell abut, so inn and out run about 20 um
cw_a         a         vss 10f
cw_b         b         vss 10f
cw_pg        pg        vss 10f
cw_ng        ng        vss 10f
cw_inn       inn       vss 2f
cw_out       out       vss 2f
cw_vbg       vbg       vss 5f
cw_nbias     nbias     vss 10f
cw_nbias_ota nbias_ota vss 5f
cw_alive     alive     vss 20f

.ends cowbird_bandgap_core
