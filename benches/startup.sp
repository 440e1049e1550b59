* startup: VDDA ramped with PD low, after a PD pulse with VDDL up
* ============================================================================
* startup.sp    power-up of the whole macro from VDDA
* ============================================================================

.include $ROOT/benches/lib/ramp.spice

.param vdd=3.3 vddl=1.8 ramp=20u

* KLU: the same figures in about a fifth less time
.options klu
* largest step 50 ns, a twentieth of the clock period: the same figures as
* 20 ns, with a fifth fewer time points (design review, section 6)
* ngspice cuts trtol from 7 to 1 in a circuit with XSPICE devices; xtrtol=2
* keeps every printed figure with a fifth fewer time points (same section)
.control
set xtrtol=2
save v(vref) i(vdda) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.s4) v(pd) v(xdut.xcore.out) v(xdut.xcore.ng) v(xdut.vbg) v(xdut.xcore.top) v(ready)
+ v(xdut.s2) v(xdut.s3) v(xdut.alive) v(xdut.xcontrol.supply_good)
tran 10n 180u 0 50n
meas tran ready_end_v find v(ready) at=179u
meas tran ready_rise when v(ready)=0.8 rise=1
let ready_rise_us = ready_rise * 1e6
print ready_rise_us
let vref   = v(vref)
let idd    = i(vdda)
let offset = v(xdut.xcore.a) - v(xdut.xcore.b)
let s4     = v(xdut.s4)
let pd     = v(pd)
let outng  = v(xdut.xcore.out) - v(xdut.xcore.ng)
let vbg    = v(xdut.vbg)
let top    = v(xdut.xcore.top)
let s2     = v(xdut.s2)
let s3     = v(xdut.s3)
let ready  = v(ready)
let ng     = v(xdut.xcore.ng)
let alive  = v(xdut.alive)
let good   = v(xdut.xcontrol.supply_good)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vref idd offset s4 pd outng vbg top s2 s3 ready ng alive good
.endc
.end
