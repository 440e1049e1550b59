buffer testbench: follower loop, line, supply rejection and power-down into 2 pF
* ============================================================================
* buffer.sp    output buffer testbench
* ============================================================================
.param vdd=3.3 vddl=1.8
.option reltol=1e-4 vntol=1e-8 chgtol=1e-18

* ----------------------------------------------------------------------------
* Supply, core tap and load
* ----------------------------------------------------------------------------
Vsup    vdda    0       dc {vdd} ac 0
Vtap    tap     0       dc 1.05 ac 1 pwl(0 0.95 2u 0.95 2.01u 1.05)
Rtap    tap     inp     300k
Cload   out     0       2p

* ----------------------------------------------------------------------------
* Core bias leg, released until 10 us, then pulled down as in power-down
* ----------------------------------------------------------------------------
Ibias   0       nbias   dc 0.5u pwl(0 0.5u 10u 0.5u 10.01u 0)
Xleg    nbias   nbias   0       0       sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xlegpd  nbias   pd      0       0       sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* ----------------------------------------------------------------------------
* Power-down from the level shifters, 10 ns edges through 10 kOhm
* ----------------------------------------------------------------------------
Vpd     pd_drive   0          dc 0 pwl(0 0 10u 0 10.01u {vdd})
Rpd     pd_drive   pd         10k
Vpdb    vdda       pd_b_drive dc 0 pwl(0 0 10u 0 10.01u {vdd})
Rpdb    pd_b_drive pd_b       10k

Xdut    vdda    0       inp     out     nbias   pd      pd_b    cowbird_buffer

.control
set num_threads=1
save vdda out tap xdut.tail vsup#branch

* operating point
op
let ibuf_ua = -vsup#branch * 1e6
let buffer_headroom_v = v(vdda) - v(xdut.tail)
echo "ibuf_ua = $&ibuf_ua"
echo "buffer_headroom_v = $&buffer_headroom_v"

* follower loop gain
* The feedback wire is inside the cell, so the loop is not broken. With unity
* feedback T = H / (1 - H), where H = out / tap. Taken from the tap, T holds
* the 300 kOhm source against the pair's gate capacitance, which is part of
* the loop. At DC it also holds the pair's common-mode rejection.
ac dec 20 0.01 100meg
let loop = v(out) / (v(tap) - v(out))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 cross=1
meas ac phase_ugf find loop_deg at=ugf
let buffer_pm_deg = 180 + phase_ugf
let buffer_ugf_khz = ugf / 1e3
let buffer_gain_db = loop_db[0]
echo "buffer_pm_deg = $&buffer_pm_deg"
echo "buffer_ugf_khz = $&buffer_ugf_khz"
echo "buffer_gain_db = $&buffer_gain_db"

* supply rejection at 1 MHz
alter @vtap[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 1k 10meg
let rejection_db = -db(v(out))
meas ac buffer_psrr_db find rejection_db at=1meg
echo "buffer_psrr_db = $&buffer_psrr_db"

* line, 3.0 to 3.6 V
dc vsup 3.0 3.6 0.6
let buffer_dvout_mv = abs(v(out)[1] - v(out)[0]) * 1e3
echo "buffer_dvout_mv = $&buffer_dvout_mv"

* 100 mV step at 2 us, settled to 0.5 % of VREF, power-down at 10 us
tran 5n 30u
meas tran final find v(out) at=9.9u
let error = abs(v(out) - final) * (time lt 9.9u)
let band = 0.005 * final
meas tran settled when error=band cross=last
let buffer_settle_us = (settled - 2u) * 1e6
meas tran supply_pd avg vsup#branch from=25u to=30u
meas tran out_pd find v(out) at=30u
let buffer_ipd_na = -supply_pd * 1e9
let vref_pd_mv = out_pd * 1e3
echo "buffer_settle_us = $&buffer_settle_us"
echo "buffer_ipd_na = $&buffer_ipd_na"
echo "vref_pd_mv = $&vref_pd_mv"
.endc

.end
