v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 180 120 180 {}
L 4 -120 -20 -120 180 {}
L 4 120 -20 120 180 {}
B 5 137.5 -2.5 142.5 2.5 {name=VDD dir=inout}
L 4 120 0 140 0 {}
T {VDD} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VSS dir=inout}
L 4 120 20 140 20 {}
T {VSS} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=IBIAS dir=inout}
L 4 120 40 140 40 {}
T {IBIAS} 115 34 0 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=RST_N dir=in}
L 4 -140 0 -120 0 {}
T {RST_N} -115 -6 0 0 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=RSTN dir=out}
L 4 120 60 140 60 {}
T {RSTN} 115 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=IB_BS dir=inout}
L 4 120 80 140 80 {}
T {IB_BS} 115 74 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=IB_HP dir=inout}
L 4 120 100 140 100 {}
T {IB_HP} 115 94 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=IB_BP dir=inout}
L 4 120 120 140 120 {}
T {IB_BP} 115 114 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=IB_LP dir=inout}
L 4 120 140 140 140 {}
T {IB_LP} 115 134 0 1 0.2 0.2 {}
B 5 137.5 157.5 142.5 162.5 {name=IB_AP dir=inout}
L 4 120 160 140 160 {}
T {IB_AP} 115 154 0 1 0.2 0.2 {}
T {@symname} -115 185 0 0 0.25 0.25 {}
T {@name} -115 -40 0 0 0.25 0.25 {}
