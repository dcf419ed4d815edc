* ============================================================================
* supply.sp    Idle supply current with RST_N high
* ============================================================================
.include $ROOT/benches/harness.inc
.include $ROOT/benches/supplies.inc

VIN  vin_src 0 {vcm}
VRST rst_src 0 {vdd}

.control
save i(vdd)
tran 100n 50u
meas tran idd_avg avg i(vdd) from=30u to=50u
let idd_ua = -1e6*idd_avg
echo "idd_ua = $&idd_ua"
.endc
.end
