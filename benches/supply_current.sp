* supply_current: whole macro, supply current of each block over one auto-zero period
* ============================================================================
* supply_current.sp    supply current of each block of the macro
* ============================================================================

* The stimuli of the tran bench around the split copy of the macro. Each
* block draws from its own source, so the vdda source is left with nothing.

.include $ROOT/spice/cowbird_bandgap.spice
.include $ROOT/benches/lib/split.spice

.param vdd=3.3 vddl=1.8

* supplies and clock
vdda  vdda   0 {vdd}
vddl  vddl   0 {vddl}
vclk  clk_in 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
vpd   pd_in  0 pwl(0 0 10n {vddl} 1.51u {vddl} 1.515u 0)

* pin impedances and loads
rclk  clk_in clk 1k
rpd   pd_in  pd 1k
xdut  vdda vddl 0 clk pd vref ready split_bandgap
cload vref  0 2p
cready ready 0 10f

.options klu
* the tran bench's time-step settings, so that each seed's total equals its
* idd_ua
.control
set num_threads=1
set xtrtol=2
save i(vdda) v(xdut.s4) i(v.xdut.vcontrol) i(v.xdut.vbuffer) i(v.xdut.xcore.vmirror) i(v.xdut.xcore.vota)
+ i(v.xdut.xcore.vstart) i(v.xdut.xcore.vmaster) i(v.xdut.xcore.vleg_a) i(v.xdut.xcore.vleg_b) i(v.xdut.xcore.vleg_o)
tran 10n 120u 0 50n
let idd     = i(vdda)
let s4      = v(xdut.s4)
let control = -i(v.xdut.vcontrol)
let buffer  = -i(v.xdut.vbuffer)
let mirror  = -i(v.xdut.xcore.vmirror)
let ota     = -i(v.xdut.xcore.vota)
let startup = -i(v.xdut.xcore.vstart)
let master  = i(v.xdut.xcore.vmaster)
let leg_a   = i(v.xdut.xcore.vleg_a)
let leg_b   = i(v.xdut.xcore.vleg_b)
let leg_out = i(v.xdut.xcore.vleg_o)
set wr_singlescale
set wr_vecnames
wrdata supply_current.txt idd s4 control buffer mirror ota startup master leg_a leg_b leg_out
.endc
.end
