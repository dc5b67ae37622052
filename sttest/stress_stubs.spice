* Model-free stand-ins so the test netlist simulates without the kit
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
R1 d s 1e9
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
R1 d s 1e9
.ends
.subckt cap_cmim plus minus w=1u l=1u m=1
C1 plus minus 10f
.ends
