v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 1 {name=p1 lab=IN}
C {ipin.sym} -400 -360 0 1 {name=p2 lab=EN}
C {ipin.sym} -400 -320 0 1 {name=p3 lab=EN_N}
C {ipin.sym} -400 -280 0 1 {name=p4 lab=RST}
C {opin.sym} -400 -240 0 0 {name=p5 lab=Y}
C {iopin.sym} -400 -200 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 -160 0 1 {name=p7 lab=GND}
T {Current-starved Schmitt trigger: Y high above the rising threshold} -400 -480 0 0 0.4 0.4 {}
T {Typical: rising 0.313 V, falling 0.241 V at IN. MP1 alone sets the falling threshold, MP1 with MP2 the rising one.} -400 300 0 0 0.25 0.25 {}
T {The starve gates sit on GND, so the large starve devices never switch and couple nothing into the enable lines. MPE cuts them off.} -400 340 0 0 0.25 0.25 {}
T {Disabled (EN low, EN_N high), MPK, MP7, MP8 and MP9 pull K, A, N and P to VDD, MN6 holds Y low and MP3 joins Q to P,} -400 370 0 0 0.25 0.25 {}
T {so every node of a disabled trigger is driven and the cell draws only leakage. RST high pulls Y low in either state.} -400 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=MPE
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -570 2 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -540 0 0 {name=l2 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 20 -510 2 1 {name=l3 sig_type=std_logic lab=K}
C {lab_pin.sym} 20 -540 2 1 {name=l4 sig_type=std_logic lab=VDD}
T {enable switch of both starve legs. About 0.2 kOhm, so K stays within a fraction of a mV of VDD while the channels of MP1 and MP2 swing with P and Q} 70 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -540 0 0 {name=MPK
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 -570 2 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -540 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 -510 2 1 {name=l7 sig_type=std_logic lab=K}
C {lab_pin.sym} 820 -540 2 1 {name=l8 sig_type=std_logic lab=VDD}
T {holds K at VDD while disabled, and takes the charge of MPE as it turns off, so about 2 kOhm} 870 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=MP1
l=60u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -450 2 1 {name=l9 sig_type=std_logic lab=K}
C {lab_pin.sym} -20 -420 0 0 {name=l10 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -390 2 1 {name=l11 sig_type=std_logic lab=P}
C {lab_pin.sym} 20 -420 2 1 {name=l12 sig_type=std_logic lab=VDD}
T {starve, held leg, about 0.2 uA. Long, so that it needs no reference} 70 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -420 0 0 {name=MP2
l=60u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 -450 2 1 {name=l13 sig_type=std_logic lab=K}
C {lab_pin.sym} 780 -420 0 0 {name=l14 sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 -390 2 1 {name=l15 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 -420 2 1 {name=l16 sig_type=std_logic lab=VDD}
T {starve, switched leg. Its width sets the hysteresis, about 21% of the rising threshold} 870 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP3
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 -330 2 1 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 -300 0 0 {name=l18 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 -270 2 1 {name=l19 sig_type=std_logic lab=P}
C {lab_pin.sym} 820 -300 2 1 {name=l20 sig_type=std_logic lab=VDD}
T {hysteresis switch, on while Y is low. L = 2 um makes Q and P share their charge over several ns, which keeps the kick on K small, and still drops under 0.1 V} 870 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP4
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -330 2 1 {name=l21 sig_type=std_logic lab=P}
C {lab_pin.sym} -20 -300 0 0 {name=l22 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -270 2 1 {name=l23 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -300 2 1 {name=l24 sig_type=std_logic lab=VDD}
T {input PMOS, 1 x 1 um. The NMOS sets the threshold, so this one is kept small for the tap's load} 70 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MN1
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -210 2 1 {name=l25 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 -180 0 0 {name=l26 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -150 2 1 {name=l27 sig_type=std_logic lab=N}
C {lab_pin.sym} 20 -180 2 1 {name=l28 sig_type=std_logic lab=GND}
T {input NMOS, 4 um^2 for a threshold sigma near 2 mV} 70 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MN2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -90 2 1 {name=l29 sig_type=std_logic lab=N}
C {lab_pin.sym} -20 -60 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -30 2 1 {name=l31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -60 2 1 {name=l32 sig_type=std_logic lab=GND}
T {starve, cuts the disabled trigger off. Wide, so it drops a few mV at most} 70 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=MP7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 -210 2 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -180 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 -150 2 1 {name=l35 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -180 2 1 {name=l36 sig_type=std_logic lab=VDD}
T {holds A high while disabled. Minimum size, for the least charge on release} 870 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MP8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 -90 2 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -60 0 0 {name=l38 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 -30 2 1 {name=l39 sig_type=std_logic lab=N}
C {lab_pin.sym} 820 -60 2 1 {name=l40 sig_type=std_logic lab=VDD}
T {holds N high while disabled, so MN1 sees no drain voltage} 870 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=MP9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 30 2 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 60 0 0 {name=l42 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 90 2 1 {name=l43 sig_type=std_logic lab=P}
C {lab_pin.sym} 820 60 2 1 {name=l44 sig_type=std_logic lab=VDD}
T {holds P high while disabled, and Q through MP3} 870 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -420 0 0 {name=MP5
l=30u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1620 -450 2 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -420 0 0 {name=l46 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1620 -390 2 1 {name=l47 sig_type=std_logic lab=S}
C {lab_pin.sym} 1620 -420 2 1 {name=l48 sig_type=std_logic lab=VDD}
T {starve of the output inverter, 0.34 uA. A drifts down slowly while MP1 is out of saturation, so this caps the crowbar current, keeps Y low until A is near ground and makes the rising edge of Y slow} 1670 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MP6
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1620 -330 2 1 {name=l49 sig_type=std_logic lab=S}
C {lab_pin.sym} 1580 -300 0 0 {name=l50 sig_type=std_logic lab=A}
C {lab_pin.sym} 1620 -270 2 1 {name=l51 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1620 -300 2 1 {name=l52 sig_type=std_logic lab=VDD}
T {output inverter. L = 1 um keeps its load on A and its edges slow} 1670 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -180 0 0 {name=MN6
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 -210 2 1 {name=l53 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1580 -180 0 0 {name=l54 sig_type=std_logic lab=A}
C {lab_pin.sym} 1620 -150 2 1 {name=l55 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1620 -180 2 1 {name=l56 sig_type=std_logic lab=GND}
T {output inverter, same length as MP6. Holds Y low while disabled} 1670 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -60 0 0 {name=MN7
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 -90 2 1 {name=l57 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1580 -60 0 0 {name=l58 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1620 -30 2 1 {name=l59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1620 -60 2 1 {name=l60 sig_type=std_logic lab=GND}
T {pulls Y low under reset. Far stronger than MP5's 0.34 uA, which it may have to take} 1670 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=MN8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 30 2 1 {name=l61 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1580 60 0 0 {name=l62 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 1620 90 2 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1620 60 2 1 {name=l64 sig_type=std_logic lab=GND}
T {holds Y of a disabled trigger hard low, about 2 kOhm, since the logic's NOR2 kicks it on every edge of the other class} 1670 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=CA
w=6e-6
l=6e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 0 90 2 1 {name=l65 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 150 2 1 {name=l66 sig_type=std_logic lab=GND}
T {about 55 fF. Slows the regenerative edge to tens of ns, so P and Q swing slowly and K and the logic see no kick. The thresholds are static and do not move} 70 100 0 0 0.2 0.2 {}
