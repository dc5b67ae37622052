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
T {A bank leaves when its enable falls in tens of ns, and its switch gates follow in about 1 us. Tn then charges through MPHn's current limit, and} -400 370 0 0 0.25 0.25 {}
T {the two inverters switch SHn fully on once Tn passes about half the supply, well after the switch is off. A shunt left half on in between dissipates} -400 400 0 0 0.25 0.25 {}
T {the power that it should short. When the enable rises again, MNSn empties Tn and SHn falls in tens of ns, before the switch gates reach threshold.} -400 430 0 0 0.25 0.25 {}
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
T {current limit, about 0.2 uA at typical} 70 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPS2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -330 2 1 {name=l5 sig_type=std_logic lab=VH2}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 20 -270 2 1 {name=l7 sig_type=std_logic lab=T2}
C {lab_pin.sym} 20 -300 2 1 {name=l8 sig_type=std_logic lab=VDD}
T {pull-up switch, minimum size: it only passes the limited current} 70 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MNS2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -210 2 1 {name=l9 sig_type=std_logic lab=T2}
C {lab_pin.sym} -20 -180 0 0 {name=l10 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 20 -150 2 1 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -180 2 1 {name=l12 sig_type=std_logic lab=GND}
T {pull-down, wide so that it empties Tn as the enable passes 0.4 V} 70 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=CT2
model=cap_cmim
w=16.3e-6
l=16.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -90 2 1 {name=l13 sig_type=std_logic lab=T2}
C {lab_pin.sym} 0 -30 2 1 {name=l14 sig_type=std_logic lab=GND}
T {0.4 pF: SHn switches on about 1.6 us after the enable falls (typical), while the switch gates are under 0.3 V after 1.1 us} 70 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPA2
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 2 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 60 0 0 {name=l16 sig_type=std_logic lab=T2}
C {lab_pin.sym} 20 90 2 1 {name=l17 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 20 60 2 1 {name=l18 sig_type=std_logic lab=VDD}
T {first inverter, long devices: its crowbar current while Tn ramps through it stays near 1 uA} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNA2
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 150 2 1 {name=l19 sig_type=std_logic lab=TB2}
C {lab_pin.sym} -20 180 0 0 {name=l20 sig_type=std_logic lab=T2}
C {lab_pin.sym} 20 210 2 1 {name=l21 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 180 2 1 {name=l22 sig_type=std_logic lab=GND}
T {as MPA2} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 270 2 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l24 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 20 330 2 1 {name=l25 sig_type=std_logic lab=SH2}
C {lab_pin.sym} 20 300 2 1 {name=l26 sig_type=std_logic lab=VDD}
T {output inverter: charges a shunt's gate (1.2 pF for bank 3) in about 30 ns} 70 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MNB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 390 2 1 {name=l27 sig_type=std_logic lab=SH2}
C {lab_pin.sym} -20 420 0 0 {name=l28 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 20 450 2 1 {name=l29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 420 2 1 {name=l30 sig_type=std_logic lab=GND}
T {empties the shunt's gate in about 20 ns} 70 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -420 0 0 {name=MPH3
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 -450 2 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -420 0 0 {name=l32 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 -390 2 1 {name=l33 sig_type=std_logic lab=VH3}
C {lab_pin.sym} 920 -420 2 1 {name=l34 sig_type=std_logic lab=VDD}
T {as MPH2, one limit a bank so that the two delays do not share it} 970 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPS3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 -330 2 1 {name=l35 sig_type=std_logic lab=VH3}
C {lab_pin.sym} 880 -300 0 0 {name=l36 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 920 -270 2 1 {name=l37 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 -300 2 1 {name=l38 sig_type=std_logic lab=VDD}
T {as MPS2} 970 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -180 0 0 {name=MNS3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 -210 2 1 {name=l39 sig_type=std_logic lab=T3}
C {lab_pin.sym} 880 -180 0 0 {name=l40 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 920 -150 2 1 {name=l41 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 -180 2 1 {name=l42 sig_type=std_logic lab=GND}
T {as MNS2} 970 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -60 0 0 {name=CT3
model=cap_cmim
w=16.3e-6
l=16.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -90 2 1 {name=l43 sig_type=std_logic lab=T3}
C {lab_pin.sym} 900 -30 2 1 {name=l44 sig_type=std_logic lab=GND}
T {as CT2} 970 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=MPA3
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 30 2 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 60 0 0 {name=l46 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 90 2 1 {name=l47 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 920 60 2 1 {name=l48 sig_type=std_logic lab=VDD}
T {as MPA2} 970 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MNA3
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 150 2 1 {name=l49 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 880 180 0 0 {name=l50 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 210 2 1 {name=l51 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 180 2 1 {name=l52 sig_type=std_logic lab=GND}
T {as MNA2} 970 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPB3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 270 2 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=l54 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 920 330 2 1 {name=l55 sig_type=std_logic lab=SH3}
C {lab_pin.sym} 920 300 2 1 {name=l56 sig_type=std_logic lab=VDD}
T {as MPB2} 970 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=MNB3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 390 2 1 {name=l57 sig_type=std_logic lab=SH3}
C {lab_pin.sym} 880 420 0 0 {name=l58 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 920 450 2 1 {name=l59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 420 2 1 {name=l60 sig_type=std_logic lab=GND}
T {as MNB2} 970 400 0 0 0.2 0.2 {}
