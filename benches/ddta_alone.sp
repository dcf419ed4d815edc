* ============================================================================
* ddta_alone.sp    One DDTA: y-to-o phase and F capacitance by code
* ============================================================================
.param code=12 vcm=0.9 ibias=5u

* ----------------------------------------------------------------------------
* Supplies, references and trim
* ----------------------------------------------------------------------------
* The bias cell's 5 uA sink stands as a current source at VBP.
VDD  vdd   0 {vdd}
VCMS vcms  0 {vcm}
RCM  vcms  vcm 100
IVBP vbp   0 {ibias}
VRST rst_n 0 {vdd}
VEN  en    0 {vdd}
VT0  t0 0 {vdd*(code%2)}
VT1  t1 0 {vdd*(floor(code/2)%2)}
VT2  t2 0 {vdd*(floor(code/4)%2)}
VT3  t3 0 {vdd*(floor(code/8)%2)}
VT4  t4 0 {vdd*(floor(code/16)%2)}

* ----------------------------------------------------------------------------
* DDTA, its inputs and loads
* ----------------------------------------------------------------------------
XDUT vdd 0 vbp rst_n vcm en y1 y2 y3 z w o t0 t1 t2 t3 t4 ramuf_ddta
VY1 y1 vcm dc 0 ac 1
VY2 y2 vcm dc 0
VY3 y3 vcm dc 0
CW  w 0 5p
RW  w vcm 1meg
* o into 40 pF; the inductor only holds its DC at VCM
VIO o ol 0
CL  ol 0 40p
LDC ol vcm 1e6

* ----------------------------------------------------------------------------
* A second DDTA, disabled, with F driven: the capacitance on F
* ----------------------------------------------------------------------------
* With EN low its mirror and loop are off, so VF sees only what hangs on F.
* Its own supply and every pin on the ideal VCMS keep this DDTA out of the
* other figures.
VDDC vdd_cap 0 {vdd}
IVBPC vbp_cap 0 {ibias}
XCAP vdd_cap 0 vbp_cap rst_n vcms 0 vcms vcms vcms z_cap w_cap vcms t0 t1 t2 t3 t4 ramuf_ddta
VF   xcap.f vcms dc 0 ac 1

* ----------------------------------------------------------------------------
* Lone Rset unit, for fo of each code
* ----------------------------------------------------------------------------
VU  unit_top vcm dc 10m
XRU unit_top vcm 0 sky130_fd_pr__res_high_po_1p41 L=3.23

.control
* supply and offsets at the typical code, inputs at VCM
alterparam code = 12
reset
op
let idd_ua = -1e6*i(vdd)
let offset_z_mv = 1e3*(v(z) - v(vcm))
let offset_w_mv = 1e3*(v(w) - v(vcm))
let offset_o_na = 1e9*i(vio)
print idd_ua offset_z_mv offset_w_mv offset_o_na

* y-to-o phase and F capacitance at the fo of each code
* The trim sources are altered in place, which spares a reset, and the ac
* analysis finds each code's operating point itself.
let unit = 10m/abs(i(vu))
set unit_ohm = "$&unit"
let supply = v(vdd)
set supply_v = "$&supply"
set worst = 0
set worst_code = -1
set heaviest = 0
set heaviest_code = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let bit0 = $supply_v*(c - 2*floor(c/2))
  let bit1 = $supply_v*(floor(c/2) - 2*floor(c/4))
  let bit2 = $supply_v*(floor(c/4) - 2*floor(c/8))
  let bit3 = $supply_v*(floor(c/8) - 2*floor(c/16))
  let bit4 = $supply_v*floor(c/16)
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3
  alter vt4 dc = $&bit4
  let fo = 1/(2*pi*(37 + $code)*$unit_ohm*40p)
  set fo_hz = "$&fo"
  ac lin 1 $fo_hz $fo_hz
  let phase = 180/pi*cph(i(vio)/v(y1))
  let cap_pf = -1e12*imag(i(vf))/(2*pi*$fo_hz)
  echo "# code $code: fo $fo_hz Hz, phase $&phase deg, F $&cap_pf pF"
  if abs(phase) > abs($worst)
    set worst = $&phase
    set worst_code = $code
  end
  if cap_pf > $heaviest
    set heaviest = $&cap_pf
    set heaviest_code = $code
  end
end
echo "io_phase_deg = $worst"
echo "io_phase_code = $worst_code"
echo "f_cap_pf = $heaviest"
echo "f_cap_code = $heaviest_code"
.endc
.end
