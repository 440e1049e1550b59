* deadband: V(A) - V(B) against forced core current at three temperatures
* ============================================================================
* deadband.sp    dead band of the core below half its current
* ============================================================================
* A bench current source takes the place of the master sink, and the sweep
* runs from 0 to 120 % of the nominal 8 uA master current.

.param vdd=3.3 vddl=1.8

vdda    vdda 0 {vdd}
xmirror vdda 0 pg a b top nbias 0 vdda nbias_ota 0 vdda pre cowbird_core_mirror
xpnp    a e8 0 cowbird_pnp_array
xres    a b e8 top vbg 0 cowbird_res_array
iforce  pg 0 dc 0

.control
save v(a) v(b) v(vbg) i(vdda)
foreach point -40 27 125
  set temp = $point
  dc iforce 0 9.6u 0.08u
  let diff   = (v(a) - v(b)) * 1e3
  let margin = v(vbg) - v(a)
  meas dc ab_at_25pct_mv  find diff at=2u
  meas dc ab_at_50pct_mv  find diff at=4u
  meas dc ab_at_75pct_mv  find diff at=6u
  meas dc ab_at_100pct_mv find diff at=8u
  meas dc alive_at_ua     when margin=0 rise=1
  let alive_at_pct = alive_at_ua / 8u * 100
  echo "temperature = $point"
  print alive_at_pct
end
.endc
.end
