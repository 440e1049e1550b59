* ============================================================================
* cowbird_control.spice    sequencer co-simulation with its level shifters
* ============================================================================

* The sequencer's output port buffer, which the flow places, drives both
* gates, so the chain has no buffer of its own.
.subckt cowbird_make_delay in out vss vddl
xdelay0 in       vss vss vddl vddl delayed0 sky130_fd_sc_hd__dlygate4sd3_1
xdelay1 delayed0 vss vss vddl vddl delayed1 sky130_fd_sc_hd__dlygate4sd3_1
xand    in delayed1 vss vss vddl vddl out sky130_fd_sc_hd__and2_1
.ends cowbird_make_delay

.subckt cowbird_control vdda vddl vss clk pd alive ready pd_a pd_a_b pd_buf pd_buf_b wake settle_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* CLK goes straight to the bridge: a transistor-level receiver on it costs
* about 200 time steps at every edge, five times the run time of the macro.
xalive        vdda vddl vss alive alive_l     cowbird_level_down

* The sequencer is held in reset by PD or by the supply guard. A missing
* VDDA reads as not good here, because the down-shifter's input is then low.
xgood         vdda vddl vss supply_good good_l cowbird_level_down
xreset        pd good_l vss vss vddl vddl pd_l sky130_fd_sc_hd__or2b_1

* Both thresholds are equal so the bridge never passes an unknown clock,
* which Icarus would take as an extra rising edge.
abridge_in    [clk pd_l alive_l] [clk_d pd_d alive_d] bridge_in
.model bridge_in adc_bridge (in_low=0.8 in_high=0.8 rise_delay=1e-10 fall_delay=1e-10)

* ----------------------------------------------------------------------------
* Supply guard
* ----------------------------------------------------------------------------
* While VDDA or VDDL is low, pd_guard holds both power-downs high and wake,
* settle and S1 to S4 low on the VDDA side of the shifters, and the guard
* holds alive and READY at VSS.

xguard        vdda vddl vss pd_guard supply_good alive ready cowbird_supply_guard

* estimated wire loads, 0.1 fF per um: pd_guard runs past all eight
* shifters, supply_good and good_l to the reset gate
cw_pd_guard   pd_guard    vss 30f
cw_good       supply_good vss 5f
cw_good_l     good_l      vss 5f

* ----------------------------------------------------------------------------
* Sequencer RTL
* ----------------------------------------------------------------------------

* Icarus cannot step back in time. d_cosim cuts the analog step back to an
* output change that is later than its delay, and a step cut again after
* that gives a time reversal, so the delay is set to the decks' 20 ns
* maximum step and outputs never cut a step.
asequencer    [clk_d pd_d alive_d] [pd_buffer_d pd_core_d wake_d settle_d s1_d s2_d s3_d s4_d ready_d] sequencer
.model sequencer d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=20e-9)

abridge_out   [pd_buffer_d pd_core_d wake_d settle_d s1_d s2_d s3_d s4_d ready_d]
+             [pd_buffer_x pd_core_x wake_x settle_x s1_x s2_x s3_x s4_x ready_x] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=2e-10 t_fall=2e-10)

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

xbuffer_pd_buf  pd_buffer_x vss vss vddl vddl pd_buffer_l sky130_fd_sc_hd__buf_2
xbuffer_pd_core pd_core_x vss vss vddl vddl pd_core_l sky130_fd_sc_hd__buf_2
xbuffer_wake    wake_x    vss vss vddl vddl wake_l    sky130_fd_sc_hd__buf_2
xbuffer_settle  settle_x  vss vss vddl vddl settle_l  sky130_fd_sc_hd__buf_2
xbuffer_ready   ready_x   vss vss vddl vddl ready     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Make delay
* ----------------------------------------------------------------------------
* A switch opens through one AND gate and closes only after two delay gates
* more, so the plate switches that change over on one clock edge are both
* open for about a nanosecond or more at every corner.

xmake_s1        s1_x      s1_l      vss vddl cowbird_make_delay
xmake_s2        s2_x      s2_l      vss vddl cowbird_make_delay
xmake_s3        s3_x      s3_l      vss vddl cowbird_make_delay
xmake_s4        s4_x      s4_l      vss vddl cowbird_make_delay

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------
* pins: supplies, in, set, clear, out, out_b

xshift_pd_buf vdda vddl vss pd_buffer_l pd_guard vss      pd_buf pd_buf_b cowbird_level_shifter
xshift_pd     vdda vddl vss pd_core_l   pd_guard vss      pd_a   pd_a_b   cowbird_level_shifter
xshift_wake   vdda vddl vss wake_l      vss      pd_guard wake   wake_b   cowbird_level_shifter
xshift_settle vdda vddl vss settle_l    vss      pd_guard settle settle_b cowbird_level_shifter
xshift_s1     vdda vddl vss s1_l        vss      pd_guard s1     s1_b     cowbird_level_shifter
xshift_s2     vdda vddl vss s2_l        vss      pd_guard s2     s2_b     cowbird_level_shifter
xshift_s3     vdda vddl vss s3_l        vss      pd_guard s3     s3_b     cowbird_level_shifter
xshift_s4     vdda vddl vss s4_l        vss      pd_guard s4     s4_b     cowbird_level_shifter

.ends cowbird_control
