* ============================================================================
* function.sp    AC response of the five outputs
* ============================================================================
.include $ROOT/benches/harness.inc
.include $ROOT/benches/supplies.inc
VIN  vin_src 0 dc {vcm} ac 1
VRST rst_src 0 {vdd}

.control
op
write function_op.raw v(lp) v(hp) v(bp) v(bs) v(ap) v(vcm)
ac dec 1000 5k 500k
* outputs and input both taken against the VCM pin, which carries the Rset returns
let vi = v(vin) - v(vcm)
let r_lp = (v(lp) - v(vcm))/vi
let r_hp = (v(hp) - v(vcm))/vi
let r_bp = (v(bp) - v(vcm))/vi
let r_bs = (v(bs) - v(vcm))/vi
let r_ap = (v(ap) - v(vcm))/vi
let vcm_wobble = v(vcm)/v(vin)
write function.raw r_lp r_hp r_bp r_bs r_ap vcm_wobble
.endc
.end
