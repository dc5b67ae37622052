* Control: sense filter, four Schmitt triggers, logic, enable drivers, well bias
.subckt control TAP EN2 EN3 SH2 SH3 WB VDD GND RANGE RST_N

* RANGE and RST_N through RC filters, so that the logic sees slow edges and
* no kit gate hangs on a pin with nothing but its own few fF. RANGE is static
* and gets about 0.5 us, RST_N about 15 ns. Each filter also divides its pin by
* 2.4%, because a pin driven to VDD would otherwise put the full supply on the
* receiving gate, and the gate's own Miller kick then lifts it past 1.32 V at
* the fast corner.
xrange_r RANGE range_f GND rhigh w=0.5e-6 l=70e-6 m=1 b=0 ; 207 kOhm, the filter's series arm
xrange_s range_f GND GND rhigh w=0.5e-6 l=2800e-6 m=1 b=0 ; 8.3 MOhm, 40 times the series arm: 32 mV down at 1.32 V, 0.16 uA from the pin
xrange_c range_f GND cap_cmim w=40e-6 l=40e-6 m=1 ; 2.4 pF, 0.5 us with 207 kOhm
xreset_r RST_N rst_n_f GND rhigh w=0.5e-6 l=70e-6 m=1 b=0 ; 207 kOhm, the filter's series arm
xreset_s rst_n_f GND GND rhigh w=0.5e-6 l=2800e-6 m=1 b=0 ; 8.3 MOhm, as for RANGE
xreset_c rst_n_f GND cap_cmim w=7e-6 l=7e-6 m=1 ; 75 fF, 15 ns with 207 kOhm

* supply filter
* The control runs from vddf, a few tens of mV below VDD at its own current, so
* that rail-to-rail logic never puts the full 1.32 V of the fast corner across a
* MOS and an edge's sub-millivolt kick has room.
xsupply_r VDD vddf GND rhigh w=0.5e-6 l=7e-6 m=1 b=0 ; about 20 kOhm: 20 mV at the 1 uA of fast_hot, 8 mV at typical
xsupply_c vddf GND cap_cmim w=36e-6 l=36e-6 m=1 ; 1.9 pF, carries the edges' charge, 40 ns with the resistor

xfilter TAP in3_5k in3_20k in2_5k in2_20k GND sense_filter

* 20 kOhm class, starved off while RANGE = 1
xtrigger3_20k in3_20k on_20k on_5k rst b3_20k vddf GND schmitt
xtrigger2_20k in2_20k on_20k on_5k rst b2_20k vddf GND schmitt

* 5 kOhm class, starved off while RANGE = 0
xtrigger3_5k in3_5k on_5k on_20k rst b3_5k vddf GND schmitt
xtrigger2_5k in2_5k on_5k on_20k rst b2_5k vddf GND schmitt

* sel2 and sel3 are the decisions (high = bank in), ahead of the slow enables
xlogic b3_20k b2_20k b3_5k b2_5k range_f rst_n_f sel2 sel3 EN2 EN3 on_20k on_5k rst vddf GND ctrl_logic

xwell WB vddf GND well_bias

* gates of the banks' line shunts, high while a bank is out
* The shunt drivers charge about 1.2 pF in a few ns, so they have a filtered
* rail of their own; on vddf that edge moved bank 2's threshold by 2 to 5 mV.
xshunt_r VDD vdds GND rhigh w=0.5e-6 l=7e-6 m=1 b=0 ; about 20 kOhm, as vddf's
xshunt_c vdds GND cap_cmim w=57e-6 l=57e-6 m=1 ; 4.9 pF, holds the rail's dip near 0.2 V while a shunt gate charges
xshunt EN2 EN3 SH2 SH3 vdds GND shunt_driver
.ends control
