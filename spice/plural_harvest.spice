* plural_harvest macro: rectifier core and its control
.subckt plural_harvest RFP RFN VOUT VDD GND RANGE RST_N STATE1 STATE0
xcore RFP RFN VOUT TAP EN2 EN3 SH2 SH3 WB GND core
xcontrol TAP EN2 EN3 SH2 SH3 WB VDD GND RANGE RST_N control

* State outputs
* Buffered, so a load on the pins never reaches the switch-gate nets.
xstate1 STATE1 EN3 VDD GND sg13g2_buf_1
xstate0 STATE0 EN2 VDD GND sg13g2_buf_1
.ends plural_harvest
