* loopstep: reference loop's step response against its phase margin
* ============================================================================
* loopstep.sp    closed-loop step of the amplify-phase core
* ============================================================================
* A 1 mV step in series with the amplifier's input moves the point where
* the loop balances A against B. The tap follows through the closed loop,
* T / (1 + T), so its overshoot is set by the same poles as the .ac phase
* margin of the stab bench.

.include $ROOT/benches/lib/fixed_phase.spice

.param vdd=3.3 vddl=1.8

vdda  vdda 0 {vdd}
von   on   0 {vdd}

* amplify phase: S3 and S4 closed
xamp  vdda 0 0 on 0 on on 0 on 0 vbg nbias ng ng core_fixed step=1m step_at=20u

.option gmin=1e-15
.nodeset v(ng)=0.65 v(xamp.pg)=1.6 v(xamp.a)=0.68 v(xamp.b)=0.68 v(xamp.inn)=0.68 v(xamp.out)=0.65 v(vbg)=1.05

.control
set num_threads=1
save v(vbg) v(ng)
tran 5n 60u 0 20n
let vbg = v(vbg)
let ng  = v(ng)
set wr_singlescale
set wr_vecnames
wrdata loopstep.txt vbg ng
.endc
.end
