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
C {iopin.sym} -300 0 0 1 {name=p6 lab=NW}
C {iopin.sym} -300 40 0 1 {name=p7 lab=GND}
T {leg P} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MP
l=0.13u
w=1500u
ng=300
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 -230 2 1 {name=l8 sig_type=std_logic lab=PP}
C {lab_pin.sym} 80 -200 0 0 {name=l9 sig_type=std_logic lab=GP}
C {lab_pin.sym} 120 -170 2 1 {name=l10 sig_type=std_logic lab=BP}
C {lab_pin.sym} 120 -200 2 1 {name=l11 sig_type=std_logic lab=WP}
T {1500 um, 300 x 5 um. Bank 3 draws about 2.6 mA of reactive current at 450 mV, so this
switch still takes 5.8% of the port power there (typical). 3000 um gained 0.2 points,
and the larger off switch would pass more RF into bank 3 (3.5% of the power in S_M at 600 mV)} 160 -300 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 250 -50 0 0 {name=l15 sig_type=std_logic lab=GND}
T {rhigh 70 x 0.5 um, about 207 kOhm. Large against the gate
and well reactance at 1 GHz, so both follow the channel} -50 0 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -50 160 0 0 {name=CEP
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -50 130 0 0 {name=l16 sig_type=std_logic lab=EN}
C {lab_pin.sym} -50 190 0 0 {name=l17 sig_type=std_logic lab=GND}
T {150 fF keeps the RF on the
resistor off the enable line} 0 140 0 0 0.25 0.25 {}
C {sg13g2_pr/isolbox.sym} 500 -140 0 0 {name=DP
model=isolbox
l=45u
w=30u
spiceprefix=X}
C {lab_pin.sym} 500 -200 0 0 {name=l18 sig_type=std_logic lab=WP}
C {lab_pin.sym} 500 -140 0 0 {name=l19 sig_type=std_logic lab=NW}
C {lab_pin.sym} 500 -80 0 0 {name=l20 sig_type=std_logic lab=GND}
T {45 x 30 um isolated p-well
for this leg alone} 520 -60 0 0 0.25 0.25 {}
T {leg N} 700 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MN
l=0.13u
w=1500u
ng=300
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -230 2 1 {name=l21 sig_type=std_logic lab=PN}
C {lab_pin.sym} 780 -200 0 0 {name=l22 sig_type=std_logic lab=GN}
C {lab_pin.sym} 820 -170 2 1 {name=l23 sig_type=std_logic lab=BN}
C {lab_pin.sym} 820 -200 2 1 {name=l24 sig_type=std_logic lab=WN}
T {1500 um, 300 x 5 um. Bank 3 draws about 2.6 mA of reactive current at 450 mV, so this
switch still takes 5.8% of the port power there (typical). 3000 um gained 0.2 points,
and the larger off switch would pass more RF into bank 3 (3.5% of the power in S_M at 600 mV)} 860 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 650 -80 0 0 {name=RGN
w=0.5e-6
l=70e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 650 -110 0 0 {name=l25 sig_type=std_logic lab=EN}
C {lab_pin.sym} 650 -50 0 0 {name=l26 sig_type=std_logic lab=GN}
C {sg13g2_pr/rhigh.sym} 950 -80 0 0 {name=RBN
w=0.5e-6
l=70e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 950 -110 0 0 {name=l27 sig_type=std_logic lab=WN}
C {lab_pin.sym} 950 -50 0 0 {name=l28 sig_type=std_logic lab=GND}
T {rhigh 70 x 0.5 um, about 207 kOhm. Large against the gate
and well reactance at 1 GHz, so both follow the channel} 650 0 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 650 160 0 0 {name=CEN
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 650 130 0 0 {name=l29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 650 190 0 0 {name=l30 sig_type=std_logic lab=GND}
T {150 fF keeps the RF on the
resistor off the enable line} 700 140 0 0 0.25 0.25 {}
C {sg13g2_pr/isolbox.sym} 1200 -140 0 0 {name=DN
model=isolbox
l=45u
w=30u
spiceprefix=X}
C {lab_pin.sym} 1200 -200 0 0 {name=l31 sig_type=std_logic lab=WN}
C {lab_pin.sym} 1200 -140 0 0 {name=l32 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1200 -80 0 0 {name=l33 sig_type=std_logic lab=GND}
T {45 x 30 um isolated p-well
for this leg alone} 1220 -60 0 0 0.25 0.25 {}
