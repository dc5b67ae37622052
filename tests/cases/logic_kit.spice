* Four kit logic cells, device lines as in the kit (sizes trimmed)
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
XP1 net4 S VDD VDD sg13_lv_pmos w=1.000u l=130.00n
XP5 X net6 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XP4 net6 A1 net5 VDD sg13_lv_pmos w=1.000u l=130.00n
XP0 Sb S VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XP3 net5 Sb VDD VDD sg13_lv_pmos w=1.000u l=130.00n
XP2 net6 A0 net4 VDD sg13_lv_pmos w=1.000u l=130.00n
XN4 net3 S VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XN2 net1 Sb VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XN5 X net6 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XN0 Sb S VSS VSS sg13_lv_nmos w=550.00n l=130.00n
XN3 net6 A1 net3 VSS sg13_lv_nmos w=740.00n l=130.00n
XN1 net6 A0 net1 VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
