* Three-bank DD rectifier core with its bank switches

.subckt core RFP RFN VOUT TAP EN2 EN3 SH2 SH3 WB GND

* bank 1, always in
XB1 RFP RFN TAP V2 VOUT GND bank1

* Banks 2 and 3 share bank 1's rails. With separate rails a switched-out
* bank's coupling capacitors hold its rails while VOUT rises, and its last stage
* then sees 1.5 V or more.
XS2 RFP RFN B2P B2N EN2 WB VOUT GND rf_switch_b2
XB2 B2P B2N TAP V2 VOUT GND bank2
XS3 RFP RFN B3P B3N EN3 WB VOUT GND rf_switch_b3
XB3 B3P B3N TAP V2 VOUT GND bank3

* Line shunts. A bank that is out still sees the port through its off
* switches' channel and finger capacitance (about 0.16 fF per um of switch
* width as drawn), which drives the bank weakly and takes about half the port
* power in S_H. Shorting its two lines while it is out turns that capacitance
* into port capacitance, which the coil tunes out. The gates come from the
* control's shunt drivers, high only after the switch has turned off.
XSH2 B2P SH2 B2N GND sg13_lv_nmos w=300u l=0.13u ng=60 m=1 ; 300 um, a few ohms against bank 2's 327 fF off legs; 60 fingers of 5 um as the switch
XSH3 B3P SH3 B3N GND sg13_lv_nmos w=500u l=0.13u ng=100 m=1 ; 500 um for bank 3's 488 fF; wider costs bank 3 more line capacitance in S_L (about 3 points at 450 mV, slow_cold, with both)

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
