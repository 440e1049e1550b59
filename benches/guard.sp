* guard: supply guard alone, VDDA and VDDL thresholds and supply current
* ============================================================================
* guard.sp    thresholds and current of the supply guard
* ============================================================================
* Two guards, each loaded with the eight level shifters and the down-shifter
* that it drives: one sees VDDA ramp up and down with VDDL steady, the other
* VDDL with VDDA steady. The ramps take 1 ms, so the release delay adds at
* most about 20 mV to a rising threshold.

.include $ROOT/spice/cowbird_bandgap.spice

.param vdd=3.3 vddl=1.8

.subckt cowbird_guard_load vdda vddl vss pd_guard supply_good
xguard  vdda vddl vss pd_guard supply_good alive_load ready_load cowbird_supply_guard
xgood   vdda vddl vss supply_good good_l cowbird_level_down
xset0   vdda vddl vss vss pd_guard vss      out0 out_b0 cowbird_level_shifter
xset1   vdda vddl vss vss pd_guard vss      out1 out_b1 cowbird_level_shifter
xclear0 vdda vddl vss vss vss      pd_guard out2 out_b2 cowbird_level_shifter
xclear1 vdda vddl vss vss vss      pd_guard out3 out_b3 cowbird_level_shifter
xclear2 vdda vddl vss vss vss      pd_guard out4 out_b4 cowbird_level_shifter
xclear3 vdda vddl vss vss vss      pd_guard out5 out_b5 cowbird_level_shifter
xclear4 vdda vddl vss vss vss      pd_guard out6 out_b6 cowbird_level_shifter
xclear5 vdda vddl vss vss vss      pd_guard out7 out_b7 cowbird_level_shifter
cw_pd_guard pd_guard    vss 30f
cw_good     supply_good vss 5f
.ends cowbird_guard_load

* VDDA ramp with VDDL steady
vdda_a  vdda_a 0 pwl(0 0 1m {vdd} 1.2m {vdd} 2.2m 0)
vddl_a  vddl_a 0 {vddl}
xramp_a vdda_a vddl_a 0 pd_guard_a good_a cowbird_guard_load

* VDDL ramp with VDDA steady
vdda_l  vdda_l 0 {vdd}
vddl_l  vddl_l 0 pwl(0 0 0.2m 0 1m {vddl} 1.2m {vddl} 2m 0)
xramp_l vdda_l vddl_l 0 pd_guard_l good_vddl cowbird_guard_load

.control
save v(vdda_a) v(good_a) v(vddl_l) v(good_vddl) i(vdda_l) i(vddl_l)
tran 100n 2.2m 0 200n
meas tran vdda_rise_v find v(vdda_a) when v(good_a)=1.0 rise=last
meas tran vdda_fall_v find v(vdda_a) when v(good_a)=1.0 fall=last
meas tran vddl_rise_v find v(vddl_l) when v(good_vddl)=1.0 rise=last
meas tran vddl_fall_v find v(vddl_l) when v(good_vddl)=1.0 fall=last
* the steady currents of the guard, its shifters and down-shifter, all idle
meas tran idd avg i(vdda_l) from=1.05m to=1.15m
meas tran iddl avg i(vddl_l) from=1.05m to=1.15m
let idd_ua  = -idd * 1e6
let iddl_ua = -iddl * 1e6
print idd_ua iddl_ua
.endc
.end
