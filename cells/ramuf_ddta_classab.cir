* ============================================================================
* ramuf_ddta_classab.cir    Class-AB second stage driving z
* ============================================================================
.subckt ramuf_ddta_classab VDD VSS VBP VBN O1 Z
*.PININFO VDD:B VSS:B VBP:I VBN:I O1:I Z:O

* output pair, 5 uA quiescent
XM9 Z O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6 Z N6 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* floating class-AB control, 2.5 uA each side
* gate and source levels track VDD and VSS, so the quiescent current does not move with the supply
XMA N6 VBA O1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB O1 VBB N6 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* control current, one unit
XMF1 O1 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF2 N6 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS translinear stack, half of M9 and equal to MA
XMD1 PA PA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 VBA VBA PA VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* half unit sink
XMD5 VBA VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS translinear stack, half of M6 and equal to MB
XMD3 NA NA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMD4 VBB VBB NA VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* half unit source
XMD6 VBB VBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller capacitor, 0.6 pF
XCC CZ Z sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17
* nulling resistor, about 9 kohm, puts a left-half-plane zero near the output pole
XRZ O1 CZ VSS sky130_fd_pr__res_high_po_1p41 L=28

* wire loads
Cw_n6 N6 VSS 3f
Cw_vba VBA VSS 2.5f
Cw_vbb VBB VSS 2.5f
Cw_pa PA VSS 2f
Cw_na NA VSS 2f
Cw_cz CZ VSS 2f
.ends
