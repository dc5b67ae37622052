* three fingers of one device, one reversed, a second device and passives
.subckt cell D S G G2 B
X0 D G S B sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=3p pd=20u as=0.5p ps=4u w=5u l=0.13u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.95p pd=5.38u as=2.0p ps=12u w=5u l=0.13u pre_layout=0
X3 D G2 S B sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.13u pre_layout=0
X4 S G D S sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=0.2u m=2 pre_layout=0
X5 D S cap_cmim l=10u w=10u
C0 D S 1.5f
.ends cell
