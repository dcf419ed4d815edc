* ============================================================================
* ramuf_ddta_follower.cir    Unity-gain w follower, Miller two-stage
* ============================================================================
.subckt ramuf_ddta_follower VDD VSS VBN INP INN OUT
*.PININFO VDD:B VSS:B VBN:I INP:I INN:I OUT:O
* input pair, four units a side
* bulk on the tail in an isolated p-well; 60 mV less Vgs keeps the tail sink saturated lower in z
XM1A mirror INN tail tail sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1B mirror INN tail tail sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1C mirror INN tail tail sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1D mirror INN tail tail sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2A gatep  INP tail tail sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2B gatep  INP tail tail sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2C gatep  INP tail tail sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2D gatep  INP tail tail sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* mirror load, four units a side
XM3A mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3B mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3C mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3D mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4A gatep  mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4B gatep  mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4C gatep  mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4D gatep  mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 2.5 uA at an eighth of the VBN density
* A VBN unit kept only 10 mV over Vdsat with z at its low peak at 1.62 V and
* -40 C, so the tail takes its own bias: a half unit mirrored into a wide diode.
XM8A feed VBN  bottom VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8B bottom VBN VSS  VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9  feed feed VDD   VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 tail_bias feed VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 tail_bias tail_bias VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5A tail tail_bias VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output stage, 15 uA, six units
* short for a small gate load; six units raise gm2, and with it the 5 pF
* pin pole, to 5.2 MHz at ff and 105 C
XM6A OUT gatep VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM6B OUT gatep VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM6C OUT gatep VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM6D OUT gatep VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM6E OUT gatep VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM6F OUT gatep VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM7A OUT VBN   VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7B OUT VBN   VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7C OUT VBN   VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation
* About 21 kohm keeps gm1 (Rz - 1/gm2) near 0.6 at ss and -40 C, so an unloaded
* output crosses unity below 7 MHz; the zero still meets the 5 pF pin pole at ff.
XRZA gatep rz1  VSS sky130_fd_pr__res_high_po_1p41 L=22
XRZB rz1   rz2  VSS sky130_fd_pr__res_high_po_1p41 L=22
XRZC rz2   rz3  VSS sky130_fd_pr__res_high_po_1p41 L=22
XRZD rz3   zero VSS sky130_fd_pr__res_high_po_1p41 L=22
* 0.9 pF over the pair's 28 uS sets the z to w delay, 35 ns at tt
XCC zero OUT sky130_fd_pr__cap_mim_m3_1 W=21 L=21
.ends
