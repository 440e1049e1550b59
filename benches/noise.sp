* noise: output noise density at 10 kHz, an estimate
* ============================================================================
* noise.sp    .noise in the amplify phase plus the sampled kT/C of C_os
* ============================================================================
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so vn_uv is an estimate: the .noise density of the amplify
* phase at 10 kHz and the kT/C noise that each zeroing leaves on C_os, held
* for one 32 us period and carried to VREF by the measured offset gain.

.include $ROOT/benches/lib/fixed_phase.spice

.param vdd=3.3 vddl=1.8

vdda  vdda 0 dc {vdd} ac 1
von   on   0 {vdd}

* amplify phase: S3 and S4 closed
xamp  vdda 0 0 on 0 on on 0 on 0 vbg nbias ng ng core_fixed
xbuf  vdda 0 vbg vref nbias 0 on cowbird_buffer
cload vref 0 2p

* a copy of one quarter of C_os at this corner, for its value
xcos  cos_top 0 sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
vcos  cos_top 0 dc 0 ac 1

* simulator temperature, for kT
btemp kelvin 0 v=temper + 273.15
rtemp kelvin 0 1meg

.option gmin=1e-15
.nodeset v(ng)=0.65 v(xamp.pg)=1.6 v(xamp.a)=0.68 v(xamp.b)=0.68 v(xamp.inn)=0.68 v(xamp.out)=0.65 v(vbg)=1.05

.control
* each figure is kept in a variable, because every analysis opens a new plot
noise v(vref) vdda lin 1 10k 10k
let density = onoise_spectrum
set density = $&density

op
let amp_offset_mv = (v(xamp.a) - v(xamp.b)) * 1e3
let amp_out_v     = v(xamp.out)
print amp_offset_mv amp_out_v
if abs(amp_offset_mv) > 1
  echo "error: noise operating point: |V(A) - V(B)| is 1 mV or more"
end
if amp_out_v < 0.3 or amp_out_v > 1.5
  echo "error: noise operating point: the OTA output is outside 0.3 to 1.5 V"
end
let vref_zero = v(vref)
let kelvin    = v(kelvin)
set vref_zero = $&vref_zero
set kelvin = $&kelvin

* offset gain: VREF moved by 1 mV in series with the amplifier input
alter @v.xamp.vinject[dc] = 1e-3
op
let gain = abs(v(vref) - $vref_zero) / 1e-3
set gain = $&gain
alter @v.xamp.vinject[dc] = 0

* C_os at this corner, four plates
ac lin 1 1meg 1meg
let cos = 4 * abs(i(vcos)) / (2 * pi * 1e6)

* sampled kT/C, held for a 32 us period: 2 kT/C T sinc^2(f T) at 10 kHz
let boltzmann = 1.380649e-23
let period    = 32e-6
let ft        = 1e4 * period
let held      = 2 * boltzmann * $kelvin / cos * period * (sin(pi * ft) / (pi * ft))^2
let offset_gain      = $gain
let cos_pf           = cos * 1e12
let noise_amplify_uv = $density * 1e6
let noise_sampled_uv = sqrt(held) * offset_gain * 1e6
let vn_uv = sqrt(noise_amplify_uv^2 + noise_sampled_uv^2)
print offset_gain cos_pf noise_amplify_uv noise_sampled_uv vn_uv
.endc
.end
