* ============================================================================
* ota.sp    error amplifier gain and gm in the core
* ============================================================================
* The error amplifier sits in the bandgap core held in one phase
* (benches/lib/ota_phase.spice): its nbias comes from the core mirror, its
* input from A and from B through C_os, and it drives the switches, C_os and
* C_hold as in the macro. Each copy's loop is closed, and a source in series
* with inp drives it at AC; the gain is the output over the differential
* input at 1 mHz, where every capacitor of the output node is open:
*   gain = v(out) / (v(inp) - v(inn))
* amplify phase: S3 and S4 closed, out on ng (C_hold and the native sink);
* zeroing phase: S1 and S2 closed, out on inn, ng held at the amplify level.
* The sink margin and folded-branch current are probed on the devices in
* benches/ota_margin.sp, which needs the schematic (`make ota-margin`).
* gain_db is the lower of the two. gm is taken on a third amplify copy whose
* ng is shorted to ground at AC through 1 F and a 0 V sense source.
*
* The gain is the amplifier's at a fixed bias. In the amplify phase ng moves
* the core mirror and so the amplifier's own nbias; with mismatch that second
* path moves the output as much as the input does (the ratio swung from 57
* to 98 dB over 16 samples at 125 C), although in the macro ng, and so
* nbias, is the same in both phases of a period. So the amplify copy takes
* its nbias from a copy that no source drives at AC (xquiet), which also
* holds ng of the zeroing copy. Every copy has the same operating point.
*
* The bench stores no offset on C_os (inn sits on B through 10 MOhm), so
* A - B of the amplify copies carries the amplifier's own offset, up to
* 6 mV in 16 samples at 125 C. The operating-point check allows 10 mV, which
* still catches an open or railed loop, and asks for both outputs within
* 0.3 to 1.5 V.
.include $ROOT/benches/lib/ota_phase.spice

.param vdd=3.3 vddl=1.8

vdda  vdda 0 {vdd}
von   on   0 {vdd}

* quiet copy in the amplify phase: nbias and ng for the others, no AC drive
xquiet vdda vdda 0 0 on 0 on on 0 on 0 vbg_q nbias_q nbias_q ng_q ng_q core_ota inject=0

* amplify phase, its OTA supplied through vcur and biased from xquiet
vcur  vdda vota 0
xamp  vdda vota 0 0 on 0 on on 0 on 0 vbg nbias nbias_q ng ng core_ota inject=1

* zeroing phase, ng held at the amplify level of xquiet, no DC path on inn
xzero vdda vdda 0 on 0 on 0 0 on 0 on vbg_z nbias_z nbias_z ng_z ng_q core_ota inject=1 rinn=1e15

* transconductance, amplify phase with ng shorted at AC
xgm   vdda vdda 0 0 on 0 on on 0 on 0 vbg_g nbias_g nbias_g ng_g ng_g core_ota inject=1
cgm   ng_g sense 1
vsense sense 0 0

* operating point near the one that the whole-macro transient settles to
.option gmin=1e-15
.nodeset v(ng)=0.65 v(xamp.pg)=1.6 v(xamp.a)=0.68 v(xamp.b)=0.68 v(xamp.inn)=0.68 v(xamp.out)=0.65 v(vbg)=1.05
.nodeset v(ng_q)=0.65 v(xquiet.pg)=1.6 v(xquiet.a)=0.68 v(xquiet.b)=0.68 v(xquiet.inn)=0.68 v(xquiet.out)=0.65 v(vbg_q)=1.05
.nodeset v(xzero.pg)=1.6 v(xzero.a)=0.68 v(xzero.b)=0.68 v(xzero.inn)=0.68 v(xzero.out)=0.68 v(vbg_z)=1.05
.nodeset v(ng_g)=0.65 v(xgm.pg)=1.6 v(xgm.a)=0.68 v(xgm.b)=0.68 v(xgm.inn)=0.68 v(xgm.out)=0.65 v(vbg_g)=1.05

.control
set num_threads=1
save v(xamp.a) v(xamp.b) v(xamp.inp) v(xamp.inn) v(xamp.out) v(xzero.a) v(xzero.inp) v(xzero.inn) v(xzero.out)
save v(xgm.a) v(xgm.b) v(xgm.inp) v(xgm.inn) v(xgm.out) i(vcur) i(vsense)
op

* operating point of each phase
let amp_offset_mv = (v(xamp.a) - v(xamp.b)) * 1e3
let amp_out_v     = v(xamp.out)
let zero_out_v    = v(xzero.out)
let gm_offset_mv  = (v(xgm.a) - v(xgm.b)) * 1e3
let iota_ua       = i(vcur) * 1e6

print amp_offset_mv gm_offset_mv amp_out_v zero_out_v iota_ua

let bad = (abs(amp_offset_mv) ge 10) + (abs(gm_offset_mv) ge 10)
let bad = bad + (amp_out_v lt 0.3) + (amp_out_v gt 1.5) + (zero_out_v lt 0.3) + (zero_out_v gt 1.5)

ac dec 5 1m 10

* gain and gm at 1 mHz
let gain_amp_db  = db(v(xamp.out)[0] / (v(xamp.inp)[0] - v(xamp.inn)[0]))
let gain_zero_db = db(v(xzero.out)[0] / (v(xzero.inp)[0] - v(xzero.inn)[0]))
let gain_db = (gain_amp_db + gain_zero_db - abs(gain_amp_db - gain_zero_db)) / 2
let gm_us = abs(i(vsense)[0] / (v(xgm.inp)[0] - v(xgm.inn)[0])) * 1e6

let iota_ua        = op1.iota_ua
let amp_out_v      = op1.amp_out_v
let zero_out_v     = op1.zero_out_v
* an operating point out of range fails the row with -999; the gains of the
* two phases are still printed as measured
if op1.bad > 0
  echo "operating point out of range: |V(A) - V(B)| is 10 mV or more, or an output is outside 0.3 to 1.5 V"
  let gain_db = -999
end
print gain_db gain_amp_db gain_zero_db gm_us iota_ua amp_out_v zero_out_v
.endc
.end
