* ============================================================================
* ddta_alone.sp    One drawn DDTA: y-to-o phase at 80 kHz into 40 pF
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

.control
op
ac lin 1 80k 80k
let io_phase_deg = 180/pi*cph(i(vio)/v(y1))
echo "io_phase_deg = $&io_phase_deg"
.endc
.end
