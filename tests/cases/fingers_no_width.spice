* a finger without its width
.subckt cell D S G B
X0 D G S B sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u l=0.13u
.ends cell
