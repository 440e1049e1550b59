* ============================================================================
* macro.spice    supplies, clock and load around the whole macro
* ============================================================================
* The including deck drives pd_in. It raises PD after time zero, because
* Icarus misses an edge that is already there when its processes start.

.include $ROOT/spice/cowbird_bandgap.spice

vdda  vdda   0 {vdd}
vddl  vddl   0 {vddl}

* 1 kOhm and 5 ns edges on the logic pins
vclk  clk_in 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
rclk  clk_in clk 1k
rpd   pd_in  pd 1k

xdut  vdda vddl 0 clk pd vref ready cowbird_bandgap

* DAC load
cload vref 0 2p
* READY's next stage: a logic input and about 50 um of route, estimated
cready ready 0 10f
