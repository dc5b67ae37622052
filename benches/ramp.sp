ramp: macro at a fixed source ramped from about 420 mV to 950 mV at the port and back, RANGE = {range_5k}

* The rectifier core is not included here: signoff gives it in its netlist,
* extracted from the core's layout (signoff/plural_harvest.toml).
.include $ROOT/spice/ctrl_logic.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/plural_harvest.spice
.include $ROOT/benches/include/drive.inc

.param range_5k=0
.param levelled=1 range_level={range_5k} rload={range_5k > 0.5 ? 5e3 : 20e3} trst=20n

* rising and falling thresholds at TAP for each sign-off corner (control
* bench: typical from the design notes, slow_cold and fast_hot from the CI run
* of ffb4cf2). They move by +9% and -15% over the corners, more than the slow
* band, so one typical set would let the ramp cross the corners' thresholds at
* the fast rate.
.param tap_b3_off={range_5k > 0.5 ? (corner == 1 ? 0.507 : (corner == 2 ? 0.393 : 0.463)) : (corner == 1 ? 0.442 : (corner == 2 ? 0.340 : 0.40))}
.param tap_b2_off={range_5k > 0.5 ? (corner == 1 ? 0.614 : (corner == 2 ? 0.479 : 0.562)) : (corner == 1 ? 0.530 : (corner == 2 ? 0.412 : 0.48))}
.param tap_b2_on={range_5k > 0.5 ? (corner == 1 ? 0.506 : (corner == 2 ? 0.331 : 0.438)) : (corner == 1 ? 0.432 : (corner == 2 ? 0.284 : 0.37))}
.param tap_b3_on={range_5k > 0.5 ? (corner == 1 ? 0.410 : (corner == 2 ? 0.269 : 0.356)) : (corner == 1 ? 0.352 : (corner == 2 ? 0.233 : 0.31))}

* start at the typical S_L estimate for 420 mV (rect20k and rect5k formulas)
.param start_settled=1
.param ic_vout={range_5k > 0.5 ? 0.933 : 0.966} ic_tap={range_5k > 0.5 ? 0.315 : 0.328}
.param ic_v2={0.67*ic_vout} ic_gate2={vdd} ic_gate3={vdd}
.param gain0={range_5k > 0.5 ? 4.0 : 3.7}

* The servo sets the port to vbottom in S_L and is frozen at tsettle, so the
* source is fixed from then on and follows the ramp in port volts. TAP is
* projected tlead ahead along its own slope; tlead is VOUT's time constant,
* which TAP follows, so the projection is where TAP would settle at the
* present source, and the lead it adds is how far TAP lags. The ramp runs at
* rate_fast, or rate_slow while it nears the threshold of the next change in
* its direction (projected TAP within band of it, or past it while that change
* has not come), and it pauses whenever the lead exceeds lead_far, or
* lead_near in the slow stretch. At slow_cold TAP lags the port by far more
* than tlead, and a ramp at fixed rates ran about 300 mV past the first
* threshold before the change came. The lead limit keeps every
* change within about lead_near and the triggers' own delay of where a static
* sweep puts it, at every corner, so a late switch is not taken for a cascade.
* After a change of state the ramp holds until the switch gates have made
* their transition (each within 30% of VDD of its final level) and then until
* the lead has stayed within tap_quiet for thold; the post script checks that
* each hold lasts five TAP time constants and outlasts the gate transition.
.param vbottom=0.42 vtop=0.95 rate_fast=1e6 rate_slow=0.1e6 band=30m tlead=200n lead_far=50m lead_near=10m
.param thold=200n tap_quiet=3m tsettle=500n tend=50n gate_tolerance=0.3
.param tfreeze={tsettle}
* The ramp reads state changes and TAP, not efficiency, so it takes a 40 ps
* step with trapezoidal integration and reltol 1e-3: against gear at 20 ps
* and reltol 1e-4 it gave the same changes, chatter and cascades, and
* thresholds within 0.5 mV (typical, 20 kOhm) and 0.8 mV (slow_cold, 5 kOhm)
* at the port, in 40 to 50% less CPU (run records).
.param tstep=40p
.options method=trap reltol=1e-3
.param tstop=24u
.csparam tstop={tstop}
.csparam tstep={tstep}

xdut rfp rfn vout vdd 0 range rst_n state1 state0 plural_harvest

* hold after a change of state
Blogic2 logic2 0 V = v(sel2) > 0.5*v(vdd) ? 1 : 0
Blogic3 logic3 0 V = v(sel3) > 0.5*v(vdd) ? 1 : 0
Rlag2 logic2 lag2 1k
Clag2 lag2 0 1p
Rlag3 logic3 lag3 1k
Clag3 lag3 0 1p
Bedge edge 0 V = abs(v(logic2) - v(lag2)) > 0.5 || abs(v(logic3) - v(lag3)) > 0.5 ? 1 : 0
Redge edge 0 1meg
Bwait 0 wait I = 1p*(v(edge) > 0.5 ? -1e10*v(wait) : (time > 0 && v(hold) > 0.5 && v(gates_settled) > 0.5 ? (v(tapquiet) > 0.5 ? 1/{thold} : -1e10*v(wait)) : 0))
Cwait wait 0 1p
Rwait wait 0 1e15
Bhold 0 hold I = 1p*1e10*(v(edge) > 0.5 ? 1.2 - v(hold) : (v(wait) > 1 ? -v(hold) : 0))
Chold hold 0 1p
Rhold hold 0 1e15

* TAP projected along its slope
* The core leaves 1 GHz ripple of up to 100 mV peak to peak on TAP in S_H, so
* four 2 ns poles take it down by 2.5e4 ahead of the 20 ns lag that gives the
* slope. The lead is tlead plus the poles' own 8 ns of delay, so the
* projection is tlead ahead of TAP itself.
Btapcopy tapcopy 0 V = v(tap)
Rtap1 tapcopy tap1 2k
Ctap1 tap1 0 1p
Rtap2 tap1 tap2 2k
Ctap2 tap2 0 1p
Rtap3 tap2 tap3 2k
Ctap3 tap3 0 1p
Rtap4 tap3 tapf 2k
Ctap4 tapf 0 1p
Rtaplag tapf taplag 20k
Ctaplag taplag 0 1p
Btaplead taplead 0 V = {(tlead + 8n)/20n}*(v(tapf) - v(taplag))
Rtaplead taplead 0 1meg
Bprojected projected 0 V = v(tapf) + v(taplead)
Rprojected projected 0 1meg
Bnear near 0 V = v(turned) < 0.5
+ ? (v(logic3) > 0.5 && v(projected) > {tap_b3_off - band}) || (v(logic3) < 0.5 && v(logic2) > 0.5 && v(projected) > {tap_b2_off - band})
+ : (v(logic2) < 0.5 && v(projected) < {tap_b2_on + band}) || (v(logic2) > 0.5 && v(logic3) < 0.5 && v(projected) < {tap_b3_on + band})
Rnear near 0 1meg
Btapquiet tapquiet 0 V = abs(v(taplead)) < {tap_quiet} ? 1 : 0
Rtapquiet tapquiet 0 1meg

* turn and end, from the detected port amplitude
Bturned 0 turned I = 1p*1e10*(v(level) > {kdetect*vtop} ? 1.2 - v(turned) : 0)
Cturned turned 0 1p
Rturned turned 0 1e15
Bfinished 0 finished I = 1p*1e10*(v(turned) > 0.5 && v(hold) < 0.2 && v(level) < {kdetect*vbottom} ? 1.2 - v(finished) : 0)
Cfinished finished 0 1p
Rfinished finished 0 1e15
Bendtime 0 endtime I = 1p*(time > 0 && v(finished) > 0.5 ? 1/{tend} : 0)
Cendtime endtime 0 1p
Rendtime endtime 0 1e15
Bdone done 0 V = v(endtime) > 1 ? 1 : 0
Rdone done 0 1meg

* ramp
* The rate falls from full to zero as the lead goes from 3/4 of its limit to
* the limit, so the pause has no hard edge for the solver.
Bfollow follow 0 V = max(0, min(1, 4*(1 - abs(v(taplead))/(v(near) > 0.5 ? {lead_near} : {lead_far}))))
Rfollow follow 0 1meg
Bramp 0 ramp I = 1p*(time > {tsettle} && v(hold) < 0.2 && v(finished) < 0.5 ? v(follow)*(v(near) > 0.5 ? {rate_slow} : {rate_fast})*(v(turned) > 0.5 ? -1 : 1) : 0)
Cramp ramp 0 1p
Rramp ramp rampstart 1e15
Vrampstart rampstart 0 {vbottom}
Btarget target 0 V = v(ramp)

.control
set num_threads=1
save v(rfp) v(rfn) v(vout) v(tap) v(sel2) v(sel3) v(gate2p) v(gate2n) v(gate3p) v(gate3n) v(vdd) v(rst_n) v(ramp) v(hold) v(turned) v(done)
stop when v(done) > 0.5
tran $&tstep $&tstop 0 $&tstep

let vd = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vd v(vout) v(tap) v(sel2) v(sel3) v(gate2p) v(gate2n) v(gate3p) v(gate3n) v(vdd) v(rst_n) v(ramp) v(hold) v(turned)
.endc
