v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramuf_ddta    One DDTA from its four leaf cells} -300 -620 0 0 0.4 0.4 {}
T {z is fed back to the YF input, so z = y1 - y2 + y3} -300 -560 0 0 0.25 0.25 {}
T {the V-to-I loop is closed from F to FB} 820 540 0 0 0.25 0.25 {}
N 120 0 280 0 {lab=O1}
N 120 40 280 40 {lab=VBA}
N 120 -40 200 -40 {lab=VBN}
N 200 -40 280 -40 {lab=VBN}
N 200 -340 200 -40 {lab=VBN}
N 200 -340 700 -340 {lab=VBN}
N 700 -340 780 -340 {lab=VBN}
N 700 -340 700 200 {lab=VBN}
N 700 200 780 200 {lab=VBN}
N 520 0 640 0 {lab=Z}
N 640 -300 640 0 {lab=Z}
N 640 -300 780 -300 {lab=Z}
N 640 0 640 280 {lab=Z}
N 640 280 780 280 {lab=Z}
N 640 280 640 520 {lab=Z}
N -200 520 640 520 {lab=Z}
N 640 520 720 520 {lab=Z}
N -200 60 -200 520 {lab=Z}
N -200 60 -120 60 {lab=Z}
N 1020 -300 1060 -300 {lab=W}
N 1060 -300 1140 -300 {lab=W}
N 1060 -300 1060 -160 {lab=W}
N 740 -160 1060 -160 {lab=W}
N 740 -260 740 -160 {lab=W}
N 740 -260 780 -260 {lab=W}
N 1020 280 1060 280 {lab=F}
N 1060 280 1060 500 {lab=F}
N 740 500 1060 500 {lab=F}
N 740 320 740 500 {lab=F}
N 740 320 780 320 {lab=F}
C {devices/iopin.sym} -300 -460 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -430 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -400 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -120 -40 0 0 {name=p4 lab=RSTN}
C {devices/iopin.sym} 780 220 0 1 {name=p5 lab=VCM}
C {devices/ipin.sym} 780 240 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} -120 0 0 0 {name=p7 lab=Y1}
C {devices/ipin.sym} -120 40 0 0 {name=p8 lab=Y2}
C {devices/ipin.sym} -120 20 0 0 {name=p9 lab=Y3}
C {devices/opin.sym} 720 520 0 0 {name=p10 lab=Z}
C {devices/opin.sym} 1140 -300 0 0 {name=p11 lab=W}
C {devices/opin.sym} 1020 320 0 0 {name=p12 lab=O}
C {devices/ipin.sym} 780 340 0 0 {name=p13 lab=T0}
C {devices/ipin.sym} 780 360 0 0 {name=p14 lab=T1}
C {devices/ipin.sym} 780 380 0 0 {name=p15 lab=T2}
C {devices/ipin.sym} 780 400 0 0 {name=p16 lab=T3}
C {devices/ipin.sym} 780 420 0 0 {name=p17 lab=T4}
C {ramuf_ddta_input.sym} 0 0 0 0 {name=XIN}
C {ramuf_ddta_classab.sym} 400 0 0 0 {name=XAB}
C {ramuf_ddta_follower.sym} 900 -300 0 0 {name=XFOL}
C {ramuf_ddta_vtoi.sym} 900 300 0 0 {name=XVI}
C {devices/lab_pin.sym} 0 -120 3 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 400 -120 3 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 900 -400 3 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 900 140 3 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 0 120 1 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 400 120 1 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 900 -200 1 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 900 460 1 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 780 180 0 0 {name=l11 lab=VBP}
C {devices/lab_wire.sym} 200 0 0 0 {name=l12 lab=O1}
C {devices/lab_wire.sym} 200 40 0 0 {name=l13 lab=VBA}
C {devices/lab_wire.sym} 450 -340 0 0 {name=l14 lab=VBN}
C {devices/lab_wire.sym} 1060 400 1 0 {name=l15 lab=F}
