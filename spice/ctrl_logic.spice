* Control logic: load-class selection, legal states and reset
.subckt ctrl_logic B3_20K B2_20K B3_5K B2_5K RANGE RST_N SEL2 SEL3 EN2 EN3 ON_20K ON_5K RST VDD GND

* Every kit gate drives the next one through an rhigh of 207 kOhm with a
* 150 fF cap_cmim, about 30 ns. Slow edges keep the Miller kick on each held
* node under a millivolt, so no MOS sees much more than VDD. Each edge costs
* 0.2 pC, once per decision. b2 gets 1.2 pF and b3 0.3 pF, since the switching
* inside nor2_held and the enable driver's VL couple into them, and RST 0.6 pF,
* so that its release does not kick the trigger outputs below ground. The
* pull-down of EN2 has its own 30 ns copy of b2 (b2d), so bank 2 still leaves
* in tens of ns.

* Class enables of the triggers, driven straight from the gates so that the
* triggers' switching cannot kick them. RANGE arrives through a 0.5 us filter
* and ON_20K reaches the second inverter through another one, which keeps
* both edges slow.
xrange_n ON_20K RANGE VDD GND sg13g2_inv_1
xrrange_b ON_20K on_20k_slow GND rhigh w=0.5e-6 l=340e-6 m=1 b=0
xcrange_b on_20k_slow GND cap_cmim w=18e-6 l=18e-6 m=1
xrange_b ON_5K on_20k_slow VDD GND sg13g2_inv_1

* reset of the trigger outputs
xreset rst_fast RST_N VDD GND sg13g2_inv_1
xrreset rst_fast RST GND rhigh w=0.5e-6 l=70e-6 m=1 b=0
xcreset RST GND cap_cmim w=20e-6 l=20e-6 m=1

* A disabled or reset trigger holds its output low, so each NOR2 below always
* has one input low and no series node floats.
xselect2 SEL2 B2_20K B2_5K VDD GND sg13g2_nor2_1
xrselect2 SEL2 sel2_slow GND rhigh w=0.5e-6 l=70e-6 m=1 b=0
xcselect2 sel2_slow GND cap_cmim w=10e-6 l=10e-6 m=1
xbank2 b2_fast sel2_slow VDD GND sg13g2_inv_1
xrbank2 b2_fast b2 GND rhigh w=0.5e-6 l=70e-6 m=1 b=0
xcbank2 b2 GND cap_cmim w=28e-6 l=28e-6 m=1
xrbank2d b2_fast b2d GND rhigh w=0.5e-6 l=70e-6 m=1 b=0
xcbank2d b2d GND cap_cmim w=10e-6 l=10e-6 m=1

xabove3 n3 B3_20K B3_5K VDD GND sg13g2_nor2_1
xrabove3 n3 n3_slow GND rhigh w=0.5e-6 l=70e-6 m=1 b=0
xcabove3 n3_slow GND cap_cmim w=10e-6 l=10e-6 m=1
xbank3 b3_fast n3_slow VDD GND sg13g2_inv_1
xrbank3 b3_fast b3 GND rhigh w=0.5e-6 l=70e-6 m=1 b=0
xcbank3 b3 GND cap_cmim w=14e-6 l=14e-6 m=1

* SEL3 = 1 needs SEL2 = 1. Both inputs are high in S_H, so the kit's NOR2
* would leave its series node floating there; nor2_held holds it.
xselect3 b2 b3 SEL3 VDD GND nor2_held
xrselect3 SEL3 sel3_slow GND rhigh w=0.5e-6 l=70e-6 m=1 b=0
xcselect3 sel3_slow GND cap_cmim w=10e-6 l=10e-6 m=1
xleave3 x3_fast sel3_slow VDD GND sg13g2_inv_1
xrleave3 x3_fast x3 GND rhigh w=0.5e-6 l=70e-6 m=1 b=0
xcleave3 x3 GND cap_cmim w=10e-6 l=10e-6 m=1

xdrive b2 b2d x3 EN2 EN3 VDD GND enable_driver
.ends ctrl_logic
