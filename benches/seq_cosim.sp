seq_cosim: sequencer co-simulation through the level shifters
* ============================================================================
* seq_cosim.sp    sequencer co-simulation through the level shifters
* ============================================================================

.param vdd=3.3
.param vddl=1.8

.include $ROOT/spice/cowbird_control.spice
.option reltol=1e-4 vntol=1e-8 chgtol=1e-18

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* PD is asserted at 10 ns rather than at time zero, because Icarus misses an
* edge that is already present when its processes start, and pd_core would
* then wait for the first clock edge. PD is released at 2 us, alive rises 4 us
* later, falls at 50 us and rises again at 60 us, and PD returns at 76 us.

vdda     vdda     0 {vdd}
vddl     vddl     0 {vddl}

vclock   clock_in 0 pulse(0 {vddl} 0.25u 5n 5n 495n 1u)
rclock   clock_in clk 1k
vpd      pd_in    0 pwl(0 0 10n 0 15n {vddl} 2u {vddl} 2.005u 0 76u 0 76.005u {vddl})
rpd      pd_in    pd 1k
valive   alive_in 0 pwl(0 0 6u 0 6.005u {vdd} 50u {vdd} 50.005u 0 60u 0 60.005u {vdd})
ralive   alive_in alive 1k

xcontrol vdda vddl 0 clk pd alive ready pd_a pd_a_b pd_buf pd_buf_b wake settle_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b
+        cowbird_control

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

cpd_a    pd_a   0 50f
cpd_a_b  pd_a_b 0 50f
cpd_buf  pd_buf 0 50f
cpd_buf_b pd_buf_b 0 50f
cwake    wake   0 50f
csettle_b settle_b 0 50f
cs1      s1     0 50f
cs1_b    s1_b   0 50f
cs2      s2     0 50f
cs2_b    s2_b   0 50f
cs3      s3     0 50f
cs3_b    s3_b   0 50f
cs4      s4     0 50f
cs4_b    s4_b   0 50f
cready   ready  0 10f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Switch gates are taken at vdd/2. The first s3 rise is the wake-up
* handover, the second one the periodic handover.

.save v(s1) v(s2) v(s3) v(s4) v(ready) v(pd_a)
.tran 5n 78u 0 20n

.meas tran t_s3_rise1   when v(s3)={vdd/2}     rise=1
.meas tran t_s3_rise2   when v(s3)={vdd/2}     rise=2
.meas tran t_s3_fall1   when v(s3)={vdd/2}     fall=1
.meas tran t_s2_fall1   when v(s2)={vdd/2}     fall=1
.meas tran t_s2_fall2   when v(s2)={vdd/2}     fall=2
.meas tran t_s2_rise2   when v(s2)={vdd/2}     rise=2
.meas tran t_s4_fall1   when v(s4)={vdd/2}     fall=1
.meas tran t_s1_rise2   when v(s1)={vdd/2}     rise=2
.meas tran t_ready_rise when v(ready)={vddl/2} rise=1
.meas tran t_ready_fall when v(ready)={vddl/2} fall=1
.meas tran t_ready_back when v(ready)={vddl/2} rise=2
.meas tran t_pd_a_rise  when v(pd_a)={vdd/2}   rise=2

.meas tran s3_rise_us        param='(t_s3_rise1 - 2u) * 1e6'
.meas tran ready_rise_us     param='(t_ready_rise - 2u) * 1e6'
.meas tran handover_first_ns param='(t_s3_rise1 - t_s2_fall1) * 1e9'
.meas tran handover_ns       param='(t_s3_rise2 - t_s2_fall2) * 1e9'
.meas tran zero_handover_ns  param='(t_s2_rise2 - t_s3_fall1) * 1e9'
.meas tran s4_s1_ns          param='(t_s1_rise2 - t_s4_fall1) * 1e9'
.meas tran ready_fall_us     param='(t_ready_fall - 50u) * 1e6'
.meas tran ready_back_us     param='(t_ready_back - 60u) * 1e6'
.meas tran pd_delay_ns       param='(t_pd_a_rise - 76u) * 1e9'

.control
set num_threads=1
.endc

.end
