* ============================================================================
* l5_rset.sp    Rset at code 0 against the supply
* ============================================================================
.include $ROOT/benches/ddta.inc
.param code=0

VY1 y1 vcm dc 0.1
VY2 y2 vcm dc 0
VY3 y3 vcm dc 0
VIO o vcm 0

.control
foreach supply 1.62 1.8
  alterparam vdd = $supply
  reset
  op
  * Rset carries what VCMS sinks, less the o current that returns through VIO
  let rset = (v(xdut.f) - v(vcm))/(i(vcms) - i(vio))
  let kohm = rset/1e3
  * every segment is bypassed at code 0, so r37 to VCM is the closed switches alone
  let share = 100*(v(xdut.xvi_r37) - v(vcm))/(v(xdut.f) - v(vcm))
  let loop_error = 1e3*(v(xdut.f) - v(z))
  echo "# VDD $supply V: Rset(0) $&kohm kohm, switches $&share %, F - Z $&loop_error mV"
end
let low = op1.kohm
let high = op2.kohm
let change = 100*(low/high - 1)
let share_low = op1.share
let share_high = op2.share
echo "rset0_1v62_kohm = $&low"
echo "rset0_1v8_kohm = $&high"
echo "rset0_supply_change_pct = $&change"
echo "switch_share_1v62_pct = $&share_low"
echo "switch_share_1v8_pct = $&share_high"
.endc
.end
