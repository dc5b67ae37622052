core alone: efficiency and output at a set port amplitude, enables from the bench

.include $ROOT/spice/bank1.spice
.include $ROOT/spice/bank2.spice
.include $ROOT/spice/bank3.spice
.include $ROOT/spice/core.spice

* bank enables (1 = in), load, run length and measurement window
.param en2=1 en3=1 rload=20k
.param tstop=1.5u window=20n
.csparam tstop={tstop}
.csparam window={window}
.csparam rload={rload}
.csparam vrf={vrf}

* The port is driven by an ideal differential sine of amplitude vrf, which is
* equivalent at the port for efficiency. It floats, so the rectifier sets the
* port's DC level. The 1 GOhm pair only gives the operating point a reference.
VPORT RFP RFN sin(0 {vrf} 1G)
RCMP RFP 0 1G
RCMN RFN 0 1G

* enables through the control's driver resistance
VEN2 DRV2 0 {vdd*en2}
REN2 DRV2 EN2 10k
VEN3 DRV3 0 {vdd*en3}
REN3 DRV3 EN3 10k

XDUT RFP RFN VOUT TAP EN2 EN3 0 core
RLOAD VOUT 0 {rload}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vout) v(tap) v(rfp) v(rfn) i(vport)
tran 5p $&tstop 0 10p

* window at the end of the run, 1 ns means at both ends for the drift
let start = tstop - window
let second = start + 1n
let last = tstop - 1n
let port_power = -(v(rfp) - v(rfn)) * i(vport)
let load_power = v(vout) * v(vout) / rload
let in_phase = -i(vport) * sin(2 * pi * 1e9 * time)
let quadrature = -i(vport) * cos(2 * pi * 1e9 * time)
meas tran pin avg port_power from=$&start to=$&tstop
meas tran pout avg load_power from=$&start to=$&tstop
meas tran vout_mean avg v(vout) from=$&start to=$&tstop
meas tran tap_mean avg v(tap) from=$&start to=$&tstop
meas tran vout_first avg v(vout) from=$&start to=$&second
meas tran vout_last avg v(vout) from=$&last to=$&tstop
meas tran current_p avg in_phase from=$&start to=$&tstop
meas tran current_q avg quadrature from=$&start to=$&tstop

* port admittance from the fundamental of the port current
let eff_pct = 100 * pout / pin
let vout_v = vout_mean
let tap_v = tap_mean
let drift_pct = 100 * (vout_last - vout_first) / vout_mean
let pin_uw = 1e6 * pin
let port_r_ohm = vrf / (2 * current_p)
let port_c_ff = 1e15 * 2 * current_q / (vrf * 2 * pi * 1e9)
print eff_pct vout_v tap_v drift_pct pin_uw port_r_ohm port_c_ff
.endc
.end
