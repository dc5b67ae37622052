* Bank 1: three DD stages in series

.subckt bank1 RFP RFN V1 V2 VOUT GND

* stage 1, DC-coupled, so bank 1 sets the port's DC level
X1 RFP RFN GND V1 GND dd_stage_b1

* stages 2 and 3, bottom plates on the RF lines
XC2P S2P RFP cap_cmim w=40.77e-6 l=40.77e-6 m=1 ; 2.5 pF, 19x the 130 fF stage node: divider 0.95
XC2N S2N RFN cap_cmim w=40.77e-6 l=40.77e-6 m=1 ; 2.5 pF, 19x the 130 fF stage node: divider 0.95
X2 S2P S2N V1 V2 GND dd_stage_b1

XC3P S3P RFP cap_cmim w=40.77e-6 l=40.77e-6 m=1 ; 2.5 pF, 19x the 130 fF stage node: divider 0.95
XC3N S3N RFN cap_cmim w=40.77e-6 l=40.77e-6 m=1 ; 2.5 pF, 19x the 130 fF stage node: divider 0.95
X3 S3P S3N V2 VOUT GND dd_stage_b1

* estimated wire loads
* 5 fF: coupling top plate to the stage, about 25 um of Metal3
CW2P S2P GND 5f
CW2N S2N GND 5f
CW3P S3P GND 5f
CW3N S3N GND 5f
* 12 fF: RF line along the three stages, about 60 um
CWLP RFP GND 12f
CWLN RFN GND 12f
* 35 fF: bottom plates of the line's two 2.5 pF capacitors to substrate,
* 0.7% of the MIM value (Metal5 about 4 um over substrate, 9 aF/um^2 with fringe)
CBLP RFP GND 35f
CBLN RFN GND 35f

.ends bank1
