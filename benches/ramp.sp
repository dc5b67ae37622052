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

* The servo sets the port to vbottom in S_L and is frozen at tsettle, so the
* source is fixed from then on and follows the ramp in port volts. The ramp
* stops for thold after any enable edge, turns when the port reaches vtop and
* ends when the port is back at vbottom with no hold running.
* thold is five TAP time constants (about 230 ns at typical, as VOUT charges)
* with margin, and the post script checks it against the time constant of
* every run. TAP lags the ramp by about 200 ns, so a change comes about 60 mV
* of port amplitude later than on a static sweep at this rate.
.param vbottom=0.42 vtop=0.95 rate=0.3e6 thold=1.3u tsettle=500n tend=50n
.param tfreeze={tsettle}
.param tstop=12u
.csparam tstop={tstop}

xdut rfp rfn vout vdd 0 range rst_n state1 state0 plural_harvest

* hold after an enable edge
Blogic2 logic2 0 V = v(xdut.en2) > 0.5*v(vdd) ? 1 : 0
Blogic3 logic3 0 V = v(xdut.en3) > 0.5*v(vdd) ? 1 : 0
Rlag2 logic2 lag2 1k
Clag2 lag2 0 1p
Rlag3 logic3 lag3 1k
Clag3 lag3 0 1p
Bhold 0 hold I = 1p*(abs(v(logic2) - v(lag2)) > 0.5 || abs(v(logic3) - v(lag3)) > 0.5 ? 1e10*(1.2 - v(hold)) : (v(hold) > 0.1 ? -1/{thold} : 0))
Chold hold 0 1p
Rhold hold 0 1e15

* turn and end, from the detected port amplitude
Bturned 0 turned I = 1p*1e10*(v(level) > {kdetect*vtop} ? 1.2 - v(turned) : 0)
Cturned turned 0 1p
Rturned turned 0 1e15
Bfinished 0 finished I = 1p*1e10*(v(turned) > 0.5 && v(hold) < 0.2 && v(level) < {kdetect*vbottom} ? 1.2 - v(finished) : 0)
Cfinished finished 0 1p
Rfinished finished 0 1e15
Bendtime 0 endtime I = 1p*(v(finished) > 0.5 ? 1/{tend} : 0)
Cendtime endtime 0 1p
Rendtime endtime 0 1e15
Bdone done 0 V = v(endtime) > 1 ? 1 : 0
Rdone done 0 1meg

* ramp
Bramp 0 ramp I = 1p*{rate}*(time > {tsettle} && v(hold) < 0.2 && v(finished) < 0.5 ? (v(turned) > 0.5 ? -1 : 1) : 0)
Cramp ramp 0 1p
Rramp ramp rampstart 1e15
Vrampstart rampstart 0 {vbottom}
Btarget target 0 V = v(ramp)

.control
set num_threads=1
save v(rfp) v(rfn) v(vout) v(xdut.tap) v(xdut.en2) v(xdut.en3) v(vdd) v(rst_n) v(ramp) v(hold) v(turned) v(done)
stop when v(done) > 0.5
tran 40p $&tstop 0 40p

let vd = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vd v(vout) v(xdut.tap) v(xdut.en2) v(xdut.en3) v(vdd) v(rst_n) v(ramp) v(hold) v(turned)
.endc
