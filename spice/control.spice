* Control: sense filter, four Schmitt triggers, logic
.subckt control TAP EN2 EN3 VDD GND RANGE RST_N

xfilter TAP in3_5k in3_20k in2_5k in2_20k GND sense_filter

* 20 kOhm class, starved off while RANGE = 1
xtrigger3_20k in3_20k on_20k on_5k b3_20k VDD GND schmitt
xtrigger2_20k in2_20k on_20k on_5k b2_20k VDD GND schmitt

* 5 kOhm class, starved off while RANGE = 0
xtrigger3_5k in3_5k on_5k on_20k b3_5k VDD GND schmitt
xtrigger2_5k in2_5k on_5k on_20k b2_5k VDD GND schmitt

xlogic b3_20k b2_20k b3_5k b2_5k RANGE RST_N EN2 EN3 on_20k on_5k VDD GND ctrl_logic
.ends control
