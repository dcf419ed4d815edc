* ============================================================================
* function.sp    AC response of the five outputs
* ============================================================================
.include $ROOT/benches/harness.inc
VIN  vin_src 0 dc {vcm} ac 1
VRST rst_src 0 {vdd}

.control
op
ac dec 200 5k 500k
write function.raw v(lp) v(hp) v(bp) v(bs) v(ap)
.endc
.end
