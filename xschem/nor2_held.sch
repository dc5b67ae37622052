v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 1 {name=p1 lab=A}
C {ipin.sym} -400 -360 0 1 {name=p2 lab=B}
C {opin.sym} -400 -320 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -280 0 1 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 1 {name=p5 lab=GND}
T {NOR2 with its series node held: M follows VDD through MPA or ground through MNH, whatever the inputs} -400 -480 0 0 0.4 0.4 {}
T {A goes to the input that is high in more states, so M is pulled low by MNH while both PMOS are off.} -400 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -330 2 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -270 2 1 {name=l3 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 -300 2 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum size: small overlap into the RC-held inputs, and a hold of a few kOhm} 70 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -210 2 1 {name=l5 sig_type=std_logic lab=M}
C {lab_pin.sym} -20 -180 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -150 2 1 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -180 2 1 {name=l8 sig_type=std_logic lab=VDD}
T {as MPA} 70 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MNA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -330 2 1 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 780 -300 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -270 2 1 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 -300 2 1 {name=l12 sig_type=std_logic lab=GND}
T {as MPA} 870 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MNB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -210 2 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 780 -180 0 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 -150 2 1 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 -180 2 1 {name=l16 sig_type=std_logic lab=GND}
T {as MPA} 870 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=MNH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -90 2 1 {name=l17 sig_type=std_logic lab=M}
C {lab_pin.sym} 780 -60 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -30 2 1 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 -60 2 1 {name=l20 sig_type=std_logic lab=GND}
T {holds M low while MPA is off. Shares A with MPA, so the two never conduct together} 870 -80 0 0 0.2 0.2 {}
