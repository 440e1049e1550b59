* pd: whole macro awake, then powered down at 40 us
* ============================================================================
* pd.sp    power-down current and VREF in power-down
* ============================================================================

.include $ROOT/benches/lib/macro.spice

.param vdd=3.3 vddl=1.8

vpd   pd_in  0 pwl(0 0 10n {vddl} 2u {vddl} 2.005u 0 40u 0 40.005u {vddl})

* KLU: the same figures in about a fifth less time
.options klu
* largest step 50 ns, a twentieth of the clock period: the same figures as
* 20 ns, with a fifth fewer time points (design review, section 6)
* ngspice cuts trtol from 7 to 1 in a circuit with XSPICE devices; xtrtol=2
* keeps every printed figure with a fifth fewer time points (same section)
.control
set xtrtol=2
save v(vref) i(vdda)
tran 10n 100u 0 50n
meas tran vref_awake_v avg v(vref) from=30u to=38u
meas tran idd_pd avg i(vdda) from=70u to=100u
meas tran vref_pd avg v(vref) from=90u to=100u
let idd_pd_ua  = -idd_pd * 1e6
let vref_pd_mv = abs(vref_pd) * 1e3
print idd_pd_ua vref_pd_mv
.endc
.end
