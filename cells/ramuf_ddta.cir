* ============================================================================
* ramuf_ddta.cir    One DDTA from its four leaf cells
* ============================================================================
.subckt ramuf_ddta VDD VSS VBP RSTN VCM Y1 Y2 Y3 Z W O T0 T1 T2 T3 T4
*.PININFO VDD:B VSS:B VBP:B RSTN:I VCM:B Y1:I Y2:I Y3:I Z:O W:O O:O T0:I T1:I T2:I T3:I T4:I

* DDA input stage, z fed back to YF
XIN VDD VSS VBP RSTN Y1 Y2 Y3 Z VBN O1 VBA ramuf_ddta_input
* class-AB stage drives z
XAB VDD VSS VBP VBN O1 Z VBA ramuf_ddta_classab
* w follower, loop closed here
XFOL VDD VSS VBN Z W W ramuf_ddta_follower
* V-to-I loop closed at F
XVI VDD VSS VCM VBP VBN Z F F O T0 T1 T2 T3 T4 ramuf_ddta_vtoi

* wire loads between the leaves
Cw_o1 O1 VSS 3f
Cw_z Z VSS 5f
Cw_vbn VBN VSS 5f
Cw_vba VBA VSS 2f
Cw_f F VSS 2f
.ends
