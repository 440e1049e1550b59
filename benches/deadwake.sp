* deadwake: amplify-phase core started from its dead band with a residual
* ============================================================================
* deadwake.sp    dead-band start with +0.3 and -0.3 mV of residual offset
* ============================================================================
* The loop is closed as in the amplify phase, ng starts at 0.25 V, where
* both diodes are off and V(A) equals V(B), and a residual offset of either
* sign sits in series with the amplifier's input. A wrong-sign residual
* would hold the loop in the dead band; the start-up must lift the core out
* of it in both cases.

.include $ROOT/benches/lib/fixed_phase.spice

.param vdd=3.3 vddl=1.8

vdda  vdda 0 {vdd}
von   on   0 {vdd}

xpos  vdda 0 0 on 0 on on 0 on 0 vbg_pos nbias_pos ng_pos ng_pos core_fixed step=0.3m step_at=10n
xneg  vdda 0 0 on 0 on on 0 on 0 vbg_neg nbias_neg ng_neg ng_neg core_fixed step=-0.3m step_at=10n

.option gmin=1e-15
.ic v(ng_pos)=0.25 v(ng_neg)=0.25

.control
set num_threads=1
save v(vbg_pos) v(vbg_neg) v(ng_pos) v(ng_neg) v(xpos.alive) v(xneg.alive)
tran 10n 100u 0 20n
meas tran start_pos_v  find v(vbg_pos) at=20n
meas tran start_neg_v  find v(vbg_neg) at=20n
meas tran vbg_pos_v    avg v(vbg_pos) from=90u to=100u
meas tran vbg_neg_v    avg v(vbg_neg) from=90u to=100u
let band_pos = 0.995 * vbg_pos_v
let band_neg = 0.995 * vbg_neg_v
meas tran settle_pos when v(vbg_pos)=$&band_pos cross=last
meas tran settle_neg when v(vbg_neg)=$&band_neg cross=last
let settle_pos_us = settle_pos * 1e6
let settle_neg_us = settle_neg * 1e6
print start_pos_v start_neg_v vbg_pos_v vbg_neg_v settle_pos_us settle_neg_us
let vbg_pos = v(vbg_pos)
let vbg_neg = v(vbg_neg)
let alive_pos = v(xpos.alive)
let alive_neg = v(xneg.alive)
set wr_singlescale
set wr_vecnames
wrdata deadwake.txt vbg_pos vbg_neg alive_pos alive_neg
.endc
.end
