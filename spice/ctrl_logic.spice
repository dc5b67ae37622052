* Control logic: load-class selection, legal states and reset
.subckt ctrl_logic B3_20K B2_20K B3_5K B2_5K RANGE RST_N SEL2 SEL3 EN2 EN3 ON_20K ON_5K RST VDD GND

* class enables, also the starve gates of the triggers
xrange_n ON_20K RANGE VDD GND sg13g2_inv_1
xrange_b ON_5K ON_20K VDD GND sg13g2_inv_1
xreset RST RST_N VDD GND sg13g2_inv_1

* A disabled or reset trigger holds its output low, so each pair of gates
* below always has one input low and no series node floats.
xselect2 SEL2 B2_20K B2_5K VDD GND sg13g2_nor2_1
xbank2 b2 SEL2 VDD GND sg13g2_inv_1
xbank3 b3 B3_20K B3_5K VDD GND sg13g2_or2_1

* SEL3 = 1 needs SEL2 = 1. Both inputs are high in S_H, so the kit's NOR2
* would leave its series node floating there; nor2_held holds it.
xselect3 b2 b3 SEL3 VDD GND nor2_held
xleave3 x3 SEL3 VDD GND sg13g2_inv_1

xdrive b2 x3 EN2 EN3 VDD GND enable_driver
.ends ctrl_logic
