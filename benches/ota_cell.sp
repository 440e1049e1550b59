* ============================================================================
* ota_cell.sp    error amplifier alone: DC gain at the zeroing level
* ============================================================================
* The cell alone, as drawn or as extracted: nbias from a 0.55 uA source (the
* core's bias leg at tt) into a diode of the core's nbias size, inp on a
* diode-connected pnp at the core's leg current (VBE, 0.80 V at -40 C to
* 0.49 V at 125 C), and out fed back to inn at DC through 1 MH while 1 F
* ties inn to the AC drive, so the output rests at the input level as in
* the zeroing phase. gain_db is the gain at 1 Hz. The bench uses only kit
* devices besides the cell, and ideal sources for the bias.
.param vdd=3.3 vddl=1.8

vdda  vdda 0 {vdd}
vac   drive 0 dc 0 ac 1

ileg  vdda inp 2.2u
xq    0 0 inp sky130_fd_pr__pnp_05v5_W3p40L3p40
rleg  inp 0 570k
ibias vdda nbias 0.55u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

vcur  vdda vota 0
xota  vota 0 inp inn out nbias cowbird_ota
eout  fb 0 out 0 1
lfb   fb inn 1e6
cin   inn drive 1
cout  out 0 5p

.control
set num_threads=1
save v(inp) v(inn) v(out) i(vcur)
op
let out_v   = v(out)
let in_v    = v(inp)
let iota_ua = i(vcur) * 1e6
let bad = (abs(v(out) - v(inp)) ge 1m) + (v(out) lt 0.3) + (v(out) gt 1.5)
print out_v in_v iota_ua
ac dec 10 1 10meg
let gain_db = db(v(out)[0] / v(inn)[0])
meas ac ugf_hz when vdb(out)=0 fall=1
let ugf_khz = ugf_hz / 1e3
let iota_ua = op1.iota_ua
if op1.bad > 0
  echo "operating point out of range: out is not at the input level or is outside 0.3 to 1.5 V"
  let gain_db = -999
end
print gain_db ugf_khz iota_ua
.endc
.end
