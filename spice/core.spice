* Three-bank DD rectifier core with its bank switches

.subckt core RFP RFN VOUT TAP EN2 EN3 GND

* bank 1, always in
XB1 RFP RFN TAP V2 V3 VOUT GND bank1

* Banks 2 and 3 share bank 1's inner rails. With separate rails a switched-out
* bank's coupling capacitors hold its rails while VOUT rises, and its last stage
* then sees 1.5 V or more.
XS2 RFP RFN B2P B2N EN2 VOUT GND rf_switch_b2
XB2 B2P B2N TAP V2 V3 VOUT GND bank2
XS3 RFP RFN B3P B3N EN3 VOUT GND rf_switch_b3
XB3 B3P B3N TAP V2 V3 VOUT GND bank3

* port capacitor, two 2 pF halves in opposite sense so each line carries one bottom plate.
* The banks bring 3.9 pF in S_L and 1.3 pF less in S_H. With 2 pF here the port rose 34 to 53%
* at a fixed source when bank 3 left, far enough to take bank 2 out as well; 4 pF holds it near 18%.
XCPP RFP RFN cap_cmim w=36.44e-6 l=36.44e-6 m=1 ; 4 pF in all, a fixed share of the port capacitance
XCPN RFN RFP cap_cmim w=36.44e-6 l=36.44e-6 m=1 ; second half of the 4 pF

* output capacitor
XCOUT VOUT GND cap_cmim w=81.6e-6 l=81.6e-6 m=1 ; 10 pF, 2 GHz ripple under 1% at 5 kOhm

* estimated wire loads
* 40 fF: port line from the pads to bank 1 and both switch pairs, about 200 um of Metal5
CWPP RFP GND 40f
CWPN RFN GND 40f
* 14 fF: bottom plate of one Cport half
CBPP RFP GND 14f
CBPN RFN GND 14f
* 15 fF: switch to bank, about 75 um
CW2P B2P GND 15f
CW2N B2N GND 15f
CW3P B3P GND 15f
CW3N B3N GND 15f
* 30 fF: a joined rail across the three banks, about 150 um
CWR1 TAP GND 30f
CWR2 V2 GND 30f
CWR3 V3 GND 30f
CWRO VOUT GND 30f

.ends core
