* ============================================================================
* psrr.sp    Supply rejection at LP and BP
* ============================================================================
.include $ROOT/benches/harness.inc

* VDD carries the AC drive; IBIAS and VCM stay quiet.
VDD  vdd     0 dc {vdd} ac 1
VCMS vcm_src 0 {vcm}
VIBS vbias   0 {vdd}
IIB  vbias   ibias {ibias}
VIN  vin_src 0 dc {vcm} ac 0
VRST rst_src 0 {vdd}

.control
* 1 kHz steps from 1 kHz, so 1 and 80 kHz are both on the grid
ac lin 80 1k 80k
let lp_from_vdd = (v(lp) - v(vcm))/v(vdd)
let bp_from_vdd = (v(bp) - v(vcm))/v(vdd)
write psrr.raw lp_from_vdd bp_from_vdd
.endc
.end
