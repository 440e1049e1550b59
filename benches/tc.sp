* tc: whole macro at one temperature of the -40 to 125 C sweep
* ============================================================================
* tc.sp    VREF at one temperature, one transient
* ============================================================================
* benches/points.py runs this deck once per temperature, each in its own
* ngspice process (Icarus, which runs the sequencer, loads only once into a
* process), and benches/post/tc.py takes the box method over the runs.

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
wrdata tc.txt vref s4
.endc
.end
