v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -400 0 0 {name=p1 lab=WB}
C {iopin.sym} -400 -360 0 1 {name=p2 lab=VDD}
C {iopin.sym} -400 -320 0 1 {name=p3 lab=GND}
T {Well bias: WB at half of VDD for the switch wells, zero without VDD} -400 -480 0 0 0.4 0.4 {}
T {Ten equal segments of 420 um, five above WB and five below, so the ratio holds at every corner. About 13 MOhm in all at typical,} -400 400 0 0 0.25 0.25 {}
T {so 0.09 uA at typical and 0.15 uA at fast_hot, where rhigh is lowest. The source resistance at WB is about 3.3 MOhm.} -400 430 0 0 0.25 0.25 {}
T {Half of VDD forward-biases each switch well by about 0.35 V against its channel at 450 mV, which lowers the switch threshold at slow_cold.} -400 460 0 0 0.25 0.25 {}
T {A well that is out loses more through its junctions there, so S_H gives 2 to 4 points less at 900 mV (core bench), with margin left.} -400 490 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=RWT1
w=0.5e-6
l=420e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 -330 2 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -270 2 1 {name=l2 sig_type=std_logic lab=T1}
T {one of ten equal segments, about 1.3 MOhm each} 70 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -300 0 0 {name=RWT2
w=0.5e-6
l=420e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 300 -330 2 1 {name=l3 sig_type=std_logic lab=T1}
C {lab_pin.sym} 300 -270 2 1 {name=l4 sig_type=std_logic lab=T2}
T {as RWT1} 370 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -300 0 0 {name=RWT3
w=0.5e-6
l=420e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 600 -330 2 1 {name=l5 sig_type=std_logic lab=T2}
C {lab_pin.sym} 600 -270 2 1 {name=l6 sig_type=std_logic lab=T3}
T {as RWT1} 670 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -180 0 0 {name=RWT4
w=0.5e-6
l=420e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 -210 2 1 {name=l7 sig_type=std_logic lab=T3}
C {lab_pin.sym} 0 -150 2 1 {name=l8 sig_type=std_logic lab=T4}
T {as RWT1} 70 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -180 0 0 {name=RWT5
w=0.5e-6
l=420e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 300 -210 2 1 {name=l9 sig_type=std_logic lab=T4}
C {lab_pin.sym} 300 -150 2 1 {name=l10 sig_type=std_logic lab=WB}
T {as RWT1} 370 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -180 0 0 {name=RWT6
w=0.5e-6
l=420e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 600 -210 2 1 {name=l11 sig_type=std_logic lab=WB}
C {lab_pin.sym} 600 -150 2 1 {name=l12 sig_type=std_logic lab=T6}
T {as RWT1} 670 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -60 0 0 {name=RWT7
w=0.5e-6
l=420e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 -90 2 1 {name=l13 sig_type=std_logic lab=T6}
C {lab_pin.sym} 0 -30 2 1 {name=l14 sig_type=std_logic lab=T7}
T {as RWT1} 70 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -60 0 0 {name=RWT8
w=0.5e-6
l=420e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 300 -90 2 1 {name=l15 sig_type=std_logic lab=T7}
C {lab_pin.sym} 300 -30 2 1 {name=l16 sig_type=std_logic lab=T8}
T {as RWT1} 370 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -60 0 0 {name=RWT9
w=0.5e-6
l=420e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 600 -90 2 1 {name=l17 sig_type=std_logic lab=T8}
C {lab_pin.sym} 600 -30 2 1 {name=l18 sig_type=std_logic lab=T9}
T {as RWT1} 670 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 120 0 0 {name=RWB
w=0.5e-6
l=420e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 90 2 1 {name=l19 sig_type=std_logic lab=T9}
C {lab_pin.sym} 0 150 2 1 {name=l20 sig_type=std_logic lab=GND}
T {as RWT1} 70 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 120 0 0 {name=CWB
w=30e-6
l=30e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 800 90 2 1 {name=l21 sig_type=std_logic lab=WB}
C {lab_pin.sym} 800 150 2 1 {name=l22 sig_type=std_logic lab=GND}
T {about 1.4 pF. Holds WB against the RF that the four well resistors bring} 870 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -180 0 0 {name=CTOP
w=75e-6
l=44.4e-6
m=10
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 800 -210 2 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -150 2 1 {name=l24 sig_type=std_logic lab=WB}
T {50 pF, ten 75 x 44.4 um pieces. The divider alone would charge the four wells' 10 and 15 pF bootstraps over about 170 us,} 870 -200 0 0 0.2 0.2 {}
T {so CTOP against about 40 pF of wells and CWB lets WB follow VDD up at once, about 10% high, and it returns over that time} 870 -175 0 0 0.2 0.2 {}
