* ============================================================================
* cowbird_bandgap.spice    auto-zeroed bandgap reference macro
* ============================================================================

.include cowbird_bandgap_core.spice
.include cowbird_control.spice

.subckt cowbird_bandgap vdda vddl vss clk pd vref ready

* sequencer and level shifters
xcontrol vdda vddl vss clk pd alive ready pd_a pd_a_b wake settle_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b cowbird_control

* core
xcore    vdda vss pd_a pd_a_b wake settle_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b vbg alive nbias cowbird_bandgap_core

* output buffer
xbuffer  vdda vss vbg vref nbias pd_a pd_a_b cowbird_buffer

.ends cowbird_bandgap
