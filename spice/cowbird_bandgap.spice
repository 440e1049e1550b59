* ============================================================================
* cowbird_bandgap.spice    auto-zeroed bandgap reference macro
* ============================================================================

.include cowbird_bandgap_core.spice
.include cowbird_control.spice

.subckt cowbird_bandgap vdda vddl vss clk pd vref ready

* sequencer and level shifters
xcontrol vdda vddl vss clk pd alive ready pd_a pd_a_b pd_buf pd_buf_b wake settle_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b
+        cowbird_control

* core
xcore    vdda vss pd_a pd_a_b pd_buf wake settle_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b vbg alive nbias cowbird_bandgap_core

* output buffer, released with the core
xbuffer  vdda vss vbg vref nbias pd_buf pd_buf_b cowbird_buffer

* estimated wire loads from the control block to the core and buffer, and
* from the core to the buffer, 0.1 fF per um of route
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

.ends cowbird_bandgap
