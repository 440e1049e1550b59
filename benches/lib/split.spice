* ============================================================================
* split.spice    the macro with an ammeter on each block's supply
* ============================================================================
* Bench-only copies of cowbird_bandgap and cowbird_bandgap_core in which
* every block that draws from VDDA has a supply source of its own, and the
* mirror's four leg outputs run through zero-volt sources. Zero-volt sources
* in series with the VDDA pins stopped 6 of 16 seeds with a time step too
* small at clock edges, so the blocks get their own sources at {vdd}. The instances keep the order of the product netlists, because
* the mismatch draws follow device order: a seed then draws the same
* devices as in the tran bench. Keep both in step with spice/.

.subckt split_core vdda vss pd pd_b pd_buf wake settle_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b vbg alive nbias

* mirror and diode branches
xmirror vdda_mirror vss pg_m a_m b_m top_m nbias pd pd_b nbias_ota pd_buf wake pre cowbird_core_mirror
xpnp    a e8 vss cowbird_pnp_array
xres    a b e8 top vbg vss cowbird_res_array

* master sink and hold
xhold   ng pg pd vss cowbird_hold

* error amplifier with offset storage, on its own bias leg
xota    vdda_ota vss a inn out nbias_ota cowbird_ota
xaz     out inn ng a b s1 s1_b s2 s2_b s3 s3_b s4 s4_b vss cowbird_az_switch

* start-up
xstart  vdda_start vss vbg a b pg ng pd wake settle_b alive pre cowbird_startup

* supplies and ammeters
vmirror vdda_mirror vss {vdd}
vota    vdda_ota    vss {vdd}
vstart  vdda_start  vss {vdd}
vmaster pg_m  pg          0
vleg_a  a_m   a           0
vleg_b  b_m   b           0
vleg_o  top_m top         0

* estimated wire loads, as in the product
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

.ends split_core

.subckt split_bandgap vdda vddl vss clk pd vref ready

xcontrol vdda_control vddl vss clk pd alive ready pd_a pd_a_b pd_buf pd_buf_b wake settle_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b
+        cowbird_control
xcore    vdda vss pd_a pd_a_b pd_buf wake settle_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b vbg alive nbias split_core
xbuffer  vdda_buffer vss vbg vref nbias pd_buf pd_buf_b cowbird_buffer

* supplies
vcontrol vdda_control vss {vdd}
vbuffer  vdda_buffer  vss {vdd}

* estimated wire loads, as in the product
cw_vbg    vbg    vss 10f
cw_nbias  nbias  vss 20f
cw_pd_a   pd_a   vss 20f
cw_pd_a_b pd_a_b vss 20f
cw_pd_buf pd_buf vss 20f
cw_pd_buf_b pd_buf_b vss 20f
cw_wake   wake   vss 20f
cw_settle settle_b vss 20f
cw_s1     s1     vss 20f
cw_s1_b   s1_b   vss 20f
cw_s2     s2     vss 20f
cw_s2_b   s2_b   vss 20f
cw_s3     s3     vss 20f
cw_s3_b   s3_b   vss 20f
cw_s4     s4     vss 20f
cw_s4_b   s4_b   vss 20f

.ends split_bandgap
