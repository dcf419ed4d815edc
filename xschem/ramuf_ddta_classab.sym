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
L 4 -120 80 120 80 {}
L 4 -120 -20 -120 80 {}
L 4 120 -20 120 80 {}
B 5 137.5 -2.5 142.5 2.5 {name=VDD dir=inout}
L 4 120 0 140 0 {}
T {VDD} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VSS dir=inout}
L 4 120 20 140 20 {}
T {VSS} 115 14 0 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBP dir=in}
L 4 -140 0 -120 0 {}
T {VBP} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VBN dir=in}
L 4 -140 20 -120 20 {}
T {VBN} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=O1 dir=in}
L 4 -140 40 -120 40 {}
T {O1} -115 34 0 0 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=Z dir=out}
L 4 120 40 140 40 {}
T {Z} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=VBA dir=out}
L 4 120 60 140 60 {}
T {VBA} 115 54 0 1 0.2 0.2 {}
T {@symname} -115 85 0 0 0.25 0.25 {}
T {@name} -115 -40 0 0 0.25 0.25 {}
