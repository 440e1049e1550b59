* core_az: bandgap core and buffer from power-down through two auto-zero periods
* ============================================================================
* core_az.sp    core wake-up, offset storage and ripple
* ============================================================================
* The phases come from PWL sources at the logic level, which
* benches/model/run.py places below, through the core's own level
* shifters. PD rises again for the last 3 us.

.include $ROOT/spice/cowbird_bandgap_core.spice

.param vdd=3.3 vddl=1.8

vdda  vdda 0 {vdd}
vddl  vddl 0 {vddl}

* ----------------------------------------------------------------------------
* Level shifters, core, buffer and load
* ----------------------------------------------------------------------------

xshift_pd_buf vdda vddl 0 pd_buffer_l 0 0 pd_buf pd_buf_b cowbird_level_shifter
xshift_pd     vdda vddl 0 pd_core_l   0 0 pd_a   pd_a_b   cowbird_level_shifter
xshift_wake   vdda vddl 0 wake_l      0 0 wake   wake_b   cowbird_level_shifter
xshift_settle vdda vddl 0 settle_l    0 0 settle settle_b cowbird_level_shifter
xshift_s1     vdda vddl 0 s1_l        0 0 s1     s1_b     cowbird_level_shifter
xshift_s2     vdda vddl 0 s2_l        0 0 s2     s2_b     cowbird_level_shifter
xshift_s3     vdda vddl 0 s3_l        0 0 s3     s3_b     cowbird_level_shifter
xshift_s4     vdda vddl 0 s4_l        0 0 s4     s4_b     cowbird_level_shifter

xalive  vdda vddl 0 alive alive_l cowbird_level_down
xcore   vdda 0 pd_a pd_a_b pd_buf wake settle_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b vbg alive nbias cowbird_bandgap_core
xbuffer vdda 0 vbg vref nbias pd_buf pd_buf_b cowbird_buffer
cload   vref 0 2p

* wire loads of the top level, as in the macro
cw_vbg      vbg      0 10f
cw_nbias    nbias    0 20f
cw_pd_a     pd_a     0 20f
cw_pd_a_b   pd_a_b   0 20f
cw_pd_buf   pd_buf   0 20f
cw_pd_buf_b pd_buf_b 0 20f
cw_wake     wake     0 20f
cw_settle   settle_b 0 20f
cw_s1       s1       0 20f
cw_s1_b     s1_b     0 20f
cw_s2       s2       0 20f
cw_s2_b     s2_b     0 20f
cw_s3       s3       0 20f
cw_s3_b     s3_b     0 20f
cw_s4       s4       0 20f
cw_s4_b     s4_b     0 20f

* ----------------------------------------------------------------------------
* Phase sources
* ----------------------------------------------------------------------------

* KLU: the same figures in about a fifth less time
.options klu
.control
save v(vbg) v(vref) v(xcore.a) v(xcore.b) v(xcore.ng) v(alive) v(pd_a) v(pd_buf) v(s1) v(s4)
tran 10n 115u 0 20n
let vbg     = v(vbg)
let vref    = v(vref)
let offset  = v(xcore.a) - v(xcore.b)
let ng      = v(xcore.ng)
let alive   = v(alive)
let pd_core = v(pd_a)
let pd_buf  = v(pd_buf)
let s1      = v(s1)
let s4      = v(s4)
set wr_singlescale
set wr_vecnames
wrdata core_az.txt vbg vref offset ng alive pd_core pd_buf s1 s4
.endc
.end
