* ramp_1ms: VDDA ramped from 0 in 1 ms with PD low
* ============================================================================
* ramp_1ms.sp    power-up on a 1 ms VDDA ramp
* ============================================================================

.include $ROOT/benches/lib/ramp.spice

.param vdd=3.3 vddl=1.8 ramp=1m

* KLU: the same figures in about a fifth less time
.options klu
* largest step 50 ns, a twentieth of the clock period: the same figures as
* 20 ns, with a fifth fewer time points (design review, section 6)
* ngspice cuts trtol from 7 to 1 in a circuit with XSPICE devices; xtrtol=2
* keeps every printed figure with a fifth fewer time points (same section)
.control
set xtrtol=2
save v(vdda) v(vref) i(vdda) v(ready) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.alive)
+ v(xdut.xcontrol.supply_good)
tran 10n 1095u 0 50n
let vdda  = v(vdda)
let vref  = v(vref)
let idd   = i(vdda)
let ready = v(ready)
let s1    = v(xdut.s1)
let s2    = v(xdut.s2)
let s3    = v(xdut.s3)
let s4    = v(xdut.s4)
let alive = v(xdut.alive)
let good  = v(xdut.xcontrol.supply_good)
set wr_singlescale
set wr_vecnames
wrdata ramp_1ms.txt vdda vref idd ready s1 s2 s3 s4 alive good
.endc
.end
