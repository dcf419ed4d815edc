* ============================================================================
* ramuf_ddta_vtoi.cir    Tapped-Rset V-to-I converter with enable
* ============================================================================
.subckt ramuf_ddta_vtoi VDD VSS VCM VBP VBN EN Z FB F O T0 T1 T2 T3 T4
*.PININFO VDD:B VSS:B VCM:B VBP:I VBN:I EN:I Z:I FB:I F:B O:O T0:I T1:I T2:I T3:I T4:I

* ----------------------------------------------------------------------------
* loop amplifier
* ----------------------------------------------------------------------------
* Two pairs force V(F) - V(Z) = V(sense) - V(VCM), which is V(F) - V(sense) =
* V(Z) - V(VCM). Paired this way each sees only the force tree's drop; a pair
* of F against the tap would see the whole swing of z and run out of gm.
* Keep both pairs in moderate inversion. With F pulled low, pair A steers
* fully one way and pair B, on the reversed tree drop, fully the other; weak-
* inversion pairs (W=32, L=0.5) then balance there, and at ss, 1.62 V and
* -40 C the loop held F near VSS as a second operating point.
* pair A, F against Z; small, since its gate loads F
XM1A diode_fb FB    tail_a VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2A diode_z  Z     tail_a VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair B, the sensed tap against VCM
XM1B diode_fb VCM   tail_b VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2B diode_z  sense tail_b VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tails, two units each on an eighth-density diode, so that they keep their
* drain voltage with F and Z at the low peak at 1.62 V and -40 C
XM3A_1 tail_a   vbn_tail VSS     VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3A_2 tail_a   vbn_tail VSS     VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3B_1 tail_b   vbn_tail VSS     VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3B_2 tail_b   vbn_tail VSS     VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM45A vbn_tail vbn_tail VSS     VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM45B vbn_tail vbn_tail VSS     VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM46 vbn_tail vbp_on   VDD     VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* pair A', PMOS, for F and Z below the reach of pair A
* A full-scale input step moves HP's z 0.4 V from VCM, where pair A's tail
* runs out of drain voltage at ss and -40 C. The switch, eight times the
* pair's W/L on the tails' bias, takes the tail current while F and Z sit
* above that bias, so pair A' adds nothing to the loop in normal operation.
* Short and narrow, so its gate adds little to F.
XM47  ptail    vbp_on   VDD     VDD sky130_fd_pr__pfet_01v8     L=2   W=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM48A pd_f     FB       ptail   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM48B pd_z     Z        ptail   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM49A VSS      vbn_tail ptail   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM49B VSS      vbn_tail ptail   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM49C VSS      vbn_tail ptail   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM49D VSS      vbn_tail ptail   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* fold into the opposite loads, so the sign matches pair A's
XM50A pd_f     pd_f     VSS     VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM50B diode_z  pd_f     VSS     VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM51A pd_z     pd_z     VSS     VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM51B diode_fb pd_z     VSS     VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* load diodes, two units each for the two pairs, cascoded below the gate tap
* A standard-threshold cascode on VBP leaves the low-threshold device above it
* about 0.2 V, the same as in the pull-up copy, so the copy ratio holds exactly.
XM4A drain_fb diode_fb VDD      VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4B drain_fb diode_fb VDD      VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5A diode_fb VBP      drain_fb VDD sky130_fd_pr__pfet_01v8     L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5B diode_fb VBP      drain_fb VDD sky130_fd_pr__pfet_01v8     L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6A drain_z  diode_z  VDD      VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6B drain_z  diode_z  VDD      VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7A diode_z  VBP      drain_z  VDD sky130_fd_pr__pfet_01v8     L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7B diode_z  VBP      drain_z  VDD sky130_fd_pr__pfet_01v8     L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-up into gate_p, two load units
XM8A pull_up diode_fb VDD     VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8B pull_up diode_fb VDD     VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9A gate_p  VBP      pull_up VDD sky130_fd_pr__pfet_01v8     L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9B gate_p  VBP      pull_up VDD sky130_fd_pr__pfet_01v8     L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold to the NMOS side, one load unit
XM10 copy_z     diode_z VDD        VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 turn       VBP     copy_z     VDD sky130_fd_pr__pfet_01v8     L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=3: the low-threshold model rejects 2 and 2.5 um fingers at L=1
XM12 turn_drain turn    VSS        VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cascodes four times wider than the diode unit, so that turn_drain and
* pull_down keep 50 mV over Vdsat below them
XM13A turn       VBN     turn_drain VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM13B turn       VBN     turn_drain VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pull-down from gate_n, two units
XM14A pull_down turn VSS       VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM14B pull_down turn VSS       VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM15A gate_n    VBN  pull_down VSS sky130_fd_pr__nfet_01v8     L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM15B gate_n    VBN  pull_down VSS sky130_fd_pr__nfet_01v8     L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM15C gate_n    VBN  pull_down VSS sky130_fd_pr__nfet_01v8     L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM15D gate_n    VBN  pull_down VSS sky130_fd_pr__nfet_01v8     L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* class-AB control
* ----------------------------------------------------------------------------
* floating pair between the mirror gates
XM16 gate_n bias_a gate_p VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM17 gate_p bias_b gate_n VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* translinear stacks
* The stacks are two mirror devices wide under four floating-pair fingers,
* which sets the mirrors' quiescent current.
XM18A stack_p stack_p VDD     VDD sky130_fd_pr__pfet_01v8_lvt L=2   W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM18B stack_p stack_p VDD     VDD sky130_fd_pr__pfet_01v8_lvt L=2   W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM18C stack_p stack_p VDD     VDD sky130_fd_pr__pfet_01v8_lvt L=2   W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM18D stack_p stack_p VDD     VDD sky130_fd_pr__pfet_01v8_lvt L=2   W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM19A bias_a  bias_a  stack_p VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM19B bias_a  bias_a  stack_p VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM19C bias_a  bias_a  stack_p VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM19D bias_a  bias_a  stack_p VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* on the tails' low-density bias: bias_a sits near 0.2 V at 1.62 V and -40 C
XM20A bias_a  vbn_tail VSS    VSS sky130_fd_pr__nfet_01v8     L=2   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM20B bias_a  vbn_tail VSS    VSS sky130_fd_pr__nfet_01v8     L=2   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM21A stack_n stack_n VSS     VSS sky130_fd_pr__nfet_01v8_lvt L=2   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM21B stack_n stack_n VSS     VSS sky130_fd_pr__nfet_01v8_lvt L=2   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM21C stack_n stack_n VSS     VSS sky130_fd_pr__nfet_01v8_lvt L=2   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM21D stack_n stack_n VSS     VSS sky130_fd_pr__nfet_01v8_lvt L=2   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM22A bias_b  bias_b  stack_n VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XM22B bias_b  bias_b  stack_n VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XM22C bias_b  bias_b  stack_n VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XM22D bias_b  bias_b  stack_n VSS sky130_fd_pr__nfet_01v8_lvt L=1   W=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XM23  bias_b  vbp_on  VDD     VDD sky130_fd_pr__pfet_01v8     L=2   W=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* compensation, 1.8 pF on each mirror gate
* The 5.8 kohm in series puts a zero near the pole of F, which Rset sets.
XR69 gate_p comp_p VSS sky130_fd_pr__res_high_po_1p41 L=48
XR70 gate_n comp_n VSS sky130_fd_pr__res_high_po_1p41 L=48

XC2 comp_p VDD sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XC3 comp_n VSS sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2

* ----------------------------------------------------------------------------
* Rset current mirror
* ----------------------------------------------------------------------------
* W/L of 16 keeps Vdsat near 0.1 V at the 7 uA peak; the area, and with it the
* flicker noise, is that of the former L=4 W=16
XM24A source_f gate_p VDD      VDD sky130_fd_pr__pfet_01v8_lvt L=2   W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM24B source_f gate_p VDD      VDD sky130_fd_pr__pfet_01v8_lvt L=2   W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM25A source_o gate_p VDD      VDD sky130_fd_pr__pfet_01v8_lvt L=2   W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM25B source_o gate_p VDD      VDD sky130_fd_pr__pfet_01v8_lvt L=2   W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* high-threshold cascodes lift the mirror drains, so F reaches VCM + 0.42 V
* at 1.62 V and 105 C
XM26 F        VBP    source_f VDD sky130_fd_pr__pfet_01v8_hvt L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM27 O        VBP    source_o VDD sky130_fd_pr__pfet_01v8_hvt L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM28A sink_f   gate_n VSS      VSS sky130_fd_pr__nfet_01v8_lvt L=2   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM28B sink_f   gate_n VSS      VSS sky130_fd_pr__nfet_01v8_lvt L=2   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM29A sink_o   gate_n VSS      VSS sky130_fd_pr__nfet_01v8_lvt L=2   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM29B sink_o   gate_n VSS      VSS sky130_fd_pr__nfet_01v8_lvt L=2   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low threshold on VBN, sink drains near 0.25 V
XM30 F        VBN    sink_f   VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM31 O        VBN    sink_o   VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* enable
* ----------------------------------------------------------------------------
* the VBP copy follows VBP only while EN is high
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
* unit resistors, about 1.02 kohm with heads; code c returns through tap r(37+c)
* L=3.23 as the generator draws it on its grid; 3.225 put every extracted
* Rset 0.11 % above the units that the benches take for reference.
XR1  F   r1  VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR2  r1  r2  VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR3  r2  r3  VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR4  r3  r4  VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR5  r4  r5  VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR6  r5  r6  VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR7  r6  r7  VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR8  r7  r8  VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR9  r8  r9  VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR10 r9  r10 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR11 r10 r11 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR12 r11 r12 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR13 r12 r13 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR14 r13 r14 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR15 r14 r15 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR16 r15 r16 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR17 r16 r17 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR18 r17 r18 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR19 r18 r19 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR20 r19 r20 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR21 r20 r21 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR22 r21 r22 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR23 r22 r23 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR24 r23 r24 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR25 r24 r25 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR26 r25 r26 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR27 r26 r27 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR28 r27 r28 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR29 r28 r29 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR30 r29 r30 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR31 r30 r31 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR32 r31 r32 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR33 r32 r33 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR34 r33 r34 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR35 r34 r35 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR36 r35 r36 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR37 r36 r37 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR38 r37 r38 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR39 r38 r39 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR40 r39 r40 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR41 r40 r41 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR42 r41 r42 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR43 r42 r43 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR44 r43 r44 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR45 r44 r45 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR46 r45 r46 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR47 r46 r47 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR48 r47 r48 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR49 r48 r49 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR50 r49 r50 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR51 r50 r51 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR52 r51 r52 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR53 r52 r53 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR54 r53 r54 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR55 r54 r55 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR56 r55 r56 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR57 r56 r57 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR58 r57 r58 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR59 r58 r59 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR60 r59 r60 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR61 r60 r61 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR62 r61 r62 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR63 r62 r63 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR64 r63 r64 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR65 r64 r65 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR66 r65 r66 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR67 r66 r67 VSS sky130_fd_pr__res_high_po_1p41 L=3.23
XR68 r67 r68 VSS sky130_fd_pr__res_high_po_1p41 L=3.23

* ----------------------------------------------------------------------------
* trim bit inverters
* ----------------------------------------------------------------------------
XMIP0 t0_n T0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN0 t0_n T0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1 t1_n T1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN1 t1_n T1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 t2_n T2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN2 t2_n T2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP3 t3_n T3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN3 t3_n T3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP4 t4_n T4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN4 t4_n T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* force tree, selected tap to VCM
* ----------------------------------------------------------------------------
* Transmission gates, the upper index of each pair closing on its bit high.
* The most significant bit sits at the taps: an unselected tap joins a tree
* node only where its high bits match the code, which keeps those nodes on
* the taps nearest the selected one, where the string barely moves. With the
* least significant bit first, every other active tap dragged a tree node and
* F reached 0.4 pF at code 31.
* W=16 both: the closed gates' channels load the taps above the selected one,
* so the PMOS is no wider than the drop at ss, 1.62 V and -40 C needs.
* level 0 on T4, taps to fa0
XMFN0_0  r37 t4_n fa0_0  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_0  r37 T4   fa0_0  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_1  r38 t4_n fa0_1  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_1  r38 T4   fa0_1  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_2  r39 t4_n fa0_2  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_2  r39 T4   fa0_2  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_3  r40 t4_n fa0_3  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_3  r40 T4   fa0_3  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_4  r41 t4_n fa0_4  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_4  r41 T4   fa0_4  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_5  r42 t4_n fa0_5  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_5  r42 T4   fa0_5  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_6  r43 t4_n fa0_6  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_6  r43 T4   fa0_6  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_7  r44 t4_n fa0_7  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_7  r44 T4   fa0_7  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_8  r45 t4_n fa0_8  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_8  r45 T4   fa0_8  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_9  r46 t4_n fa0_9  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_9  r46 T4   fa0_9  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_10 r47 t4_n fa0_10 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_10 r47 T4   fa0_10 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_11 r48 t4_n fa0_11 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_11 r48 T4   fa0_11 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_12 r49 t4_n fa0_12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_12 r49 T4   fa0_12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_13 r50 t4_n fa0_13 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_13 r50 T4   fa0_13 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_14 r51 t4_n fa0_14 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_14 r51 T4   fa0_14 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_15 r52 t4_n fa0_15 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_15 r52 T4   fa0_15 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_16 r53 T4   fa0_0  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_16 r53 t4_n fa0_0  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_17 r54 T4   fa0_1  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_17 r54 t4_n fa0_1  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_18 r55 T4   fa0_2  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_18 r55 t4_n fa0_2  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_19 r56 T4   fa0_3  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_19 r56 t4_n fa0_3  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_20 r57 T4   fa0_4  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_20 r57 t4_n fa0_4  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_21 r58 T4   fa0_5  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_21 r58 t4_n fa0_5  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_22 r59 T4   fa0_6  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_22 r59 t4_n fa0_6  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_23 r60 T4   fa0_7  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_23 r60 t4_n fa0_7  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_24 r61 T4   fa0_8  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_24 r61 t4_n fa0_8  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_25 r62 T4   fa0_9  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_25 r62 t4_n fa0_9  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_26 r63 T4   fa0_10 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_26 r63 t4_n fa0_10 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_27 r64 T4   fa0_11 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_27 r64 t4_n fa0_11 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_28 r65 T4   fa0_12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_28 r65 t4_n fa0_12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_29 r66 T4   fa0_13 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_29 r66 t4_n fa0_13 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_30 r67 T4   fa0_14 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_30 r67 t4_n fa0_14 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN0_31 r68 T4   fa0_15 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP0_31 r68 t4_n fa0_15 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* level 1 on T3, fa0 to fa1
XMFN1_0  fa0_0  t3_n fa1_0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_0  fa0_0  T3   fa1_0 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_1  fa0_1  t3_n fa1_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_1  fa0_1  T3   fa1_1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_2  fa0_2  t3_n fa1_2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_2  fa0_2  T3   fa1_2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_3  fa0_3  t3_n fa1_3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_3  fa0_3  T3   fa1_3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_4  fa0_4  t3_n fa1_4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_4  fa0_4  T3   fa1_4 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_5  fa0_5  t3_n fa1_5 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_5  fa0_5  T3   fa1_5 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_6  fa0_6  t3_n fa1_6 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_6  fa0_6  T3   fa1_6 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_7  fa0_7  t3_n fa1_7 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_7  fa0_7  T3   fa1_7 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_8  fa0_8  T3   fa1_0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_8  fa0_8  t3_n fa1_0 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_9  fa0_9  T3   fa1_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_9  fa0_9  t3_n fa1_1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_10 fa0_10 T3   fa1_2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_10 fa0_10 t3_n fa1_2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_11 fa0_11 T3   fa1_3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_11 fa0_11 t3_n fa1_3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_12 fa0_12 T3   fa1_4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_12 fa0_12 t3_n fa1_4 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_13 fa0_13 T3   fa1_5 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_13 fa0_13 t3_n fa1_5 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_14 fa0_14 T3   fa1_6 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_14 fa0_14 t3_n fa1_6 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN1_15 fa0_15 T3   fa1_7 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP1_15 fa0_15 t3_n fa1_7 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* level 2 on T2, fa1 to fa2
XMFN2_0  fa1_0 t2_n fa2_0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP2_0  fa1_0 T2   fa2_0 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN2_1  fa1_1 t2_n fa2_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP2_1  fa1_1 T2   fa2_1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN2_2  fa1_2 t2_n fa2_2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP2_2  fa1_2 T2   fa2_2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN2_3  fa1_3 t2_n fa2_3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP2_3  fa1_3 T2   fa2_3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN2_4  fa1_4 T2   fa2_0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP2_4  fa1_4 t2_n fa2_0 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN2_5  fa1_5 T2   fa2_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP2_5  fa1_5 t2_n fa2_1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN2_6  fa1_6 T2   fa2_2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP2_6  fa1_6 t2_n fa2_2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN2_7  fa1_7 T2   fa2_3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP2_7  fa1_7 t2_n fa2_3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* level 3 on T1, fa2 to fa3
XMFN3_0  fa2_0 t1_n fa3_0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP3_0  fa2_0 T1   fa3_0 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN3_1  fa2_1 t1_n fa3_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP3_1  fa2_1 T1   fa3_1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN3_2  fa2_2 T1   fa3_0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP3_2  fa2_2 t1_n fa3_0 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN3_3  fa2_3 T1   fa3_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP3_3  fa2_3 t1_n fa3_1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* level 4 on T0, fa3 to VCM
XMFN4_0  fa3_0 t0_n VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP4_0  fa3_0 T0   VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN4_1  fa3_1 T0   VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP4_1  fa3_1 t0_n VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* sense tree, selected tap to sense
* ----------------------------------------------------------------------------
* same selection as the force tree, minimum devices: it carries only a gate
* level 0 on T4, taps to sa0
XMSN0_0  r37 t4_n sa0_0  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_0  r37 T4   sa0_0  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_1  r38 t4_n sa0_1  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_1  r38 T4   sa0_1  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_2  r39 t4_n sa0_2  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_2  r39 T4   sa0_2  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_3  r40 t4_n sa0_3  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_3  r40 T4   sa0_3  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_4  r41 t4_n sa0_4  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_4  r41 T4   sa0_4  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_5  r42 t4_n sa0_5  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_5  r42 T4   sa0_5  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_6  r43 t4_n sa0_6  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_6  r43 T4   sa0_6  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_7  r44 t4_n sa0_7  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_7  r44 T4   sa0_7  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_8  r45 t4_n sa0_8  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_8  r45 T4   sa0_8  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_9  r46 t4_n sa0_9  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_9  r46 T4   sa0_9  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_10 r47 t4_n sa0_10 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_10 r47 T4   sa0_10 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_11 r48 t4_n sa0_11 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_11 r48 T4   sa0_11 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_12 r49 t4_n sa0_12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_12 r49 T4   sa0_12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_13 r50 t4_n sa0_13 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_13 r50 T4   sa0_13 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_14 r51 t4_n sa0_14 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_14 r51 T4   sa0_14 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_15 r52 t4_n sa0_15 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_15 r52 T4   sa0_15 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_16 r53 T4   sa0_0  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_16 r53 t4_n sa0_0  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_17 r54 T4   sa0_1  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_17 r54 t4_n sa0_1  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_18 r55 T4   sa0_2  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_18 r55 t4_n sa0_2  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_19 r56 T4   sa0_3  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_19 r56 t4_n sa0_3  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_20 r57 T4   sa0_4  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_20 r57 t4_n sa0_4  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_21 r58 T4   sa0_5  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_21 r58 t4_n sa0_5  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_22 r59 T4   sa0_6  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_22 r59 t4_n sa0_6  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_23 r60 T4   sa0_7  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_23 r60 t4_n sa0_7  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_24 r61 T4   sa0_8  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_24 r61 t4_n sa0_8  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_25 r62 T4   sa0_9  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_25 r62 t4_n sa0_9  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_26 r63 T4   sa0_10 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_26 r63 t4_n sa0_10 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_27 r64 T4   sa0_11 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_27 r64 t4_n sa0_11 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_28 r65 T4   sa0_12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_28 r65 t4_n sa0_12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_29 r66 T4   sa0_13 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_29 r66 t4_n sa0_13 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_30 r67 T4   sa0_14 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_30 r67 t4_n sa0_14 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0_31 r68 T4   sa0_15 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0_31 r68 t4_n sa0_15 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level 1 on T3, sa0 to sa1
XMSN1_0  sa0_0  t3_n sa1_0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_0  sa0_0  T3   sa1_0 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_1  sa0_1  t3_n sa1_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_1  sa0_1  T3   sa1_1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_2  sa0_2  t3_n sa1_2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_2  sa0_2  T3   sa1_2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_3  sa0_3  t3_n sa1_3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_3  sa0_3  T3   sa1_3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_4  sa0_4  t3_n sa1_4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_4  sa0_4  T3   sa1_4 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_5  sa0_5  t3_n sa1_5 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_5  sa0_5  T3   sa1_5 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_6  sa0_6  t3_n sa1_6 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_6  sa0_6  T3   sa1_6 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_7  sa0_7  t3_n sa1_7 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_7  sa0_7  T3   sa1_7 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_8  sa0_8  T3   sa1_0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_8  sa0_8  t3_n sa1_0 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_9  sa0_9  T3   sa1_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_9  sa0_9  t3_n sa1_1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_10 sa0_10 T3   sa1_2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_10 sa0_10 t3_n sa1_2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_11 sa0_11 T3   sa1_3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_11 sa0_11 t3_n sa1_3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_12 sa0_12 T3   sa1_4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_12 sa0_12 t3_n sa1_4 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_13 sa0_13 T3   sa1_5 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_13 sa0_13 t3_n sa1_5 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_14 sa0_14 T3   sa1_6 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_14 sa0_14 t3_n sa1_6 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1_15 sa0_15 T3   sa1_7 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1_15 sa0_15 t3_n sa1_7 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level 2 on T2, sa1 to sa2
XMSN2_0  sa1_0 t2_n sa2_0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2_0  sa1_0 T2   sa2_0 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2_1  sa1_1 t2_n sa2_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2_1  sa1_1 T2   sa2_1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2_2  sa1_2 t2_n sa2_2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2_2  sa1_2 T2   sa2_2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2_3  sa1_3 t2_n sa2_3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2_3  sa1_3 T2   sa2_3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2_4  sa1_4 T2   sa2_0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2_4  sa1_4 t2_n sa2_0 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2_5  sa1_5 T2   sa2_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2_5  sa1_5 t2_n sa2_1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2_6  sa1_6 T2   sa2_2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2_6  sa1_6 t2_n sa2_2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2_7  sa1_7 T2   sa2_3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2_7  sa1_7 t2_n sa2_3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level 3 on T1, sa2 to sa3
XMSN3_0  sa2_0 t1_n sa3_0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP3_0  sa2_0 T1   sa3_0 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN3_1  sa2_1 t1_n sa3_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP3_1  sa2_1 T1   sa3_1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN3_2  sa2_2 T1   sa3_0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP3_2  sa2_2 t1_n sa3_0 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN3_3  sa2_3 T1   sa3_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP3_3  sa2_3 t1_n sa3_1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level 4 on T0, sa3 to sense
XMSN4_0  sa3_0 t0_n sense VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP4_0  sa3_0 T0   sense VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN4_1  sa3_1 T0   sense VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP4_1  sa3_1 t0_n sense VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* lead from Z to O
* ----------------------------------------------------------------------------
* Cf adds s Cf z to o, a lead of Cf/C1 at fo that cancels the DDA lag of the damping loop.
* It sits outside the V-to-I loop, which a capacitor on F would slow.
XC1 O Z sky130_fd_pr__cap_mim_m3_1 W=13.7 L=13.7
.ends
