v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=RFP}
C {iopin.sym} -300 -160 0 1 {name=p2 lab=RFN}
C {iopin.sym} -300 -120 0 1 {name=p3 lab=VL}
C {iopin.sym} -300 -80 0 1 {name=p4 lab=VH}
C {iopin.sym} -300 -40 0 1 {name=p5 lab=SUB}
T {PMOS pair, n-well on VH} -100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1
l=0.2u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -330 2 1 {name=l6 sig_type=std_logic lab=VH}
C {lab_pin.sym} -20 -300 0 0 {name=l7 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 20 -270 2 1 {name=l8 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 20 -300 2 1 {name=l9 sig_type=std_logic lab=VH}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MP2
l=0.2u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 270 -330 2 1 {name=l10 sig_type=std_logic lab=VH}
C {lab_pin.sym} 230 -300 0 0 {name=l11 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 270 -270 2 1 {name=l12 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 270 -300 2 1 {name=l13 sig_type=std_logic lab=VH}
T {Wp 30 um, 6 x 5 um, L 0.2 um. Bank 1 alone carries S_H, 53% at 600 mV (typical).
L 0.2 um rather than 0.13 um: the reverse short-channel effect lowers Vth at ss, 0 C,
which took S_L at 450 mV (slow_cold) from 40.0 to 40.9%} -100 -240 0 0 0.25 0.25 {}
T {NMOS pair, isolated p-well on VL} -100 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1
l=0.2u
w=15u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 70 2 1 {name=l14 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -20 100 0 0 {name=l15 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 20 130 2 1 {name=l16 sig_type=std_logic lab=VL}
C {lab_pin.sym} 20 100 2 1 {name=l17 sig_type=std_logic lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MN2
l=0.2u
w=15u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 270 70 2 1 {name=l18 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 230 100 0 0 {name=l19 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 270 130 2 1 {name=l20 sig_type=std_logic lab=VL}
C {lab_pin.sym} 270 100 2 1 {name=l21 sig_type=std_logic lab=VL}
T {Wn 15 um, 3 x 5 um. Wp = 2 Wn carried the most current per total width
of the ratios 1, 1.5 and 2 in single-stage sweeps} -100 150 0 0 0.25 0.25 {}
C {sg13g2_pr/isolbox.sym} 600 -60 0 0 {name=D1
model=isolbox
l=13u
w=10u
spiceprefix=X}
C {lab_pin.sym} 600 -120 0 0 {name=l22 sig_type=std_logic lab=VL}
C {lab_pin.sym} 600 -60 0 0 {name=l23 sig_type=std_logic lab=VH}
C {lab_pin.sym} 600 0 0 0 {name=l24 sig_type=std_logic lab=SUB}
T {13 x 10 um NWell ring around both pairs. The model inner area stands for the p-well, a slight overestimate} 680 -60 0 0 0.25 0.25 {}
