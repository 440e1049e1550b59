* stab: loop gain of the reference loop, the zeroing connection and the buffer
* ============================================================================
* stab.sp    phase margins from .ac in fixed phases
* ============================================================================
* The error amplifier's loop gains come from a source in series with its
* input gate, so no load is moved: T = -(return - inn) / (drive - inn).
* The buffer's feedback is inside its cell, so its loop gain is taken from
* the closed loop, T = H / (1 - H) with H = out / source, where the source
* reaches the input through 510 kOhm, the Thevenin resistance of the tap.

.include $ROOT/benches/lib/fixed_phase.spice

.param vdd=3.3 vddl=1.8

vdda  vdda 0 {vdd}
von   on   0 {vdd}

* amplify phase: S3 and S4 closed
xamp  vdda 0 0 on 0 on on 0 on 0 vbg nbias ng ng core_fixed inject=1

* zeroing phase: S1 and S2 closed, ng held at the amplify level
xzero vdda 0 on 0 on 0 0 on 0 on vbg_zero nbias_zero ng_zero ng core_fixed inject=1

* buffer into the DAC load, biased from the zeroing-phase core, whose
* injection does not reach its bias
vbuf  buffer_src 0 dc 1.05 ac 1
rtap  buffer_src buffer_in 510k
xbuf  vdda 0 buffer_in vref nbias_zero 0 vdda cowbird_buffer
cload vref 0 2p

* operating point near the one that the whole-macro transient settles to
.option gmin=1e-15
.nodeset v(ng)=0.65 v(xamp.pg)=1.6 v(xamp.a)=0.68 v(xamp.b)=0.68 v(xamp.inn)=0.68 v(xamp.out)=0.65 v(vbg)=1.05
.nodeset v(xzero.pg)=1.6 v(xzero.a)=0.68 v(xzero.b)=0.68 v(xzero.inn)=0.68 v(xzero.out)=0.68 v(vbg_zero)=1.05

.control
save all
op
let amp_offset_mv  = (v(xamp.a) - v(xamp.b)) * 1e3
let amp_out_v      = v(xamp.out)
let zero_offset_mv = (v(xzero.a) - v(xzero.b)) * 1e3
let zero_out_v     = v(xzero.out)
print amp_offset_mv amp_out_v zero_offset_mv zero_out_v
if abs(amp_offset_mv) > 1 or abs(zero_offset_mv) > 1
  echo "error: stab operating point: |V(A) - V(B)| is 1 mV or more"
end
if amp_out_v < 0.3 or amp_out_v > 1.5 or zero_out_v < 0.3 or zero_out_v > 1.5
  echo "error: stab operating point: the OTA output is outside 0.3 to 1.5 V"
end

ac dec 40 0.01 100meg
let loop   = -(v(xamp.a) - v(xamp.inn)) / (v(xamp.inp) - v(xamp.inn))
let zero   = -(v(xzero.a) - v(xzero.inn)) / (v(xzero.inp) - v(xzero.inn))
let follow = v(vref) / (v(buffer_src) - v(vref))
let loop_db     = db(loop)
let loop_phase  = 180 / pi * cph(loop)
let zero_db     = db(zero)
let zero_phase  = 180 / pi * cph(zero)
let follow_db    = db(follow)
let follow_phase = 180 / pi * cph(follow)
meas ac loop_ugf   when loop_db=0 fall=1
meas ac loop_at    find loop_phase at=loop_ugf
meas ac zero_ugf   when zero_db=0 fall=1
meas ac zero_at    find zero_phase at=zero_ugf
meas ac buffer_ugf when follow_db=0 fall=1
meas ac buffer_at  find follow_phase at=buffer_ugf
* phase at crossover folded into -180 to 180 deg, as the continuous phase
* may start a whole turn away at the lowest frequency
let loop_pm_deg   = 180 + loop_at - 360 * floor((loop_at + 180) / 360)
let zero_pm_deg   = 180 + zero_at - 360 * floor((zero_at + 180) / 360)
let buffer_pm_deg = 180 + buffer_at - 360 * floor((buffer_at + 180) / 360)
let loop_ugf_khz   = loop_ugf / 1e3
let zero_ugf_khz   = zero_ugf / 1e3
let buffer_ugf_khz = buffer_ugf / 1e3
print loop_pm_deg zero_pm_deg buffer_pm_deg loop_ugf_khz zero_ugf_khz buffer_ugf_khz

* loop gains for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata stab.txt loop_db loop_phase zero_db zero_phase follow_db follow_phase
.endc
.end
