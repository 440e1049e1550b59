* tc: whole macro from -40 to 125 C
* ============================================================================
* tc.sp    VREF against temperature, one transient a point
* ============================================================================

.include $ROOT/benches/lib/macro.spice

.param vdd=3.3 vddl=1.8

vpd   pd_in  0 pwl(0 0 10n {vddl} 2u {vddl} 2.005u 0)

.control
save v(vref) v(xdut.s4)
set wr_singlescale
set wr_vecnames
foreach point -40 0 27 60 95 125
  set temp = $point
  tran 10n 110u 0 20n
  let vref = v(vref)
  let s4   = v(xdut.s4)
  wrdata tc_{$point}.txt vref s4
end
.endc
.end
