* Control: sense filter, four Schmitt triggers, logic, enable drivers, well bias
.subckt control TAP EN2 EN3 WB VDD GND RANGE RST_N

* RANGE and RST_N through RC filters, so that the logic sees slow edges and
* no kit gate hangs on a pin with nothing but its own few fF. RANGE is static
* and gets about 0.5 us (1 MOhm, 0.5 pF), RST_N about 15 ns.
xrange_r RANGE range_f GND rhigh w=0.5e-6 l=340e-6 m=1 b=0
xrange_c range_f GND cap_cmim w=18e-6 l=18e-6 m=1
xreset_r RST_N rst_n_f GND rhigh w=0.5e-6 l=70e-6 m=1 b=0
xreset_c rst_n_f GND cap_cmim w=7e-6 l=7e-6 m=1

xfilter TAP in3_5k in3_20k in2_5k in2_20k GND sense_filter

* 20 kOhm class, starved off while RANGE = 1
xtrigger3_20k in3_20k on_20k on_5k rst b3_20k VDD GND schmitt
xtrigger2_20k in2_20k on_20k on_5k rst b2_20k VDD GND schmitt

* 5 kOhm class, starved off while RANGE = 0
xtrigger3_5k in3_5k on_5k on_20k rst b3_5k VDD GND schmitt
xtrigger2_5k in2_5k on_5k on_20k rst b2_5k VDD GND schmitt

* sel2 and sel3 are the decisions (high = bank in), ahead of the slow enables
xlogic b3_20k b2_20k b3_5k b2_5k range_f rst_n_f sel2 sel3 EN2 EN3 on_20k on_5k rst VDD GND ctrl_logic

xwell WB VDD GND well_bias
.ends control
