v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XVI"
spice_sym_def=".include cells/ramuf_ddta_vtoi.cir"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
L 4 -120 40 -100 40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VBP dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VBN dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VCM dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=EN dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=Z dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=FB dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=T0 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=T1 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=T2 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=T3 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=T4 dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=F dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=O dir=out}
T {VDD} 4 -136 0 0 0.15 0.15 {}
T {VSS} 4 122 0 0 0.15 0.15 {}
T {VBP} -96 -128 0 0 0.15 0.15 {}
T {VBN} -96 -108 0 0 0.15 0.15 {}
T {VCM} -96 -88 0 0 0.15 0.15 {}
T {EN} -96 -68 0 0 0.15 0.15 {}
T {Z} -96 -28 0 0 0.15 0.15 {}
T {FB} -96 12 0 0 0.15 0.15 {}
T {T0} -96 32 0 0 0.15 0.15 {}
T {T1} -96 52 0 0 0.15 0.15 {}
T {T2} -96 72 0 0 0.15 0.15 {}
T {T3} -96 92 0 0 0.15 0.15 {}
T {T4} -96 112 0 0 0.15 0.15 {}
T {F} 96 -28 0 1 0.15 0.15 {}
T {O} 96 12 0 1 0.15 0.15 {}
T {V to I} -30 -40 0 0 0.2 0.2 {}
T {@name} 104 -160 0 0 0.2 0.2 {}
T {@symname} -100 144 0 0 0.15 0.15 {}
