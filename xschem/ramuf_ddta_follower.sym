v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XFOL"
spice_sym_def=".include cells/ramuf_ddta_follower.cir"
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
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VBN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=INN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
T {VDD} 4 -76 0 0 0.15 0.15 {}
T {VSS} 4 62 0 0 0.15 0.15 {}
T {VBN} -96 -48 0 0 0.15 0.15 {}
T {INP} -96 -8 0 0 0.15 0.15 {}
T {INN} -96 32 0 0 0.15 0.15 {}
T {OUT} 96 -8 0 1 0.15 0.15 {}
T {follower} -36 -30 0 0 0.2 0.2 {}
T {@name} 104 -100 0 0 0.2 0.2 {}
T {@symname} -100 84 0 0 0.15 0.15 {}
