* ============================================================================
* bias_alone.sp    Drawn bias cell: the five copies of IBIAS
* ============================================================================
.param ibias=5e-6

* Each copy sinks from a VBP diode near 1.3 V in its DDTA; 0.9 to 1.4 V is
* the range that the copies see over the corners.
VDD  vdd 0 {vdd}
IIB  vdd ibias {ibias}
VRST rst_n 0 {vdd}
VBS  vd_bs 0 0.9
VHP  vd_hp 0 1.0
VBP  vd_bp 0 1.1
VLP  vd_lp 0 1.2
VAP  vd_ap 0 1.4
XB vdd 0 ibias rst_n rstn vd_bs vd_hp vd_bp vd_lp vd_ap ramuf_bias
CRS rstn 0 100f

.control
op
let low  = -i(vbs)/5e-6
let high = -i(vap)/5e-6
let copy_low_pct  = 100*(low - 1)
let copy_high_pct = 100*(high - 1)
echo "copy_low_pct = $&copy_low_pct"
echo "copy_high_pct = $&copy_high_pct"
let rstn_v = v(rstn)
echo "rstn_v = $&rstn_v"
.endc
.end
