* share: VREF at the amplify-phase operating point
* ============================================================================
* share.sp    amplify-phase VREF for the mismatch shares
* ============================================================================

.include $ROOT/benches/lib/fixed_phase.spice

.param vdd=3.3 vddl=1.8

vdda  vdda 0 {vdd}
von   on   0 {vdd}

* amplify phase: S3 and S4 closed
xamp  vdda 0 0 on 0 on on 0 on 0 vbg nbias ng ng core_fixed
xbuf  vdda 0 vbg vref nbias 0 on cowbird_buffer
cload vref 0 2p

.option gmin=1e-15
.nodeset v(ng)=0.65 v(xamp.pg)=1.6 v(xamp.a)=0.68 v(xamp.b)=0.68 v(xamp.inn)=0.68 v(xamp.out)=0.65 v(vbg)=1.05

.control
save v(vref) v(vbg) v(xamp.a) v(xamp.b)
op
let vref_v = v(vref)
let vbg_v  = v(vbg)
let amp_offset_mv = (v(xamp.a) - v(xamp.b)) * 1e3
print vref_v vbg_v amp_offset_mv
.endc
.end
