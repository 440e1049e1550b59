* ============================================================================
* ramp.spice    whole macro powered up by a VDDA ramp with PD low
* ============================================================================
* The including deck sets ramp. PD is pulsed with VDDL up before the ramp,
* because Icarus misses an edge that is already there when it starts.

.include $ROOT/benches/lib/dut.spice

vdda  vdda   0 pwl(0 0 5u 0 {5u + ramp} {vdd})
vddl  vddl   0 {vddl}

* 5 ns edges on the logic pins
vclk  clk_in 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
vpd   pd_in  0 pwl(0 0 0.5u 0 0.505u {vddl} 2u {vddl} 2.005u 0)
