* ============================================================================
* vtoi_range.sp    V-to-I transfer over a full-scale ramp, both supply ends
* ============================================================================
.include $ROOT/benches/ddta.inc

* y1 down to -0.5 V, up to +0.5 V and back, slow beside every loop; code 0
* carries the most current for a given z
VY1 y1 vcm pwl(0 0 5u 0 105u -0.5 305u 0.5 405u 0)
VY2 y2 vcm dc 0
VY3 y3 vcm dc 0
* o held at VCM, so its current is read directly
VIO o vcm 0

.control
alterparam code = 0
foreach supply 1.62 1.98
  alterparam vdd = $supply
  reset
  tran 100n 405u 0 200n
  let vz = v(z) - v(vcm)
  let io = i(vio)
  write vtoi_range_{$supply}.raw vz io
end
.endc
.end
