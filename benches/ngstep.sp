* ngstep: gain from the held gate ng to the tap, loop open
* ============================================================================
* ngstep.sp    sensitivity of VREF to charge on ng
* ============================================================================
* In the zeroing phase S4 is open, so a source on ng sweeps the open-loop
* transfer. A charge Q on C_hold then moves the tap by gain x Q / C_hold
* until the loop closes again.

.include $ROOT/benches/lib/fixed_phase.spice

.param vdd=3.3 vddl=1.8

vdda  vdda 0 {vdd}
von   on   0 {vdd}
vng   ng   0 dc 0.65

* zeroing phase: S1 and S2 closed, ng from the bench source
xzero vdda 0 on 0 on 0 0 on 0 on vbg nbias ng ng core_fixed

* C_hold alone, for its value at this corner
xhold hold_top 0 0 0 cowbird_hold
vhold hold_top 0 dc 0 ac 1

.option gmin=1e-15

.control
dc vng 0.45 0.85 0.5m
let gain = deriv(v(vbg))
meas dc ng_at_vref find v(ng) when v(vbg)=1.05
meas dc ng_gain find gain when v(vbg)=1.05
ac lin 1 1meg 1meg
let chold_pf = abs(i(vhold)) / (2 * pi * 1e6) * 1e12
set chold = $&chold_pf
let mv_per_fc = $&dc1.ng_gain * 1e-15 / ($chold * 1e-12) * 1e3
print chold_pf mv_per_fc
.endc
.end
