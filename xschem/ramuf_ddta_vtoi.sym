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
B 5 137.5 37.5 142.5 42.5 {name=VCM dir=inout}
L 4 120 40 140 40 {}
T {VCM} 115 34 0 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBP dir=in}
L 4 -140 0 -120 0 {}
T {VBP} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VBN dir=in}
L 4 -140 20 -120 20 {}
T {VBN} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=Z dir=in}
L 4 -140 40 -120 40 {}
T {Z} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=FB dir=in}
L 4 -140 60 -120 60 {}
T {FB} -115 54 0 0 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=F dir=inout}
L 4 120 60 140 60 {}
T {F} 115 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=O dir=out}
L 4 120 80 140 80 {}
T {O} 115 74 0 1 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=T0 dir=in}
L 4 -140 80 -120 80 {}
T {T0} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=T1 dir=in}
L 4 -140 100 -120 100 {}
T {T1} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=T2 dir=in}
L 4 -140 120 -120 120 {}
T {T2} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=T3 dir=in}
L 4 -140 140 -120 140 {}
T {T3} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=T4 dir=in}
L 4 -140 160 -120 160 {}
T {T4} -115 154 0 0 0.2 0.2 {}
T {@symname} -115 185 0 0 0.25 0.25 {}
T {@name} -115 -40 0 0 0.25 0.25 {}
