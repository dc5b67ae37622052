* Bank 3: three DD stages in series, every stage capacitor-coupled

.subckt bank3 RFP RFN V1 V2 VOUT GND

* Stage 1 is capacitor-coupled too. With a DC-coupled first stage an off bank
* latches one RF node to GND, and the switch leg on that side then turns on
* through its bootstrapped well (fast_hot, 900 mV, S_H: 20% instead of 38%).
XC1P S1P RFP cap_cmim w=115e-6 l=37.3e-6 m=3 ; 19.3 pF in three thirds (MIM.g), 17.5x the 1.1 pF stage node: divider 0.95; 37.3 rather than 38.33 um keeps the core under the MIM total that MIM.gR recommends
XC1N S1N RFN cap_cmim w=115e-6 l=37.3e-6 m=3 ; 19.3 pF in three thirds (MIM.g), 17.5x the 1.1 pF stage node: divider 0.95; 37.3 rather than 38.33 um keeps the core under the MIM total that MIM.gR recommends
X1 S1P S1N GND V1 GND dd_stage_b3

XC2P S2P RFP cap_cmim w=115e-6 l=37.3e-6 m=3 ; 19.3 pF in three thirds (MIM.g), 17.5x the 1.1 pF stage node: divider 0.95; 37.3 rather than 38.33 um keeps the core under the MIM total that MIM.gR recommends
XC2N S2N RFN cap_cmim w=115e-6 l=37.3e-6 m=3 ; 19.3 pF in three thirds (MIM.g), 17.5x the 1.1 pF stage node: divider 0.95; 37.3 rather than 38.33 um keeps the core under the MIM total that MIM.gR recommends
X2 S2P S2N V1 V2 GND dd_stage_b3

XC3P S3P RFP cap_cmim w=115e-6 l=37.3e-6 m=3 ; 19.3 pF in three thirds (MIM.g), 17.5x the 1.1 pF stage node: divider 0.95; 37.3 rather than 38.33 um keeps the core under the MIM total that MIM.gR recommends
XC3N S3N RFN cap_cmim w=115e-6 l=37.3e-6 m=3 ; 19.3 pF in three thirds (MIM.g), 17.5x the 1.1 pF stage node: divider 0.95; 37.3 rather than 38.33 um keeps the core under the MIM total that MIM.gR recommends
X3 S3P S3N V2 VOUT GND dd_stage_b3

* estimated wire loads
* 20 fF: coupling top plate to the stage, about 100 um of Metal3
CW1P S1P GND 20f
CW1N S1N GND 20f
CW2P S2P GND 20f
CW2N S2N GND 20f
CW3P S3P GND 20f
CW3N S3N GND 20f
* 30 fF: RF line along the three stages, about 150 um
CWLP RFP GND 30f
CWLN RFN GND 30f
* 405 fF: bottom plates of the line's three 19.3 pF capacitors to substrate,
* 0.7% of the MIM value (Metal5 about 4 um over substrate, 9 aF/um^2 with fringe)
CBLP RFP GND 405f
CBLN RFN GND 405f

.ends bank3
