* ============================================================================
* bandgap.spice    auto-zeroed bandgap reference macro
* ============================================================================

.include bandgap_core.spice
.include control.spice

.subckt bandgap vdda vddl vss clk pd vref ready

* sequencer and level shifters
xcontrol vdda vddl vss clk pd alive ready pd_a pd_a_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b control

* core
xcore    vdda vss pd_a pd_a_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b vbg alive nbias bandgap_core

* output buffer
xbuffer  vdda vss vbg vref nbias pd_a pd_a_b buffer

.ends bandgap
