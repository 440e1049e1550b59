* ============================================================================
* macro.spice    supplies and clock around the whole macro
* ============================================================================
* The including deck drives pd_in. It raises PD after time zero, because
* Icarus misses an edge that is already there when its processes start.

.include $ROOT/benches/lib/dut.spice

vdda  vdda   0 {vdd}
vddl  vddl   0 {vddl}

* 5 ns edges on the clock
vclk  clk_in 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
