* Time step and phase limits shared by the efficiency benches

* Trapezoidal integration at a 20 ps step holds efficiency within 0.2 points
* of 10 ps references: on rect20k at 800 mV, typical, it read 41.20% against
* 41.25% (trapezoidal, 10 ps) and 41.13% (gear, 10 ps), in 25% less CPU than
* gear at 15 ps, which read 40.87%. Gear damps the 1 GHz drive and reads low
* (0.75 points at 20 ps, 2.4 at 30 ps). reltol 1e-3 moved the efficiency by
* 0.005 points against 1e-4 (gear, 15 ps) and lets the step reach its limit.
.param tstep=20p
.options method=trap reltol=1e-3
* Each phase ends on its own event, or at its limit; a window still unsettled
* at a limit is refused by the post script, not accepted. Where the control
* at a corner decides another state than the typical estimate, or changes it
* after the start clamps let go, a switch gate still falls or rises through
* its 180 kOhm for 2 to 3 us: with limits of 2.5, 2 and 3 us, eight runs of
* the CI run of f3bdce3 gave no window (rect20k at 500 mV, typical, at 550
* to 700 mV, slow_cold, and at 400 mV, slow_cold and fast_hot, and rect5k at
* 700 mV, slow_cold). A run that settles ends on its own event, so the
* longer limits cost only the runs that need them.
.param tquiet=150n tphase1max=6u tphase2max=3u tphase3max=4.5u tend=5n
.param tstop={tphase1max+tphase2max+tphase3max+tend}
.csparam tstop={tstop}
.csparam tstep={tstep}
