core alone: efficiency and output at a set port amplitude, enables from the bench

.include $ROOT/spice/bank1.spice
.include $ROOT/spice/bank2.spice
.include $ROOT/spice/bank3.spice
.include $ROOT/spice/core.spice

* The header sets vdd, vrf, en2 and en3 (1 = bank in), rload, tstop and the
* starting rail voltages ic_vout, ic_tap and ic_v2 (0 starts from zero).
.param window=20n

* defaults for signoff sim, where --at overrides them; make core drops this line
.param vrf=0.45 en2=1 en3=1 rload=20k tstop=2.5u ic_vout=0 ic_tap=0 ic_v2=0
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

* enables through the control's driver resistance, high level VDD
VEN2 DRV2 0 {vdd*en2}
REN2 DRV2 EN2 10k
VEN3 DRV3 0 {vdd*en3}
REN3 DRV3 EN3 10k

* well return, half of VDD from the control's divider (3.3 MOhm) with its
* 52 pF to the supply and ground
VWB WBDRV 0 {0.5*vdd}
RWB WBDRV WB 3.3Meg
CWB WB 0 52p

* line shunts' gates, high while the bank is out, as the control drives them
VSH2 SH2 0 {vdd*(1-en2)}
VSH3 SH3 0 {vdd*(1-en3)}

XDUT RFP RFN VOUT TAP EN2 EN3 SH2 SH3 WB 0 core
RLOAD VOUT 0 {rload}

* Starting near the settled rails cuts the 1 us settling of VOUT. The
* operating point then places every other node, switch gates and wells included.
.ic v(vout)={ic_vout} v(tap)={ic_tap} v(xdut.v2)={ic_v2}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vout) v(tap) v(xdut.v2) v(rfp) v(rfn) i(vport)
tran 20p $&tstop 0 20p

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
meas tran v2_mean avg v(xdut.v2) from=$&start to=$&tstop
meas tran vout_first avg v(vout) from=$&start to=$&second
meas tran vout_last avg v(vout) from=$&last to=$&tstop
meas tran current_p avg in_phase from=$&start to=$&tstop
meas tran current_q avg quadrature from=$&start to=$&tstop

* port admittance from the fundamental of the port current
let eff_pct = 100 * pout / pin
let vout_v = vout_mean
let tap_v = tap_mean
let v2_v = v2_mean
let drift_pct = 100 * (vout_last - vout_first) / vout_mean
let pin_uw = 1e6 * pin
let port_r_ohm = vrf / (2 * current_p)
let port_c_ff = 1e15 * 2 * current_q / (vrf * 2 * pi * 1e9)
print eff_pct vout_v tap_v v2_v drift_pct pin_uw port_r_ohm port_c_ff
.endc
.end
