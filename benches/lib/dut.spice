* ============================================================================
* dut.spice    the whole macro with its pin impedances and next-stage loads
* ============================================================================
* The including deck or library drives vdda, vddl, clk_in and pd_in.

.include $ROOT/spice/cowbird_bandgap.spice

* 1 kOhm source impedance on the logic pins
rclk  clk_in clk 1k
rpd   pd_in  pd 1k

xdut  vdda vddl 0 clk pd vref ready cowbird_bandgap

* DAC load
cload vref 0 2p
* READY's next stage: a logic input and about 50 um of route, estimated
cready ready 0 10f
