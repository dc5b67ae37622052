control: sensed node ramped slowly up and down, with the switch gates as load

.include $ROOT/spice/ctrl_logic.spice
.include $ROOT/spice/control.spice

* default for runs by hand, overridden by the row's own value
.param range_5k=0

* supplies and the switches' DC levels
VDD VDD 0 {vdd}
VNW NW 0 2
VRF RF 0 0.3

* static pins, with real edges through 1 kOhm
VRANGE RANGE_DRIVE 0 pwl(0 0 0.2u 0 0.202u {range_5k*vdd})
RRANGE RANGE_DRIVE RANGE 1k
VRESET RESET_DRIVE 0 pwl(0 0 1u 0 1.002u {vdd})
RRESET RESET_DRIVE RST_N 1k

* Sensed node: 0.15 to 0.75 V and back over 50 us, with a seeded uniform 5 mV
* disturbance that changes every 50 ns. The rectifier's first-stage output is
* estimated at 5 kOhm with 0.5 pF, from the stage's conduction resistance and
* the wells and junctions on the node. The disturbance steps start at 13 ns so
* that none lands on a PWL corner, where ngspice stopped on a timestep too small.
VRAMP RAMP 0 pwl(0 0.15 2u 0.15 27u 0.75 52u 0.15 53u 0.15)
VDISTURB TAP_DRIVE RAMP dc 0 trrandom(1 50n 13n 5m 0)
RSOURCE TAP_DRIVE TAP 5k
CSOURCE TAP 0 0.5p

XDUT TAP EN2 EN3 VDD 0 RANGE RST_N control
XSWITCH2 RF RF RF RF EN2 NW 0 rf_switch_b2
XSWITCH3 RF RF RF RF EN3 NW 0 rf_switch_b3

* rshunt gives every node 1 TOhm to ground. Without it the kit's resistor model
* leaves a singular matrix at the operating point, and a slow-cold run stopped on
* a timestep too small while a trigger switched.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(tap) v(en2) v(en3) v(rst_n) v(vdd) i(vdd)
tran 10n 53u 0 20n

* table for scripts/control_measure.tcl
set wr_singlescale
set wr_vecnames
wrdata control.txt v(tap) v(en2) v(en3) v(rst_n) v(vdd) i(vdd)
.endc
