v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=PP}
C {iopin.sym} -300 -160 0 1 {name=p2 lab=PN}
C {iopin.sym} -300 -120 0 1 {name=p3 lab=BP}
C {iopin.sym} -300 -80 0 1 {name=p4 lab=BN}
C {iopin.sym} -300 -40 0 1 {name=p5 lab=EN}
C {iopin.sym} -300 0 0 1 {name=p6 lab=WB}
C {iopin.sym} -300 40 0 1 {name=p7 lab=NW}
C {iopin.sym} -300 80 0 1 {name=p8 lab=GND}
T {leg P} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MP
l=0.13u
w=2000u
ng=400
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 -230 2 1 {name=l8 sig_type=std_logic lab=PP}
C {lab_pin.sym} 80 -200 0 0 {name=l9 sig_type=std_logic lab=GP}
C {lab_pin.sym} 120 -170 2 1 {name=l10 sig_type=std_logic lab=BP}
C {lab_pin.sym} 120 -200 2 1 {name=l11 sig_type=std_logic lab=WP}
T {2000 um, 400 x 5 um. Against 1000 um it gains 0.5 points in S_L
at 450 mV (slow_cold). 6.4 pC of gate charge for the pair (typical)} 160 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -50 -80 0 0 {name=RGP
w=0.5e-6
l=70e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -50 -110 0 0 {name=l12 sig_type=std_logic lab=EN}
C {lab_pin.sym} -50 -50 0 0 {name=l13 sig_type=std_logic lab=GP}
C {sg13g2_pr/rhigh.sym} 250 -80 0 0 {name=RBP
w=0.5e-6
l=70e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 250 -110 0 0 {name=l14 sig_type=std_logic lab=WP}
C {lab_pin.sym} 250 -50 0 0 {name=l15 sig_type=std_logic lab=WB}
T {rhigh 70 x 0.5 um, about 220 kOhm. Large against the gate and well
reactance at 1 GHz, so both follow the channel and the resistors carry little RF} -50 0 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -80 0 0 {name=CBP
model=cap_cmim
w=41e-6
l=82e-6
m=2
spiceprefix=X}
C {lab_pin.sym} 400 -110 0 0 {name=l16 sig_type=std_logic lab=WP}
C {lab_pin.sym} 400 -50 0 0 {name=l17 sig_type=std_logic lab=PP}
T {10 pF well bootstrap in two halves, as MIM.g allows 5625 um^2 a device, bottom plate on the port side.
About 8 times the 1.2 pF well load, so the well
follows the channel and gate to well stays near its DC} 430 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 150 300 0 0 {name=RDP
w=0.5e-6
l=35e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 150 270 0 0 {name=l18 sig_type=std_logic lab=PP}
C {lab_pin.sym} 150 330 0 0 {name=l19 sig_type=std_logic lab=BP}
T {about 110 kOhm across the switch. With the leg off and the bank's first
stage capacitor-coupled, the bank-side line has no DC path and the junctions
pumped it to 1.37 V (fast_hot, 900 mV, S_H). It now sits at the port's DC level.
220 kOhm still let it reach 1.37 V at slow_cold with VDD absent} 100 380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -50 160 0 0 {name=CEP
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -50 130 0 0 {name=l20 sig_type=std_logic lab=EN}
C {lab_pin.sym} -50 190 0 0 {name=l21 sig_type=std_logic lab=GND}
T {150 fF keeps the RF on the
gate resistor off the enable line} 0 140 0 0 0.25 0.25 {}
C {sg13g2_pr/isolbox.sym} 500 300 0 0 {name=DP
model=isolbox
l=45u
w=36u
spiceprefix=X}
C {lab_pin.sym} 500 240 0 0 {name=l22 sig_type=std_logic lab=WP}
C {lab_pin.sym} 500 300 0 0 {name=l23 sig_type=std_logic lab=NW}
C {lab_pin.sym} 500 360 0 0 {name=l24 sig_type=std_logic lab=GND}
T {45 x 36 um isolated p-well for this leg alone} 520 380 0 0 0.25 0.25 {}
T {leg N} 800 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MN
l=0.13u
w=2000u
ng=400
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 -230 2 1 {name=l25 sig_type=std_logic lab=PN}
C {lab_pin.sym} 880 -200 0 0 {name=l26 sig_type=std_logic lab=GN}
C {lab_pin.sym} 920 -170 2 1 {name=l27 sig_type=std_logic lab=BN}
C {lab_pin.sym} 920 -200 2 1 {name=l28 sig_type=std_logic lab=WN}
T {2000 um, 400 x 5 um. Against 1000 um it gains 0.5 points in S_L
at 450 mV (slow_cold). 6.4 pC of gate charge for the pair (typical)} 960 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 750 -80 0 0 {name=RGN
w=0.5e-6
l=70e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 750 -110 0 0 {name=l29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 750 -50 0 0 {name=l30 sig_type=std_logic lab=GN}
C {sg13g2_pr/rhigh.sym} 1050 -80 0 0 {name=RBN
w=0.5e-6
l=70e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1050 -110 0 0 {name=l31 sig_type=std_logic lab=WN}
C {lab_pin.sym} 1050 -50 0 0 {name=l32 sig_type=std_logic lab=WB}
T {rhigh 70 x 0.5 um, about 220 kOhm. Large against the gate and well
reactance at 1 GHz, so both follow the channel and the resistors carry little RF} 750 0 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -80 0 0 {name=CBN
model=cap_cmim
w=41e-6
l=82e-6
m=2
spiceprefix=X}
C {lab_pin.sym} 1200 -110 0 0 {name=l33 sig_type=std_logic lab=WN}
C {lab_pin.sym} 1200 -50 0 0 {name=l34 sig_type=std_logic lab=PN}
T {10 pF well bootstrap in two halves, as MIM.g allows 5625 um^2 a device, bottom plate on the port side.
About 8 times the 1.2 pF well load, so the well
follows the channel and gate to well stays near its DC} 1230 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 950 300 0 0 {name=RDN
w=0.5e-6
l=35e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 950 270 0 0 {name=l35 sig_type=std_logic lab=PN}
C {lab_pin.sym} 950 330 0 0 {name=l36 sig_type=std_logic lab=BN}
T {about 110 kOhm across the switch. With the leg off and the bank's first
stage capacitor-coupled, the bank-side line has no DC path and the junctions
pumped it to 1.37 V (fast_hot, 900 mV, S_H). It now sits at the port's DC level.
220 kOhm still let it reach 1.37 V at slow_cold with VDD absent} 900 380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 750 160 0 0 {name=CEN
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 750 130 0 0 {name=l37 sig_type=std_logic lab=EN}
C {lab_pin.sym} 750 190 0 0 {name=l38 sig_type=std_logic lab=GND}
T {150 fF keeps the RF on the
gate resistor off the enable line} 800 140 0 0 0.25 0.25 {}
C {sg13g2_pr/isolbox.sym} 1300 300 0 0 {name=DN
model=isolbox
l=45u
w=36u
spiceprefix=X}
C {lab_pin.sym} 1300 240 0 0 {name=l39 sig_type=std_logic lab=WN}
C {lab_pin.sym} 1300 300 0 0 {name=l40 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1300 360 0 0 {name=l41 sig_type=std_logic lab=GND}
T {45 x 36 um isolated p-well for this leg alone} 1320 380 0 0 0.25 0.25 {}
