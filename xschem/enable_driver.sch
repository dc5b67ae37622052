v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 1 {name=p1 lab=B2}
C {ipin.sym} -400 -380 0 1 {name=p2 lab=B2D}
C {ipin.sym} -400 -360 0 1 {name=p3 lab=X3}
C {opin.sym} -400 -320 0 0 {name=p4 lab=EN2}
C {opin.sym} -400 -280 0 0 {name=p5 lab=EN3}
C {iopin.sym} -400 -240 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 -200 0 1 {name=p7 lab=GND}
T {Enable drivers: strong pull-downs, pull-ups through one shared current limit} -400 -480 0 0 0.4 0.4 {}
T {B2D is B2 through a faster filter of its own, so that the heavy hold on B2 does not delay the pull-down. While they differ, MNS2 takes at most MPL's current.} -400 270 0 0 0.25 0.25 {}
T {B2 and X3 high take banks 2 and 3 out. A bank leaves in tens of ns through MNS2 or MNS3, and returns with its switch-gate charge} -400 300 0 0 0.25 0.25 {}
T {drawn through MPL, so both returns together never draw more than about 3 uA from VDD at typical.} -400 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=MPL
l=6u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -450 2 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -420 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -390 2 1 {name=l3 sig_type=std_logic lab=VL}
C {lab_pin.sym} 20 -420 2 1 {name=l4 sig_type=std_logic lab=VDD}
T {pull-up current limit for both enables, about 2.7 uA at typical. Long, so that it needs no reference} 70 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPS2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -330 2 1 {name=l5 sig_type=std_logic lab=VL}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=B2}
C {lab_pin.sym} 20 -270 2 1 {name=l7 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 20 -300 2 1 {name=l8 sig_type=std_logic lab=VDD}
T {pull-up switch. Minimum size, so that VL swinging under the other return couples little into B2, and little charge reaches VL when it turns off} 70 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MNS2
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -210 2 1 {name=l9 sig_type=std_logic lab=EN2}
C {lab_pin.sym} -20 -180 0 0 {name=l10 sig_type=std_logic lab=B2D}
C {lab_pin.sym} 20 -150 2 1 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -180 2 1 {name=l12 sig_type=std_logic lab=GND}
T {pull-down, about 40 uA, so EN2 falls in tens of ns with its 0.3 pF and holds low against the returning gate charge} 70 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPS3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 -330 2 1 {name=l13 sig_type=std_logic lab=VL}
C {lab_pin.sym} 780 -300 0 0 {name=l14 sig_type=std_logic lab=X3}
C {lab_pin.sym} 820 -270 2 1 {name=l15 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 820 -300 2 1 {name=l16 sig_type=std_logic lab=VDD}
T {as MPS2} 870 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MNS3
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -210 2 1 {name=l17 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 780 -180 0 0 {name=l18 sig_type=std_logic lab=X3}
C {lab_pin.sym} 820 -150 2 1 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 -180 2 1 {name=l20 sig_type=std_logic lab=GND}
T {as MNS2} 870 -200 0 0 0.2 0.2 {}
