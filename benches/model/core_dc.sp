* core_dc: bandgap core and buffer at their amplify-phase operating point
* ============================================================================
* core_dc.sp    core DC point, ng gain and buffer bandwidth
* ============================================================================
* The core is written out flat with a 0 V source in each diode and leg
* branch, so that the leg currents and the resistors are read at their own
* operating point. A source in series with the amplifier's input cancels
* its systematic offset, so the point is taken with V(A) equal to V(B).
* The inn to B path of 10 MOhm is bench-only, as in the fixed-phase core.

.param vdd=3.3 vddl=1.8

vdda  vdda 0 {vdd}
von   on   0 {vdd}

* ----------------------------------------------------------------------------
* Core in the amplify phase, with ammeters
* ----------------------------------------------------------------------------

xmirror vdda 0 pg leg_a leg_b leg_out nbias 0 on nbias_ota 0 on pre cowbird_core_mirror
vleg_a   leg_a   a   0
vleg_b   leg_b   b   0
vleg_out leg_out top 0

vq1     a   e1  0
xpnp    e1 e8 0 cowbird_pnp_array
vq8     r1_end e8 0
xres    a b r1_end top vbg 0 cowbird_res_array

xhold   ng pg 0 0 cowbird_hold
vtrim   inp a dc 0
xota    vdda 0 inp inn out nbias_ota cowbird_ota
xaz     out inn ng a b 0 on 0 on on 0 on 0 0 cowbird_az_switch
xstart  vdda 0 vbg a b pg ng 0 0 on alive pre cowbird_startup
rinn    inn b 10meg noisy=0

* buffer on the tap, with a source in series for its bandwidth
vfollow vbg buffer_in dc 0 ac 1
xbuf    vdda 0 buffer_in vref nbias 0 on cowbird_buffer
cload   vref 0 2p

* ----------------------------------------------------------------------------
* Core in the zeroing phase, ng from a source, for the gain from ng to vbg
* ----------------------------------------------------------------------------

.include $ROOT/benches/lib/fixed_phase.spice
vng     ng_zero 0 dc 0.65 ac 1
xzero   vdda 0 on 0 on 0 0 on 0 on vbg_zero nbias_zero ng_zero ng_zero core_fixed

.option gmin=1e-15
.nodeset v(ng)=0.65 v(pg)=1.6 v(a)=0.68 v(b)=0.68 v(inn)=0.68 v(out)=0.65 v(vbg)=1.05
.nodeset v(xzero.pg)=1.6 v(xzero.a)=0.68 v(xzero.b)=0.68 v(xzero.inn)=0.68 v(xzero.out)=0.68

.control
set num_threads=1

* operating point, with the trim and ng of the zeroing core set from the
* first pass; values pass between plots as variables
op
let trim_first = v(a) - v(b)
let ng_first   = v(ng)
set trim = "$&trim_first"
set ng_held = "$&ng_first"
alter vtrim dc = $trim
alter vng dc = $ng_held
op
let trim_second = $trim + v(a) - v(b)
set trim = "$&trim_second"
alter vtrim dc = $trim
op
let op_offset_v  = v(a) - v(b)
let op_out_v     = v(out)
let op_ng_v      = v(ng)
let op_vbg_v     = v(vbg)
let op_vref_v    = v(vref)
let op_a_v       = v(a)
let op_b_v       = v(b)
let op_e8_v      = v(e8)
let op_top_v     = v(top)
let op_leg_a_a   = i(vleg_a)
let op_leg_b_a   = i(vleg_b)
let op_leg_out_a = i(vleg_out)
let op_q1_a      = i(vq1)
let op_q8_a      = i(vq8)
print op_offset_v op_out_v op_ng_v op_vbg_v op_vref_v op_a_v op_b_v op_e8_v op_top_v
print op_leg_a_a op_leg_b_a op_leg_out_a op_q1_a op_q8_a
echo "op_trim_v = $trim"
if abs(op_offset_v) > 1e-6
  echo "error: core_dc operating point: |V(A) - V(B)| is 1 uV or more after the trim"
end
if op_out_v < 0.3 or op_out_v > 1.5
  echo "error: core_dc operating point: the OTA output is outside 0.3 to 1.5 V"
end

* gain from ng to vbg with the loop open, and the buffer's bandwidth from
* the tap into 2 pF, in one sweep of the two separate circuits
ac dec 40 10 100meg
let ng_gain = mag(v(vbg_zero))
meas ac ng_gain_vv find ng_gain at=10
let follow = mag(v(vref))
meas ac buffer_f3_hz when follow=0.7071 fall=1
.endc
.end
