* tran: whole macro, PD released just after a clock edge, one auto-zero period measured
* ============================================================================
* tran.sp    whole-macro transient at one corner
* ============================================================================

* The tc and line benches run this same deck once per temperature or supply
* through benches/points.py.

.include $ROOT/benches/lib/macro.spice

.param vdd=3.3 vddl=1.8

* PD falls 10 ns after the rising clock edge at 1.5 us, the slowest phase:
* the first edge to see it comes almost a whole period later
vpd   pd_in  0 pwl(0 0 10n {vddl} 1.51u {vddl} 1.515u 0)

* KLU: the same figures in about a fifth less time
.options klu
* largest step 50 ns, a twentieth of the clock period: the same figures as
* 20 ns, with a fifth fewer time points (design review, section 6)
* ngspice cuts trtol from 7 to 1 in a circuit with XSPICE devices; xtrtol=2
* keeps every printed figure with a fifth fewer time points (same section)
.control
set xtrtol=2
save v(vref) i(vdda) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.s4) v(pd) v(xdut.xcore.out) v(xdut.xcore.ng) v(xdut.vbg) v(xdut.xcore.top)
+ v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.alive) v(ready)
tran 10n 120u 0 50n
let vref   = v(vref)
let idd    = i(vdda)
let offset = v(xdut.xcore.a) - v(xdut.xcore.b)
let s4     = v(xdut.s4)
let pd     = v(pd)
let outng  = v(xdut.xcore.out) - v(xdut.xcore.ng)
let vbg    = v(xdut.vbg)
let top    = v(xdut.xcore.top)
let s1     = v(xdut.s1)
let s2     = v(xdut.s2)
let s3     = v(xdut.s3)
let alive  = v(xdut.alive)
let ready  = v(ready)
let ng     = v(xdut.xcore.ng)
set wr_singlescale
set wr_vecnames
wrdata tran.txt vref idd offset s4 pd outng vbg top s1 s2 s3 alive ready ng
.endc
.end
