v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 1 {name=p1 lab=EN2}
C {ipin.sym} -400 -380 0 1 {name=p2 lab=EN3}
C {opin.sym} -400 -340 0 0 {name=p3 lab=SH2}
C {opin.sym} -400 -300 0 0 {name=p4 lab=SH3}
C {iopin.sym} -400 -240 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 1 {name=p6 lab=GND}
T {Shunt drivers: the gate of each bank's line shunt, high only while the bank is out} -400 -480 0 0 0.4 0.4 {}
T {A bank leaves when its enable falls in tens of ns and its switch gates follow in a few hundred ns. SHn then rises through MPHn's current limit, so the} -400 270 0 0 0.25 0.25 {}
T {shunt turns on about 1 us later, once the switch is off. When the enable rises again, MNSn empties SHn before the switch gates reach threshold.} -400 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=MPH2
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -450 2 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -420 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -390 2 1 {name=l3 sig_type=std_logic lab=VH2}
C {lab_pin.sym} 20 -420 2 1 {name=l4 sig_type=std_logic lab=VDD}
T {pull-up current limit, a fifth of a uA at typical. The shunt's gate reaches threshold about 2 us after the enable falls, well after the switch gates (1 us to 0.3 V)} 70 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPS2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -330 2 1 {name=l5 sig_type=std_logic lab=VH2}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 20 -270 2 1 {name=l7 sig_type=std_logic lab=SH2}
C {lab_pin.sym} 20 -300 2 1 {name=l8 sig_type=std_logic lab=VDD}
T {pull-up switch, minimum size: it only passes the limited current} 70 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MNS2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -210 2 1 {name=l9 sig_type=std_logic lab=SH2}
C {lab_pin.sym} -20 -180 0 0 {name=l10 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 20 -150 2 1 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -180 2 1 {name=l12 sig_type=std_logic lab=GND}
T {pull-down, wide so that it already sinks tens of uA as the enable passes 0.4 V and empties the shunt's gate before the switch gates, which lag the enable through 207 kOhm, reach threshold} 70 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -420 0 0 {name=MPH3
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 -450 2 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -420 0 0 {name=l14 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 -390 2 1 {name=l15 sig_type=std_logic lab=VH3}
C {lab_pin.sym} 920 -420 2 1 {name=l16 sig_type=std_logic lab=VDD}
T {as MPH2, one limit for each bank so that the two shunts do not wait on each other} 970 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPS3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 -330 2 1 {name=l17 sig_type=std_logic lab=VH3}
C {lab_pin.sym} 880 -300 0 0 {name=l18 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 920 -270 2 1 {name=l19 sig_type=std_logic lab=SH3}
C {lab_pin.sym} 920 -300 2 1 {name=l20 sig_type=std_logic lab=VDD}
T {as MPS2} 970 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -180 0 0 {name=MNS3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 -210 2 1 {name=l21 sig_type=std_logic lab=SH3}
C {lab_pin.sym} 880 -180 0 0 {name=l22 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 920 -150 2 1 {name=l23 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 -180 2 1 {name=l24 sig_type=std_logic lab=GND}
T {as MNS2} 970 -200 0 0 0.2 0.2 {}
