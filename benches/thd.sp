* ============================================================================
* thd.sp    LP distortion at 10 kHz, 200 mV peak
* ============================================================================
.include $ROOT/benches/harness.inc
.include $ROOT/benches/supplies.inc

.param fin=10k ain=0.2
VIN  vin_src 0 dc {vcm} sin({vcm} {ain} {fin} 0 0 0)
VRST rst_src 0 {vdd}

* Tight tolerances and Gear integration keep the numerical floor near 1e-4 %.
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear maxord=2

.control
save v(lp) v(vcm) v(vin)
* at most 100 ns a step, 1,000 a period of the tone: 50 ns gave the same THD
tran 50n 500u 0 100n
linearize v(lp) v(vcm) v(vin)
let lp_out = v(lp) - v(vcm)
let vin_in = v(vin) - v(vcm)
write thd.raw lp_out vin_in
.endc
.end
