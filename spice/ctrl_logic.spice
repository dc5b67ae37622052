* Control logic: load-class selection, legal states and reset
.subckt ctrl_logic B3_20K B2_20K B3_5K B2_5K RANGE RST_N EN2 EN3 ON_20K ON_5K VDD GND

* class enables, also the starve gates of the triggers
xrange_n ON_20K RANGE VDD GND sg13g2_inv_1
xrange_b ON_5K ON_20K VDD GND sg13g2_inv_1

* trigger outputs of the selected class
xselect3 b3 B3_20K B3_5K ON_5K VDD GND sg13g2_mux2_1
xselect2 b2 B2_20K B2_5K ON_5K VDD GND sg13g2_mux2_1

* EN3 needs EN2, so EN3 = 1 with EN2 = 0 cannot occur. RST_N low forces both high.
xen2 EN2 RST_N b2 VDD GND sg13g2_nand2_1
xen3 EN3 b2 b3 RST_N VDD GND sg13g2_o21ai_1
.ends ctrl_logic
