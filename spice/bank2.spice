* Bank 2: three DD stages in series, every stage capacitor-coupled

.subckt bank2 RFP RFN V1 V2 VOUT GND

* Stage 1 is capacitor-coupled too. With a DC-coupled first stage an off bank
* latches one RF node to GND, and the switch leg on that side then turns on
* through its bootstrapped well (fast_hot, 900 mV, S_H: 20% instead of 38%).
XC1P S1P RFP cap_cmim w=89e-6 l=44.5e-6 m=2 ; 11.9 pF in two halves (MIM.g), 20x the 0.6 pF stage node: divider 0.95
XC1N S1N RFN cap_cmim w=89e-6 l=44.5e-6 m=2 ; 11.9 pF in two halves (MIM.g), 20x the 0.6 pF stage node: divider 0.95
X1 S1P S1N GND V1 GND dd_stage_b2

XC2P S2P RFP cap_cmim w=89e-6 l=44.5e-6 m=2 ; 11.9 pF in two halves (MIM.g), 20x the 0.6 pF stage node: divider 0.95
XC2N S2N RFN cap_cmim w=89e-6 l=44.5e-6 m=2 ; 11.9 pF in two halves (MIM.g), 20x the 0.6 pF stage node: divider 0.95
X2 S2P S2N V1 V2 GND dd_stage_b2

XC3P S3P RFP cap_cmim w=89e-6 l=44.5e-6 m=2 ; 11.9 pF in two halves (MIM.g), 20x the 0.6 pF stage node: divider 0.95
XC3N S3N RFN cap_cmim w=89e-6 l=44.5e-6 m=2 ; 11.9 pF in two halves (MIM.g), 20x the 0.6 pF stage node: divider 0.95
X3 S3P S3N V2 VOUT GND dd_stage_b2

* estimated wire loads
* 8 fF: coupling top plate to the stage, about 40 um of Metal3
CW1P S1P GND 8f
CW1N S1N GND 8f
CW2P S2P GND 8f
CW2N S2N GND 8f
CW3P S3P GND 8f
CW3N S3N GND 8f
* 20 fF: RF line along the three stages, about 100 um
CWLP RFP GND 20f
CWLN RFN GND 20f
* 250 fF: bottom plates of the line's three 11.9 pF capacitors to substrate,
* 0.7% of the MIM value (Metal5 about 4 um over substrate, 9 aF/um^2 with fringe)
CBLP RFP GND 250f
CBLN RFN GND 250f

.ends bank2
