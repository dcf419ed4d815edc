* ============================================================================
* r1_phase.sp    Phase of the o current against y1 at 80 kHz, 40 pF load
* ============================================================================
.include $ROOT/benches/ddta.inc

VY1 y1 vcm dc 0 ac 1
VY2 y2 vcm dc 0
VY3 y3 vcm dc 0
* o into 40 pF; the inductor only holds its DC at VCM
VIO o ol 0
CL  ol 0 40p
LDC ol vcm 1e6

.control
op
ac lin 1 80k 80k
let g = i(vio)/v(y1)
let ph = 180/pi*cph(g)
let gz1 = mag(v(z)-v(vcm))
let zph = 180/pi*cph(v(z)-v(vcm))
print ph gz1 zph
alter VY1 ac=0
alter VY2 ac=1
ac lin 1 80k 80k
let gz2 = mag(v(z)-v(vcm))
let ratio = ac1.gz1/gz2
print gz2 ratio
echo "io_phase_deg = $&ac1.ph"
echo "y1_over_y2_gain = $&ratio"
.endc
.end
