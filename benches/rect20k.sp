rect20k: macro in the 20 kOhm class, levelled at {vrf}, rising then falling history

.include $ROOT/spice/bank1.spice
.include $ROOT/spice/bank2.spice
.include $ROOT/spice/bank3.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/ctrl_logic.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/plural_harvest.spice
.include $ROOT/benches/include/drive.inc

.param vrf=0.6
.param levelled=1 rload=20k range_level=0 trst=5n
.param drift_limit_pct=0.05

* phases: rising at vrf from zero, 900 mV until S_H is reached, falling at vrf
* At 500 mV and below the chain settles with a time constant near 900 ns, so
* those phases run 4 us to reach the drift limit.
.param tphase1={vrf < 0.52 ? 4e-6 : 2.2e-6} tphase2max=1u tstay=30n tphase3={vrf < 0.52 ? 4e-6 : 2.2e-6}
.param tstop={tphase1+tphase2max+tstay+tphase3}
.csparam tstop={tstop}

xdut rfp rfn vout vdd 0 range rst_n state1 state0 plural_harvest

* schedule
* The excursion ends tstay after both enables are seen low, or at tphase2max.
Vstart2 phase2start 0 PWL(0 0 {tphase1} 0 {tphase1+10p} 1)
Vforce3 phase3force 0 PWL(0 0 {tphase1+tphase2max} 0 {tphase1+tphase2max+10p} 1)
Bseen 0 seen I = 1p*1e10*(v(phase2start) > 0.5 && v(xdut.en2) < 0.5*v(vdd) && v(xdut.en3) < 0.5*v(vdd) ? 1.2 - v(seen) : 0)
Cseen seen 0 1p
Rseen seen 0 1e15
Bsince 0 since I = 1p*(v(seen) > 0.5 || v(phase3force) > 0.5 ? 1/{tstay} : 0)
Csince since 0 1p
Rsince since 0 1e15
Bphase phase 0 V = v(phase2start) < 0.5 ? 1 : (v(since) > 1 ? 3 : 2)
Bhigh high 0 V = v(phase) > 1.5 && v(phase) < 2.5 ? 1 : 0
Rhigh high highsmooth 1k
Chigh highsmooth 0 0.3p
Btarget target 0 V = {vrf} + (0.9 - {vrf})*v(highsmooth)
Bdone done 0 V = v(since) > {1 + tphase3/tstay} ? 1 : 0
Rdone done 0 1meg
Blimit drift_limit 0 V = {drift_limit_pct}
Rlimit drift_limit 0 1meg

.control
set num_threads=1
save v(rfp) v(rfn) i(vsensep) i(vsensen) v(vout) v(xdut.tap) v(xdut.en2) v(xdut.en3) v(vdd) v(phase) v(target) v(gain) v(drift_limit) v(done)
stop when v(done) > 0.5
tran 20p $&tstop 0 20p

let vd = v(rfp) - v(rfn)
let pport = v(rfp)*i(vsensep) + v(rfn)*i(vsensen)
let pload = v(vout)*v(vout)/@rload[resistance]
set wr_singlescale
set wr_vecnames
wrdata rect.txt vd pport pload v(vout) v(xdut.tap) v(xdut.en2) v(xdut.en3) v(vdd) v(phase) v(target) v(gain) v(drift_limit)
.endc
