* ============================================================================
* ramuf_ddta_follower.cir    Unity-gain w follower, Miller two-stage
* ============================================================================
.subckt ramuf_ddta_follower VDD VSS VBN INP INN OUT
*.PININFO VDD:B VSS:B VBN:I INP:I INN:I OUT:O
* input pair
* bulk on the tail in an isolated p-well; 60 mV less Vgs keeps the tail sink saturated lower in z
XM1 mirror INN tail tail sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM2 gatep  INP tail tail sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* mirror load
XM3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM4 gatep  mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* tail, one VBN unit
XM5 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, 15 uA
* short and wide for a small gate load; its gate sits near the mirror node, so the pair's drains match
XM6  OUT gatep VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=18 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
XM7A OUT VBN   VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7B OUT VBN   VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7C OUT VBN   VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation
* about 31 kohm puts the zero near the 5 pF pin pole; more cuts the margin under light pin loads at ss and -40 C
XRZA gatep rz1  VSS sky130_fd_pr__res_high_po_1p41 L=32
XRZB rz1   rz2  VSS sky130_fd_pr__res_high_po_1p41 L=32
XRZC rz2   rz3  VSS sky130_fd_pr__res_high_po_1p41 L=32
XRZD rz3   zero VSS sky130_fd_pr__res_high_po_1p41 L=32
* 0.9 pF over the pair's 57 uS sets the z to w delay, 18 ns at tt
XCC zero OUT sky130_fd_pr__cap_mim_m3_1 W=21 L=21
.ends
