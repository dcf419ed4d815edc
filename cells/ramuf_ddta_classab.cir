* ============================================================================
* ramuf_ddta_classab.cir    Class-AB second stage driving z
* ============================================================================
.subckt ramuf_ddta_classab VDD VSS VBP VBN O1 Z VBA
*.PININFO VDD:B VSS:B VBP:I VBN:I O1:I Z:O VBA:O

* output pair, about 9 uA quiescent; M9 is four units of MD1
XM9A Z G9 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM9B Z G9 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM9C Z G9 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM9D Z G9 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* equal to the FVF tail M3, so O1 rests at the FVF level
XM6 Z O1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floating class-AB control
* feed, one VBP unit; all of it returns through M1, as M5's through M2
XMF G9 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MA and MD2 sit in wells tied to their sources, which keeps VBA above the sink's knee at 1.62 V and -40 C
XMA O1 VBA G9 G9 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB G9 VBB O1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* PMOS translinear stack, one finger of M9 and equal to MA
XMD1 PA PA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMD2 VBA VBA PA PA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* two VBN units in series, half a unit
XMD5A VBA VBN N5 VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5B N5 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS translinear stack, a quarter of M6 and equal to MB
XMD3 NA NA VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 VBB VBB NA VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* feed of the NMOS stack, a half VBN unit through a long-channel mirror
* VBB sits within 0.2 V of VDD at 1.62 V and -40 C. A short copy of MD1 there
* carried 0.65 of MD1's current at ss and 1.25 at ff, and a VBP unit would
* sit in triode.
XMD7A PF  VBN N7 VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD7B N7  VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD8A PF  PF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD8B PF  PF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD8C PF  PF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD8D PF  PF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD8E PF  PF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6A VBB PF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6B VBB PF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6C VBB PF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6D VBB PF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6E VBB PF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor, 0.32 pF
XCC CZ Z sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5
* nulling resistor, about 23 kohm: a zero well below the output pole holds the margin at ss and -40 C
XRZ G9 CZ VSS sky130_fd_pr__res_high_po_1p41 L=100
.ends
