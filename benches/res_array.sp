* ============================================================================
* res_array.sp    R2 to R1 ratio of the core's resistor array
* ============================================================================
* The ports sit at their voltages in the running core: a and b at one VBE,
* e8 one delta VBE below b, top above the tap.
.param vdd=3.3 vddl=1.8
.param vbe=0.65 dvbe=0.054

va   a   0 {vbe}
vb   b   0 {vbe}
ve8  e8  0 {vbe - dvbe}
vtop top 0 1.2
xdut a b e8 top vbg 0 cowbird_res_array

.control
set num_threads=1
op
let r1      = (v(b) - v(e8)) / i(ve8)
let r2a     = -v(a) / i(va)
let r2b     = -v(b) / (i(vb) + i(ve8))
let r1_kohm = r1 / 1e3
let r2_kohm = (r2a + r2b) / 2e3
let r2_r1   = (r2a + r2b) / (2 * r1)
let r2a_r2b = r2a / r2b
print r1_kohm r2_kohm r2_r1 r2a_r2b
.endc
.end
