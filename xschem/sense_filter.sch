v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 1 {name=p1 lab=TAP}
C {opin.sym} -400 -360 0 0 {name=p2 lab=IN3_5K}
C {opin.sym} -400 -320 0 0 {name=p3 lab=IN3_20K}
C {opin.sym} -400 -280 0 0 {name=p4 lab=IN2_5K}
C {opin.sym} -400 -240 0 0 {name=p5 lab=IN2_20K}
C {iopin.sym} -400 -200 0 1 {name=p6 lab=GND}
T {Sense filter: TAP divided to the four trigger inputs, each tap with its low-pass capacitor} -400 -480 0 0 0.4 0.4 {}
T {Every trigger rises at Vr and falls at Vf on its input: 313 and 241 mV at typical, 342 and 278 mV at slow_cold, 267 and 182 mV at fast_hot.} -400 300 0 0 0.25 0.25 {}
T {Retune: for wanted rising thresholds T1 < T2 < T3 < T4 at TAP, placed at one corner, take ki = Vr / Ti with that corner's Vr. With L = 405.7 um} -400 330 0 0 0.25 0.25 {}
T {(1.2 MOhm at w = 0.5 um), the segments are RA = (1 - k1) L, RB = (k1 - k2) L, RC = (k2 - k3) L, RD = (k3 - k4) L and RE = k4 L, taps in that order.} -400 360 0 0 0.25 0.25 {}
T {Each falling threshold is then Ti Vf / Vr, so the hysteresis at TAP is 23% of Ti at typical (19% at slow_cold, 32% at fast_hot).} -400 390 0 0 0.25 0.25 {}
T {Today: IN3_20K k1 0.776 (0.40 V), IN3_5K k2 0.672 (0.46 V), IN2_20K k3 0.641 (0.48 V), IN2_5K k4 0.549 (0.56 V), typical. Placed from the core's per-state curves: bank 3 leaves before S_L drops under 35% at fast_hot and after 500 mV at slow_cold, bank 2 leaves before S_M drops under 35% at fast_hot.} -400 420 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=RA
w=0.5e-6
l=90.7e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 -330 2 1 {name=l1 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 0 -270 2 1 {name=l2 sig_type=std_logic lab=IN3_20K}
T {1 - k1. 1.2 MOhm in all, so 0.8 uA from TAP at 1 V} 70 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -180 0 0 {name=RB
w=0.5e-6
l=42.3e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 -210 2 1 {name=l3 sig_type=std_logic lab=IN3_20K}
C {lab_pin.sym} 0 -150 2 1 {name=l4 sig_type=std_logic lab=IN3_5K}
T {k1 - k2} 70 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -60 0 0 {name=RC
w=0.5e-6
l=12.7e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 -90 2 1 {name=l5 sig_type=std_logic lab=IN3_5K}
C {lab_pin.sym} 0 -30 2 1 {name=l6 sig_type=std_logic lab=IN2_20K}
T {k2 - k3} 70 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 60 0 0 {name=RD
w=0.5e-6
l=37.1e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 30 2 1 {name=l7 sig_type=std_logic lab=IN2_20K}
C {lab_pin.sym} 0 90 2 1 {name=l8 sig_type=std_logic lab=IN2_5K}
T {k3 - k4} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 180 0 0 {name=RE
w=0.5e-6
l=222.9e-6
m=1
b=0
body=GND
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 150 2 1 {name=l9 sig_type=std_logic lab=IN2_5K}
C {lab_pin.sym} 0 210 2 1 {name=l10 sig_type=std_logic lab=GND}
T {k4} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C1
w=4e-6
l=4e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 600 -330 2 1 {name=l11 sig_type=std_logic lab=IN3_5K}
C {lab_pin.sym} 600 -270 2 1 {name=l12 sig_type=std_logic lab=GND}
T {about 25 fF. With the divider a 2 to 4 MHz low-pass against the 2 GHz ripple} 670 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -180 0 0 {name=C2
w=4e-6
l=4e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 600 -210 2 1 {name=l13 sig_type=std_logic lab=IN3_20K}
C {lab_pin.sym} 600 -150 2 1 {name=l14 sig_type=std_logic lab=GND}
T {and a sink for the trigger's kick-back. Larger ones lag a fast TAP ramp} 670 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -60 0 0 {name=C3
w=4e-6
l=4e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 600 -90 2 1 {name=l15 sig_type=std_logic lab=IN2_5K}
C {lab_pin.sym} 600 -30 2 1 {name=l16 sig_type=std_logic lab=GND}
T {as C1, so all four taps lag TAP alike} 670 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 60 0 0 {name=C4
w=4e-6
l=4e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 600 30 2 1 {name=l17 sig_type=std_logic lab=IN2_20K}
C {lab_pin.sym} 600 90 2 1 {name=l18 sig_type=std_logic lab=GND}
T {as C1} 670 40 0 0 0.2 0.2 {}
