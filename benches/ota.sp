* ============================================================================
* ota.sp    error amplifier gain, gm and zeroing-phase stability
* ============================================================================
* DC gain is taken open loop at 1 Hz. A servo (an ideal follower of out, a DC
* shift and 1 MH) sets each copy's inn at DC, while 1 F ties inn to the AC drive.
.param vdd=3.3 vddl=1.8
.param swing=0.15

vdda vdda 0 {vdd}
vac  drive 0 dc 0 ac 1

* ----------------------------------------------------------------------------
* Input node and bias, one set per copy
* ----------------------------------------------------------------------------
.subckt core_leg a nbias vdda
ileg   vdda a     2.2u
xq     0 0 a      sky130_fd_pr__pnp_05v5_W3p40L3p40
rleg   a 0        570k
ibias  vdda nbias 0.5u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
.ends core_leg

* ----------------------------------------------------------------------------
* Open-loop gain at the zeroing level and at both amplify levels
* ----------------------------------------------------------------------------
xlz  az nbz vdda core_leg
vcur vdda vddz 0
xz   vddz 0 az innz outz nbz cowbird_ota
ez   fbz 0 outz 0 1
lz   fbz innz 1e6
cz   innz drive 1

xlh  ah nbh vdda core_leg
xh   vdda 0 ah innh outh nbh cowbird_ota
eh   fbh 0 outh 0 1
vsh  fbh fbsh dc {swing}
lh   fbsh innh 1e6
ch   innh drive 1

xll  al nbl vdda core_leg
xl   vdda 0 al innl outl nbl cowbird_ota
el   fbl 0 outl 0 1
vsl  fbsl fbl dc {swing}
ll   fbsl innl 1e6
cl   innl drive 1

* ----------------------------------------------------------------------------
* Transconductance, output shorted at AC
* ----------------------------------------------------------------------------
xlg  ag nbg vdda core_leg
xg   vdda 0 ag inng outg nbg cowbird_ota
eg   fbg 0 outg 0 1
lg   fbg inng 1e6
cg   inng drive 1
cog  outg sense 1
vsense sense 0 0

* ----------------------------------------------------------------------------
* Zeroing connection, loop broken at both input gates
* ----------------------------------------------------------------------------
* S1 and S2 closed. S4 is open with ng on A, and B is tied to A. C_os also
* feeds the output back into inp through A, so both inputs are broken and the
* return ratio is taken on their difference.
xls  as nbs vdda core_leg
xs   vdda 0 inpb innb outs nbs cowbird_ota
xsw  outs inns as as as vdda 0 vdda 0 0 vdda 0 vdda 0 cowbird_az_switch
* The break elements are 1 kH and 1 uF, a resonance at 5 Hz. With 1 MH and
* 1 F the admittances span 23 decades at 100 MHz and the solution turns to
* noise above 30 kHz.
lbrkn inns innb 1e3
cbrkn innb drive 1u
lbrkp as inpb 1e3
cbrkp inpb 0 1u

.control
set num_threads=1
save v(az) v(innz) v(outz) v(ah) v(innh) v(outh) v(al) v(innl) v(outl) v(ag) v(inng) v(outg)
save v(as) v(inpb) v(inns) v(innb) v(outs) i(vcur) i(vsense)
op

* operating point
let op_out   = v(outs)
let op_inp   = v(inpb)
let op_inn   = v(innb)
let op_out_z = v(outz)
let op_out_h = v(outh)
let op_out_l = v(outl)
print op_out op_inp op_inn op_out_z op_out_h op_out_l
let iota_ua = i(vcur) * 1e6

let bad = (abs(v(inpb) - v(innb)) ge 1m) + (abs(v(az) - v(innz)) ge 1m) + (abs(v(ag) - v(inng)) ge 1m)
let bad = bad + (v(outs) lt 0.3) + (v(outs) gt 1.5) + (v(outz) lt 0.3) + (v(outz) gt 1.5)
let bad = bad + (v(outh) lt 0.3) + (v(outh) gt 1.5) + (v(outl) lt 0.3) + (v(outl) gt 1.5)

ac dec 20 1 100meg

* gain and gm at 1 Hz
let gz = db(v(outz)[0] / v(innz)[0])
let gh = db(v(outh)[0] / v(innh)[0])
let gl = db(v(outl)[0] / v(innl)[0])
let gm = abs(i(vsense)[0] / v(inng)[0])
let gain_zero_db = gz
let gain_amp_db = (gh + gl - abs(gh - gl)) / 2
let gain_db = (gz + gain_amp_db - abs(gz - gain_amp_db)) / 2
let gm_us = gm * 1e6

* zeroing loop
let tloop = (v(as) - v(inns)) / (v(innb) - v(inpb))
let tmag = db(tloop)
let tph = 180 / pi * ph(tloop)
meas ac zero_ugf_hz when tmag=0 fall=1
meas ac zero_ph find tph when tmag=0 fall=1
let zero_pm_deg = 180 + zero_ph
if zero_pm_deg gt 180
  let zero_pm_deg = zero_pm_deg - 360
end
let zero_ugf_khz = zero_ugf_hz / 1000

let iota_ua = op1.iota_ua
if op1.bad > 0
  echo operating point out of range
  let gain_db = -999
  let zero_pm_deg = -999
end
print gain_db gain_zero_db gain_amp_db gm_us iota_ua zero_pm_deg zero_ugf_khz
.endc
