* ============================================================================
* pnp_array.sp    delta VBE of the 1:8 pnp array
* ============================================================================
* Both emitters take the same 1 uA, close to the diode current of the core
* at 27 C. delta VBE is printed as measured and referred to 27 C by
* 300.15 K / T, so one window serves every corner.
.param vdd=3.3 vddl=1.8

i1   0 e1 1u
i8   0 e8 1u
xdut e1 e8 0 cowbird_pnp_array

* absolute temperature
bkelvin kelvin 0 v = temper + 273.15

.control
set num_threads=1
op
let dvbe         = v(e1) - v(e8)
let vt           = 1.380649e-23 * v(kelvin) / 1.602176634e-19
let dvbe_temp_mv = 1e3 * dvbe
let dvbe_mv      = 1e3 * dvbe * 300.15 / v(kelvin)
let area_ratio   = exp(dvbe / vt)
print dvbe_temp_mv dvbe_mv area_ratio
.endc
.end
