* first_wake: VDDA ramped with PD high, then the first PD release
* ============================================================================
* first_wake.sp    first wake after power-up with PD held high
* ============================================================================

.include $ROOT/benches/lib/dut.spice

.param vdd=3.3 vddl=1.8

* VDDL and PD up first, as the ports table asks, then VDDA from 0 in 1 us.
* PD falls 10 ns after the rising clock edge at 42.5 us, 40 us after the
* ramp, the slowest phase. PD rises after time zero, because Icarus misses
* an edge that is already there when its processes start.
vdda  vdda   0 pwl(0 0 1u 0 2u {vdd})
vddl  vddl   0 {vddl}

* clock and PD from logic drivers on VDDL, 5 ns edges at their inputs
vclk_src clk_src 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
vpd_src  pd_src  0 pwl(0 0 0.5u 0 0.505u {vddl} 42.51u {vddl} 42.515u 0)
xdrive_clk clk_src 0 0 vddl vddl clk_in sky130_fd_sc_hd__buf_2
xdrive_pd  pd_src  0 0 vddl vddl pd_in  sky130_fd_sc_hd__buf_2

* KLU: the same figures in about a fifth less time
.options klu
* largest step 50 ns, a twentieth of the clock period: the same figures as
* 20 ns, with a fifth fewer time points (design review, section 6)
* ngspice cuts trtol from 7 to 1 in a circuit with XSPICE devices; xtrtol=2
* keeps every printed figure with a fifth fewer time points (same section)
.control
set xtrtol=2
save v(vref) i(vdda) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.s4) v(pd) v(xdut.xcore.out) v(xdut.xcore.ng) v(xdut.vbg) v(xdut.xcore.top)
+ v(xdut.s2) v(xdut.s3) v(xdut.alive) v(ready)
tran 10n 162u 0 50n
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
let alive  = v(xdut.alive)
let ready  = v(ready)
let ng     = v(xdut.xcore.ng)
set wr_singlescale
set wr_vecnames
wrdata first_wake.txt vref idd offset s4 pd outng vbg top s2 s3 alive ready ng
.endc
.end
