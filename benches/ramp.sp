ramp: macro at a fixed source ramped from about 420 mV to 950 mV at the port and back, RANGE = {range_5k}

.include $ROOT/spice/bank1.spice
.include $ROOT/spice/bank2.spice
.include $ROOT/spice/bank3.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/ctrl_logic.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/plural_harvest.spice
.include $ROOT/benches/include/drive.inc

.param range_5k=0
.param levelled=1 range_level={range_5k} rload={range_5k > 0.5 ? 5e3 : 20e3} trst=20n

* control thresholds at TAP, typical (control bench), refitted with the control
* rising: bank 3 out, bank 2 out; falling: bank 2 in, bank 3 in
.param tap_b3_off={range_5k > 0.5 ? 0.46 : 0.40} tap_b2_off={range_5k > 0.5 ? 0.56 : 0.48}
.param tap_b2_on={0.77*tap_b2_off} tap_b3_on={0.77*tap_b3_off}

* The servo sets the port to vbottom in S_L and is frozen at tsettle, so the
* source is fixed from then on and follows the ramp in port volts. The ramp
* runs at rate_fast, and at rate_slow while TAP, projected tlead ahead along
* its own slope, lies within band of a threshold. tlead is VOUT's time
* constant, which TAP follows, so the projection is where TAP would settle at
* the present source; the change then comes within about rate_slow * tlead of
* where a static sweep puts it, and a late switch is not taken for a cascade.
* After a change of state the ramp holds until the switch gates have made
* their transition (each within 30% of VDD of its final level) and then until
* TAP, projected as above, has stayed within tap_quiet of its present level for
* thold; the post script checks that each hold lasts five TAP time constants
* and outlasts the gate transition.
.param vbottom=0.42 vtop=0.95 rate_fast=1e6 rate_slow=0.1e6 band=25m tlead=200n
.param thold=200n tap_quiet=3m tsettle=500n tend=50n gate_tolerance=0.3
.param tfreeze={tsettle}
.param tstep=20p
.param tstop=16u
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
Btapcopy tapcopy 0 V = v(tap)
Rtap1 tapcopy tap1 1k
Ctap1 tap1 0 1p
Rtap2 tap1 tap2 1k
Ctap2 tap2 0 1p
Rtaplag tap2 taplag 10k
Ctaplag taplag 0 1p
Bnear near 0 V = min(min(abs(v(tap2) + {tlead/10n}*(v(tap2) - v(taplag)) - {tap_b3_off}), abs(v(tap2) + {tlead/10n}*(v(tap2) - v(taplag)) - {tap_b2_off})),
+ min(abs(v(tap2) + {tlead/10n}*(v(tap2) - v(taplag)) - {tap_b2_on}), abs(v(tap2) + {tlead/10n}*(v(tap2) - v(taplag)) - {tap_b3_on}))) < {band} ? 1 : 0
Rnear near 0 1meg
Btapquiet tapquiet 0 V = abs({tlead/10n}*(v(tap2) - v(taplag))) < {tap_quiet} ? 1 : 0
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
Bramp 0 ramp I = 1p*(time > {tsettle} && v(hold) < 0.2 && v(finished) < 0.5 ? (v(near) > 0.5 ? {rate_slow} : {rate_fast})*(v(turned) > 0.5 ? -1 : 1) : 0)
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
