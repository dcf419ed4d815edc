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
L 4 -120 120 120 120 {}
L 4 -120 -20 -120 120 {}
L 4 120 -20 120 120 {}
B 5 137.5 -2.5 142.5 2.5 {name=VDD dir=inout}
L 4 120 0 140 0 {}
T {VDD} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VSS dir=inout}
L 4 120 20 140 20 {}
T {VSS} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=VBP dir=inout}
L 4 120 40 140 40 {}
T {VBP} 115 34 0 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=RSTN dir=in}
L 4 -140 0 -120 0 {}
T {RSTN} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=Y1 dir=in}
L 4 -140 20 -120 20 {}
T {Y1} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=Y2 dir=in}
L 4 -140 40 -120 40 {}
T {Y2} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=Y3 dir=in}
L 4 -140 60 -120 60 {}
T {Y3} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=YF dir=in}
L 4 -140 80 -120 80 {}
T {YF} -115 74 0 0 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=VBN dir=out}
L 4 120 60 140 60 {}
T {VBN} 115 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=O1 dir=out}
L 4 120 80 140 80 {}
T {O1} 115 74 0 1 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=VBA dir=in}
L 4 -140 100 -120 100 {}
T {VBA} -115 94 0 0 0.2 0.2 {}
T {@symname} -115 125 0 0 0.25 0.25 {}
T {@name} -115 -40 0 0 0.25 0.25 {}
