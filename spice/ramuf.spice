* ============================================================================
* ramuf.spice    Ramuf universal filter, five DDTAs and two capacitors
* ============================================================================

.subckt ramuf VDD VSS IBIAS VCM VIN LP HP BP BS AP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST_N

* ----------------------------------------------------------------------------
* Bias and reset buffer
* ----------------------------------------------------------------------------
xbias VDD VSS IBIAS RST_N RSTN IB_BS IB_HP IB_BP IB_LP IB_AP ramuf_bias

* ----------------------------------------------------------------------------
* DDTAs, named by their output
* ----------------------------------------------------------------------------
* The V-to-I cells of xbs, xlp and xap are off: their o terminals go to VCM
* and serve no response, so they would only draw current and return it there.
*     supply  bias   reset vcm en  y1   y2   y3  z    w  o   trim
xbs  VDD VSS IB_BS RSTN VCM VSS VIN  X1   VCM Z_BS BS VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ramuf_ddta
xhp  VDD VSS IB_HP RSTN VCM VDD Z_BS X2   VCM Z_HP HP X1  TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ramuf_ddta
xbp  VDD VSS IB_BP RSTN VCM VDD X1   VCM  VCM Z_BP BP X2  TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ramuf_ddta
xlp  VDD VSS IB_LP RSTN VCM VSS X2   VCM  VCM Z_LP LP VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ramuf_ddta
xap  VDD VSS IB_AP RSTN VCM VSS Z_BS Z_BP VCM Z_AP AP VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ramuf_ddta

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------
* Four units of 9.6 pF give 38.3 pF, which the o terminal, its lead capacitor and the two
* MI-MOST inputs on each node bring to 40 pF at the typical corner.
xc1a X1 VSS sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc1b X1 VSS sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc1c X1 VSS sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc1d X1 VSS sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc2a X2 VSS sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc2b X2 VSS sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc2c X2 VSS sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc2d X2 VSS sky130_fd_pr__cap_mim_m3_1 W=69 L=69

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cw_x1   X1   VSS 20f
cw_x2   X2   VSS 20f
cw_zbs  Z_BS VSS 10f
cw_zbp  Z_BP VSS 10f
cw_rstn RSTN VSS 30f

.ends ramuf
