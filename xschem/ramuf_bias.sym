v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xbias"
spice_sym_def=".include cells/ramuf_bias.cir"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IBIAS dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=RST_N dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=IB_BS dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=IB_HP dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=IB_BP dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=IB_LP dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=IB_AP dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=RSTN dir=out}
T {VDD} 4 -76 0 0 0.15 0.15 {}
T {VSS} 4 62 0 0 0.15 0.15 {}
T {IBIAS} -96 -28 0 0 0.15 0.15 {}
T {RST_N} -96 12 0 0 0.15 0.15 {}
T {IB_BS} 96 -68 0 1 0.15 0.15 {}
T {IB_HP} 96 -48 0 1 0.15 0.15 {}
T {IB_BP} 96 -28 0 1 0.15 0.15 {}
T {IB_LP} 96 -8 0 1 0.15 0.15 {}
T {IB_AP} 96 12 0 1 0.15 0.15 {}
T {RSTN} 96 52 0 1 0.15 0.15 {}
T {bias} -20 40 0 0 0.2 0.2 {}
T {@name} 104 -100 0 0 0.2 0.2 {}
T {@symname} -100 84 0 0 0.15 0.15 {}
