* Three-bank DD rectifier core with its bank switches

.subckt core RFP RFN VOUT TAP EN2 EN3 WB GND

* bank 1, always in
XB1 RFP RFN TAP V2 VOUT GND bank1

* Banks 2 and 3 share bank 1's rails. With separate rails a switched-out
* bank's coupling capacitors hold its rails while VOUT rises, and its last stage
* then sees 1.5 V or more.
XS2 RFP RFN B2P B2N EN2 WB VOUT GND rf_switch_b2
XB2 B2P B2N TAP V2 VOUT GND bank2
XS3 RFP RFN B3P B3N EN3 WB VOUT GND rf_switch_b3
XB3 B3P B3N TAP V2 VOUT GND bank3

* port capacitor, two 2 pF halves in opposite sense so each line carries one bottom plate
XCPP RFP RFN cap_cmim w=36.44e-6 l=36.44e-6 m=1 ; 4 pF in all, a fixed share of the port capacitance for the coil's tuning
XCPN RFN RFP cap_cmim w=36.44e-6 l=36.44e-6 m=1 ; second half of the 4 pF

* output capacitor
XCOUT VOUT GND cap_cmim w=81.6e-6 l=40.8e-6 m=2 ; 10 pF, 2 GHz ripple under 1% at 5 kOhm; two halves, as MIM.g allows 5625 um^2 a device

* estimated wire loads
* 50 fF: port line from the pads to bank 1 and both switch pairs, about 250 um of Metal5
CWPP RFP GND 50f
CWPN RFN GND 50f
* 14 fF: bottom plate of one Cport half
CBPP RFP GND 14f
CBPN RFN GND 14f
* 177 fF: bottom plates of the 10 pF and 15 pF well bootstraps, 0.7% of the MIM value
CBSP RFP GND 177f
CBSN RFN GND 177f
* 15 and 20 fF: switch to bank, about 75 and 100 um
CW2P B2P GND 15f
CW2N B2N GND 15f
CW3P B3P GND 20f
CW3N B3N GND 20f
* 40 fF: a joined rail across the three banks, about 200 um
CWR1 TAP GND 40f
CWR2 V2 GND 40f
CWRO VOUT GND 40f
* 20 fF: well return line to both switch pairs, about 100 um
CWWB WB GND 20f

.ends core
