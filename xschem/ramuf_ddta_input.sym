v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XIN"
spice_sym_def=".include cells/ramuf_ddta_input.cir"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VBP dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=RSTN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=Y1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=Y3 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=Y2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=YF dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=VBN dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=O1 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=VBA dir=in}
T {VDD} 4 -96 0 0 0.15 0.15 {}
T {VSS} 4 82 0 0 0.15 0.15 {}
T {VBP} -96 -68 0 0 0.15 0.15 {}
T {RSTN} -96 -48 0 0 0.15 0.15 {}
T {Y1} -96 -8 0 0 0.15 0.15 {}
T {Y3} -96 12 0 0 0.15 0.15 {}
T {Y2} -96 32 0 0 0.15 0.15 {}
T {YF} -96 52 0 0 0.15 0.15 {}
T {VBN} 96 -48 0 1 0.15 0.15 {}
T {O1} 96 -8 0 1 0.15 0.15 {}
T {VBA} 96 32 0 1 0.15 0.15 {}
T {MI-MOST input} -50 -30 0 0 0.2 0.2 {}
T {@name} 104 -120 0 0 0.2 0.2 {}
T {@symname} -100 104 0 0 0.15 0.15 {}
