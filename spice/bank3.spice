* Bank 3: four DD stages in series

.subckt bank3 RFP RFN V1 V2 V3 VOUT GND

* stage 1, DC-coupled
X1 RFP RFN GND V1 GND dd_stage_b3

* stages 2 to 4, bottom plates on the RF lines
XC2P S2P RFP cap_cmim w=81.6e-6 l=81.6e-6 m=1 ; 10 pF, 20x the 468 fF stage node: divider 0.95
XC2N S2N RFN cap_cmim w=81.6e-6 l=81.6e-6 m=1 ; 10 pF, 20x the 468 fF stage node: divider 0.95
X2 S2P S2N V1 V2 GND dd_stage_b3

XC3P S3P RFP cap_cmim w=81.6e-6 l=81.6e-6 m=1 ; 10 pF, 20x the 468 fF stage node: divider 0.95
XC3N S3N RFN cap_cmim w=81.6e-6 l=81.6e-6 m=1 ; 10 pF, 20x the 468 fF stage node: divider 0.95
X3 S3P S3N V2 V3 GND dd_stage_b3

XC4P S4P RFP cap_cmim w=81.6e-6 l=81.6e-6 m=1 ; 10 pF, 20x the 468 fF stage node: divider 0.95
XC4N S4N RFN cap_cmim w=81.6e-6 l=81.6e-6 m=1 ; 10 pF, 20x the 468 fF stage node: divider 0.95
X4 S4P S4N V3 VOUT GND dd_stage_b3

* estimated wire loads
* 15 fF: coupling top plate to the stage, about 75 um of Metal3
CW2P S2P GND 15f
CW2N S2N GND 15f
CW3P S3P GND 15f
CW3N S3N GND 15f
CW4P S4P GND 15f
CW4N S4N GND 15f
* 30 fF: RF line along the four stages, about 150 um
CWLP RFP GND 30f
CWLN RFN GND 30f
* 210 fF: bottom plates of the line's three 10 pF capacitors to substrate,
* 0.7% of the MIM value (Metal5 about 4 um over substrate, 9 aF/um^2 with fringe)
CBLP RFP GND 210f
CBLN RFN GND 210f

.ends bank3
