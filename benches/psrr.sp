* psrr: supply rejection at VREF in the amplify phase
* ============================================================================
* psrr.sp    .ac from VDDA to VREF in the amplify phase
* ============================================================================

.include $ROOT/benches/lib/fixed_phase.spice

.param vdd=3.3 vddl=1.8

vdda  vdda 0 dc {vdd} ac 1
von   on   0 {vdd}

* amplify phase: S3 and S4 closed
xamp  vdda 0 0 on 0 on on 0 on 0 vbg nbias ng ng core_fixed
xbuf  vdda 0 vbg vref nbias 0 on cowbird_buffer
cload vref 0 2p

* operating point near the one that the whole-macro transient settles to
.option gmin=1e-15
.nodeset v(ng)=0.65 v(xamp.pg)=1.6 v(xamp.a)=0.68 v(xamp.b)=0.68 v(xamp.inn)=0.68 v(xamp.out)=0.65 v(vbg)=1.05

.control
save v(vref) v(xamp.a) v(xamp.b) v(xamp.out)
op
let amp_offset_mv = (v(xamp.a) - v(xamp.b)) * 1e3
let amp_out_v     = v(xamp.out)
print amp_offset_mv amp_out_v
if abs(amp_offset_mv) > 1
  echo "error: psrr operating point: |V(A) - V(B)| is 1 mV or more"
end
if amp_out_v < 0.3 or amp_out_v > 1.5
  echo "error: psrr operating point: the OTA output is outside 0.3 to 1.5 V"
end

ac dec 20 10 10meg
let rejection = -db(v(vref))
meas ac psrr_db find rejection at=1meg
meas ac psrr_dc_db find rejection at=10
.endc
.end
