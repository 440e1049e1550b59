* startup: VDDA ramped with PD low, after a PD pulse with VDDL up
* ============================================================================
* startup.sp    power-up of the whole macro from VDDA
* ============================================================================

.include $ROOT/spice/cowbird_bandgap.spice

.param vdd=3.3 vddl=1.8 ramp=20u

vdda  vdda   0 pwl(0 0 5u 0 {5u + ramp} {vdd})
vddl  vddl   0 {vddl}
vclk  clk_in 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
rclk  clk_in clk 1k
vpd   pd_in  0 pwl(0 0 0.5u 0 0.505u {vddl} 2u {vddl} 2.005u 0)
rpd   pd_in  pd 1k

xdut  vdda vddl 0 clk pd vref ready cowbird_bandgap

* DAC load
cload vref 0 2p
* READY's next stage: a logic input and about 50 um of route, estimated
cready ready 0 10f

* KLU: the same figures in about a fifth less time
.options klu
* largest step 50 ns, a twentieth of the clock period: the same figures as
* 20 ns, with a fifth fewer time points (design review, section 6)
.control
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
