* supply_dip: VDDL drops to 0 for 10 us while the macro runs
* ============================================================================
* supply_dip.sp    supply order: VDDL dip on the running macro
* ============================================================================

.include $ROOT/benches/lib/dut.spice

.param vdd=3.3 vddl=1.8

vdda  vdda   0 {vdd}
vddl  vddl   0 pwl(0 {vddl} 40u {vddl} 41u 0 51u 0 52u {vddl})

* The clock comes from the bench and runs through the dip.
vclk  clk_in 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
vpd   pd_in  0 pwl(0 0 10n {vddl} 2u {vddl} 2.005u 0)

* KLU: the same figures in about a fifth less time
.options klu
* largest step 50 ns, a twentieth of the clock period: the same figures as
* 20 ns, with a fifth fewer time points (design review, section 6)
* ngspice cuts trtol from 7 to 1 in a circuit with XSPICE devices; xtrtol=2
* keeps every printed figure with a fifth fewer time points (same section)
.control
set xtrtol=2
save v(vdda) v(vddl) v(vref) i(vdda) v(ready) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.alive)
+ v(xdut.xcontrol.supply_good)
tran 10n 150u 0 50n
let vdda  = v(vdda)
let vddl  = v(vddl)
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
wrdata supply_dip.txt vdda vddl vref idd ready s1 s2 s3 s4 alive good
.endc
.end
