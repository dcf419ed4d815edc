* ============================================================================
* ramuf_ddta_vtoi.cir    Class-AB Rset V-to-I converter with enable
* ============================================================================
.subckt ramuf_ddta_vtoi VDD VSS VCM VBP VBN EN Z FB F O T0 T1 T2 T3 T4
*.PININFO VDD:B VSS:B VCM:B VBP:I VBN:I EN:I Z:I FB:I F:B O:O T0:I T1:I T2:I T3:I T4:I

* ----------------------------------------------------------------------------
* loop amplifier
* ----------------------------------------------------------------------------
* pair, near weak inversion and small, since its gate loads F, the second pole
XM1 diode_fb FB     ota_tail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 diode_z  Z      ota_tail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail, one VBN unit
XM3 ota_tail vbn_on VSS      VSS sky130_fd_pr__nfet_01v8     L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* load diodes, cascoded below the gate tap
* A standard-threshold cascode on VBP leaves the low-threshold device above it
* about 0.2 V, the same as in the pull-up copy, so the copy ratio holds exactly.
XM4 drain_fb diode_fb VDD      VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 diode_fb VBP      drain_fb VDD sky130_fd_pr__pfet_01v8     L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 drain_z  diode_z  VDD      VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 diode_z  VBP      drain_z  VDD sky130_fd_pr__pfet_01v8     L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-up into gate_p, two load units
XM8 pull_up diode_fb VDD     VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM9 gate_p  VBP      pull_up VDD sky130_fd_pr__pfet_01v8     L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* fold to the NMOS side
XM10 copy_z     diode_z VDD        VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 turn       VBP     copy_z     VDD sky130_fd_pr__pfet_01v8     L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=3: the low-threshold model rejects 2 and 2.5 um fingers at L=1 with nf=2
XM12 turn_drain turn    VSS        VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM13 turn       VBN     turn_drain VSS sky130_fd_pr__nfet_01v8     L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-down from gate_n, two units
XM14 pull_down turn VSS       VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM15 gate_n    VBN  pull_down VSS sky130_fd_pr__nfet_01v8     L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ----------------------------------------------------------------------------
* class-AB control
* ----------------------------------------------------------------------------
* floating pair between the mirror gates
XM16 gate_n bias_a gate_p VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM17 gate_p bias_b gate_n VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* translinear stacks
* Two mirror fingers under four floating-pair fingers at 5 uA give about
* 1.6 uA of quiescent current in each mirror device at 27 C.
XM18 stack_p stack_p VDD     VDD sky130_fd_pr__pfet_01v8_lvt L=4   W=32 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XM19 bias_a  bias_a  stack_p VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XM20 bias_a  vbn_on  VSS     VSS sky130_fd_pr__nfet_01v8     L=2   W=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XM21 stack_n stack_n VSS     VSS sky130_fd_pr__nfet_01v8_lvt L=4   W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM22 bias_b  bias_b  stack_n VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=8  nf=4 ad=1.16 as=1.74 pd=9.16  ps=13.74
XM23 bias_b  vbp_on  VDD     VDD sky130_fd_pr__pfet_01v8     L=2   W=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* compensation, 1.8 pF on each mirror gate
* The 5.8 kohm in series puts a zero near the pole of F, which Rset sets.
XR69 gate_p comp_p VSS sky130_fd_pr__res_high_po_1p41 L=24
XR70 gate_n comp_n VSS sky130_fd_pr__res_high_po_1p41 L=24

XC2 comp_p VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC3 comp_n VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* ----------------------------------------------------------------------------
* Rset current mirror
* ----------------------------------------------------------------------------
* L=4 keeps the gates clear of the rails at 105 C and the loop gain steadier over the swing
XM24 source_f gate_p VDD      VDD sky130_fd_pr__pfet_01v8_lvt L=4   W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM25 source_o gate_p VDD      VDD sky130_fd_pr__pfet_01v8_lvt L=4   W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM26 F        VBP    source_f VDD sky130_fd_pr__pfet_01v8     L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM27 O        VBP    source_o VDD sky130_fd_pr__pfet_01v8     L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM28 sink_f   gate_n VSS      VSS sky130_fd_pr__nfet_01v8_lvt L=4   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM29 sink_o   gate_n VSS      VSS sky130_fd_pr__nfet_01v8_lvt L=4   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low threshold on VBN, sink drains near 0.25 V
XM30 F        VBN    sink_f   VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM31 O        VBN    sink_o   VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* enable
* ----------------------------------------------------------------------------
* bias copies follow VBN and VBP only while EN is high
XM32 VBN      EN   vbn_on VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM33 vbn_on   en_n VSS    VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM34 VBP      EN   vbp_on VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM35 vbp_on   EN   VDD    VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror gates to the rails while EN is low
XM36 gate_p   EN   VDD    VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM37 gate_n   en_n VSS    VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* idle levels for the loop amplifier and the floating pair
* A disabled cell holds these nodes at a rail: left to leakage they stalled
* the DC solution of the filter.
XM38 diode_fb EN   VDD    VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM39 diode_z  EN   VDD    VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM40 bias_a   EN   VDD    VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM41 turn     en_n VSS    VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM42 bias_b   en_n VSS    VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN inverter
XM43 en_n     EN   VDD    VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM44 en_n     EN   VSS    VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Rset
* ----------------------------------------------------------------------------
* unit resistors, about 1.02 kohm with heads
XR1  F   r1  VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR2  r1  r2  VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR3  r2  r3  VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR4  r3  r4  VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR5  r4  r5  VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR6  r5  r6  VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR7  r6  r7  VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR8  r7  r8  VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR9  r8  r9  VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR10 r9  r10 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR11 r10 r11 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR12 r11 r12 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR13 r12 r13 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR14 r13 r14 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR15 r14 r15 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR16 r15 r16 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR17 r16 r17 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR18 r17 r18 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR19 r18 r19 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR20 r19 r20 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR21 r20 r21 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR22 r21 r22 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR23 r22 r23 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR24 r23 r24 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR25 r24 r25 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR26 r25 r26 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR27 r26 r27 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR28 r27 r28 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR29 r28 r29 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR30 r29 r30 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR31 r30 r31 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR32 r31 r32 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR33 r32 r33 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR34 r33 r34 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR35 r34 r35 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR36 r35 r36 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR37 r36 r37 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR38 r37 r38 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR39 r38 r39 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR40 r39 r40 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR41 r40 r41 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR42 r41 r42 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR43 r42 r43 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR44 r43 r44 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR45 r44 r45 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR46 r45 r46 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR47 r46 r47 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR48 r47 r48 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR49 r48 r49 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR50 r49 r50 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR51 r50 r51 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR52 r51 r52 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR53 r52 r53 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR54 r53 r54 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR55 r54 r55 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR56 r55 r56 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR57 r56 r57 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR58 r57 r58 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR59 r58 r59 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR60 r59 r60 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR61 r60 r61 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR62 r61 r62 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR63 r62 r63 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR64 r63 r64 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR65 r64 r65 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR66 r65 r66 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR67 r66 r67 VSS sky130_fd_pr__res_high_po_1p41 L=3.225
XR68 r67 VCM VSS sky130_fd_pr__res_high_po_1p41 L=3.225

* ----------------------------------------------------------------------------
* segment switches
* ----------------------------------------------------------------------------
* PMOS alone, its well on the VCM-side terminal: at the VCM end an NMOS half
* would add under 3 % of the conductance at 1.62 V.
XM45 r37 T4 r53 r53 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=676 nf=26 ad=98.02 as=105.56 pd=683.54 ps=736.12
XM46 r53 T3 r61 r61 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=676 nf=26 ad=98.02 as=105.56 pd=683.54 ps=736.12
XM47 r61 T2 r65 r65 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=676 nf=26 ad=98.02 as=105.56 pd=683.54 ps=736.12
XM48 r65 T1 r67 r67 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=676 nf=26 ad=98.02 as=105.56 pd=683.54 ps=736.12
XM49 r67 T0 VCM VCM sky130_fd_pr__pfet_01v8_lvt L=0.35 W=676 nf=26 ad=98.02 as=105.56 pd=683.54 ps=736.12

* ----------------------------------------------------------------------------
* lead from Z to O
* ----------------------------------------------------------------------------
* Cf adds s Cf z to o, a lead of Cf/C1 at fo that cancels the DDA lag of the damping loop.
* It sits outside the V-to-I loop, which a capacitor on F would slow.
XC1 O Z sky130_fd_pr__cap_mim_m3_1 W=13.7 L=13.7
.ends
