* ============================================================================
* az_switch_step.sp    step that S1 leaves on inn as it opens
* ============================================================================
* The zero phase is held with S1 and S2 closed, then S1 opens with the edges
* of its level shifter (s1_b rises over 105 ps, s1 falls over 38 ps starting
* 62 ps later, taken from the shifter driving this cell at tt). C_os holds
* its charge with the plate on A through S2. The step is inn - A, 2 us after
* the edge, minus the same before it.
.param vdd=3.3 vddl=1.8
.param topen=0.5u

vdda vdda 0 {vdd}

* ----------------------------------------------------------------------------
* Leg A and the error amplifier's output in its zeroing connection
* ----------------------------------------------------------------------------
* A is a pnp diode at the leg current, about 25 kOhm to ground. The output
* follows A with the closed-loop resistance of the follower, 1/gm.
ileg  vdda a      2.2u
xq    0 0 a       sky130_fd_pr__pnp_05v5_W3p40L3p40
rleg  a 0         570k
efol  follow 0 a 0 1
rout  follow out  20k
cout  out 0       30f

* ----------------------------------------------------------------------------
* Input pair of the error amplifier, for its gate capacitance on inn
* ----------------------------------------------------------------------------
itail vdda tail   5u
vfold fold 0      0.4
xpip  fold a tail tail sky130_fd_pr__pfet_g5v0d10v5 L=1 W=80 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xpin  fold inn tail tail sky130_fd_pr__pfet_g5v0d10v5 L=1 W=80 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* ----------------------------------------------------------------------------
* Phases: zero phase held, S1 opens at topen
* ----------------------------------------------------------------------------
vs1   s1 0   pwl 0 {vdd} {topen + 62p} {vdd} {topen + 100p} 0
vs1b  s1_b 0 pwl 0 0 {topen} 0 {topen + 105p} {vdd}
vs2   s2 0   {vdd}
vs2b  s2_b 0 0
vs3   s3 0   0
vs3b  s3_b 0 {vdd}
vs4   s4 0   0
vs4b  s4_b 0 {vdd}
vng   ng 0   0.7
vb    b 0    0.7

xdut  out inn ng a b s1 s1_b s2 s2_b s3 s3_b s4 s4_b 0 cowbird_az_switch

.control
set num_threads=1
save v(inn) v(a)
tran 0.1n 2.6u 0 5n
meas tran inn_before find v(inn) at=0.45u
meas tran a_before find v(a) at=0.45u
meas tran inn_after find v(inn) at=2.5u
meas tran a_after find v(a) at=2.5u
let dv_inn_mv = (inn_after - a_after - inn_before + a_before) * 1000
print dv_inn_mv
.endc
.end
