* ============================================================================
* ramuf_ddta_input.cir    MI-MOST input pair with FVF tail
* ============================================================================
.subckt ramuf_ddta_input VDD VSS VBP RSTN Y1 Y2 Y3 YF VBN O1 VBA
*.PININFO VDD:B VSS:B VBP:B RSTN:I Y1:I Y2:I Y3:I YF:I VBN:O O1:O VBA:I

* local bias, 5 uA reference sunk at VBP
XMB1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit PMOS copy feeds the NMOS diode
XMB2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FVF source, 5 uA
XM5 D5 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice MA at twice its current, four half-units as drawn, and in its own well like MA, so D5 sits at G9 like the drain of MF
XMC5A FV VBA D5 D5 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMC5B FV VBA D5 D5 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMC5C FV VBA D5 D5 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMC5D FV VBA D5 D5 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* MI-MOST pair, weak inversion for gm; lvt keeps the tail node near 0.35 V
* M1 draws its standing current from MF in the class-AB stage
XM1A O1 G1 X VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1B O1 G1 X VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2A FV G2 X VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2B FV G2 X VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* FVF tail, equal to M6 at the same current, so FV and O1 rest at one level
XM3 X FV VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input capacitors, 0.5 pF each
XCY1 G1 Y1 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCY3 G1 Y3 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCY2 G2 Y2 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCYF G2 YF sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* Each pseudo-resistor and its switch sit in a private n-well tied to their y input,
* which supplies the well's junction leakage. A well on the middle node sent that
* leakage through the gate-side half and moved the gate by 33 mV at ff and 105 C.
* pseudo-resistor of Y1
XMRY1A Y1 MY1 MY1 Y1 sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRY1B G1 MY1 MY1 Y1 sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset switch, on while RSTN is low
XMSY1 Y1 RSTN G1 Y1 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pseudo-resistor of Y3
XMRY3A Y3 MY3 MY3 Y3 sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRY3B G1 MY3 MY3 Y3 sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset switch, on while RSTN is low
XMSY3 Y3 RSTN G1 Y3 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pseudo-resistor of Y2
XMRY2A Y2 MY2 MY2 Y2 sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRY2B G2 MY2 MY2 Y2 sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset switch, on while RSTN is low
XMSY2 Y2 RSTN G2 Y2 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pseudo-resistor of YF
XMRYFA YF MYF MYF YF sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRYFB G2 MYF MYF YF sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset switch, on while RSTN is low
XMSYF YF RSTN G2 YF sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
