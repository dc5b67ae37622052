* Cells of the stress test netlist

.subckt leaf a b lo hi
XN a b lo lo sg13_lv_nmos w=1u l=0.13u ng=1
XP b a hi hi sg13_lv_pmos w=2u l=0.13u ng=1
.ends leaf

* gate on ground, drain on the ground net under another name
.subckt tie hi gnd
XT gnd 0 hi gnd sg13_lv_pmos w=1u l=1u ng=1
.ends tie

.subckt core rfp rfn vout tap gnd
X1 rfp rfn gnd tap leaf
X2 rfp rfn tap v2 leaf
X3 rfn rfp v2 v3
+ leaf
XC v3 vout cap_cmim w=10u l=10u m=1
Vv2 v2 gnd 1.0
Vv3 v3 gnd PWL(0 1.0 1n 1.5 1.2n 1.0)
.ends core

* two-transistor logic cell in the kit's naming
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt plural_harvest rfp rfn vout vdd gnd range rst_n state1 state0
xcore rfp rfn vout tap gnd core
Vtap tap gnd 0.6
xinv state1 tap vdd gnd sg13g2_inv_1 ; output pin driven from the bench
xtie vdd gnd tie
.ends plural_harvest
