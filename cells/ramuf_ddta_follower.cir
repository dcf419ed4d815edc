* ============================================================================
* ramuf_ddta_follower.cir    Unity-gain w follower with class-AB output
* ============================================================================
.subckt ramuf_ddta_follower VDD VSS VBP VBN INP INN OUT
*.PININFO VDD:B VSS:B VBP:I VBN:I INP:I INN:I OUT:O
* input pair, large area for offset and flicker noise at the LP pin
XM1 mirror INN tail tail sky130_fd_pr__nfet_01v8_lvt L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 gatep INP tail tail sky130_fd_pr__nfet_01v8_lvt L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* mirror load
XM3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 gatep mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail, 5 uA from VBN
XM5 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output, 5 uA quiescent into the 5 pF pin
XM6 OUT gatep VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM7 OUT gaten VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* class-AB control
XM8 gaten classp gatep VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 gatep classn gaten VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* control reference
XM10 biasp VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 biasp biasp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 biasp biasp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 biasp biasp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 biasp biasp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* control current
XM15 gatep biasp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16 gatep biasp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 biasn biasp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM18 biasn biasp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM19 biasn biasn VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 biasn biasn VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 gaten biasn VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 gaten biasn VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS control bias
XM23 classp biasn VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 stackp stackp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.92 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
XM25 classp classp stackp VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS control bias
XM26 classn biasp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM27 stackn stackn VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM28 classn classn stackn VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* zero nulling, L=1.5 holds 60 degrees at ff and -40 C
XM29 zero VSS gatep VDD sky130_fd_pr__pfet_01v8_lvt L=1.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller, 5 pF sets the unity-gain frequency near 1.5 MHz against the pin load
XC1 OUT zero sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* wire loads
Cw_mirror mirror VSS 3f
Cw_tail tail VSS 3.5f
Cw_gatep gatep VSS 5f
Cw_gaten gaten VSS 3.5f
Cw_classp classp VSS 3f
Cw_classn classn VSS 3f
Cw_biasp biasp VSS 8f
Cw_biasn biasn VSS 5.5f
Cw_stackp stackp VSS 2.5f
Cw_stackn stackn VSS 2.5f
Cw_zero zero VSS 2f
.ends
