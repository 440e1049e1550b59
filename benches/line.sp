* line: whole macro at both ends of the supply range
* ============================================================================
* line.sp    VREF change from 3.0 to 3.6 V
* ============================================================================

.include $ROOT/benches/lib/macro.spice

.param vdd=3.3 vddl=1.8

vpd   pd_in  0 pwl(0 0 10n {vddl} 2u {vddl} 2.005u 0)

.control
save v(vref) v(xdut.s4)
set wr_singlescale
set wr_vecnames

alter vdda dc=3.0
tran 10n 110u 0 20n
let vref = v(vref)
let s4   = v(xdut.s4)
wrdata line_low.txt vref s4

alter vdda dc=3.6
tran 10n 110u 0 20n
let vref = v(vref)
let s4   = v(xdut.s4)
wrdata line_high.txt vref s4
.endc
.end
