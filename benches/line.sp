* line: whole macro at one end of the supply range
* ============================================================================
* line.sp    VREF at one analog supply, one transient
* ============================================================================
* benches/points.py runs this deck at vdd=3.0 and vdd=3.6, each in its own
* ngspice process (Icarus, which runs the sequencer, loads only once into a
* process), and benches/post/line.py takes the difference.

.include $ROOT/benches/lib/macro.spice

.param vdd=3.3 vddl=1.8

vpd   pd_in  0 pwl(0 0 10n {vddl} 2u {vddl} 2.005u 0)

.control
save v(vref) v(xdut.s4)
tran 10n 110u 0 20n
let vref = v(vref)
let s4   = v(xdut.s4)
set wr_singlescale
set wr_vecnames
wrdata line.txt vref s4
.endc
.end
