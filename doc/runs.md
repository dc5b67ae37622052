# Run records

The figures here come from one whole run of `.ci/run` on a clean clone of commit ffb4cf2 (the CI run of ffb4cf2) with an empty HOME, on this project's 8-core machine with `signoff run` using all 8 cores. Every figure is schematic-level: transistors with the kit's junction areas, kit resistors and capacitors, and the estimated wire loads.

## CPU time of one run of each bench

One ngspice run uses one thread, so the wall time of a run is its CPU time while the machine is not oversubscribed. Times were read from the run folders (deck written to post script done) and include the Tcl post script. Eight runs shared the eight cores throughout.

| bench | run | CPU of one run | budget | runs |
|---|---|---|---|---|
| rect20k | started at the estimate, S_H at the window | 114 to 358 s | 4 min | 16 |
| rect20k | started at the estimate, S_L or S_M, or a falling history inside a hysteresis band | 592 to 1061 s | 4 min | 14 |
| rect20k | from zero at 600 mV (rise time) | 435 s (typ), 552 s (fast_hot), 917 s (slow_cold) | 4 min | 3 |
| rect5k | 700 mV | 245 to 592 s | 4 min | 3 |
| ramp | one slow ramp up and down, stopped at 16 us because its hold never ended | 1579 to 1695 s (typ and fast_hot) | 6 min | 6 |
| stress | 900 mV from zero, both classes | 319 to 346 s | | 2 |
| control | 93 us at a 20 ns step | 10 to 14 s | | 66 |

Every efficiency run ends each phase on its own event (quiet VOUT, servo and gates for 150 ns) or at the phase limits of 2.5, 2 and 3 us (4 us for phase 1 of a run from zero). Runs that end in S_H take 2 to 6 CPU minutes. Runs in S_L or S_M take 10 to 18 minutes, because a gate that is in returns through the shared pull-up limit and the switch wells settle with a time constant of about 3.4 us, so they run to the phase limits, and at slow_cold some still leave no settled window there. The efficiency runs therefore miss the budget of 4 CPU minutes by a factor of 2 to 4.

## Ramp runs after the bench was mended

The ramp bench was mended after the CI run of ffb4cf2 (see the design failures note on the ramp hold), and its six runs were made once with `signoff sim signoff/plural_harvest.toml ramp --corner CORNER --samples 0 --at range_5k=CLASS` on commit 882e2aa, outside CI, two at a time beside other runs on this machine. Every figure is schematic-level. The times are from the run folders (deck written to table written), and the post script took another 12 to 41 s.

| corner | class | end of run | CPU of one run | state changes | chatter | cascades |
|---|---|---|---|---|---|---|
| typ | 20 kOhm | 16.5 us | 1642 s | 4 | 0 | 0 |
| slow_cold | 20 kOhm | 19.3 us | 1916 s | 4 | 0 | 1 |
| fast_hot | 20 kOhm | 7.2 us | 693 s | 2 | 0 | 1 |
| typ | 5 kOhm | 16.5 us | 1860 s | 4 | 0 | 0 |
| slow_cold | 5 kOhm | 19.3 us | 2285 s | 4 | 0 | 0 |
| fast_hot | 5 kOhm | 15.9 us | 1650 s | 4 | 0 | 0 |

A ramp run costs about 100 CPU s per simulated us, so every run but one misses the budget of 6 CPU minutes by a factor of 4 to 6. Most of the time goes to the holds after the two bank returns (3 to 5.4 us each), because a returning gate charges through the shared pull-up limit and the hold must outlast its transition. At fast_hot in the 20 kOhm class no bank returns before the port is back at 420 mV (TAP 0.29 V there, bank 2 returns at 0.284 V), so that run has two changes and ends early. Every run notes holds shorter than five of the TAP time constants that the post script reads (for example a hold of 1149 ns after bank 2 leaves against a time constant of 383 ns, typical, 5 kOhm). The time constant it reads grows with the hold, because TAP keeps creeping with VOUT and the switch wells.

## Time step

The efficiency benches use a maximum step of 15 ps. On rect20k at 900 mV, typical, S_H, against a 10 ps run (66.47%), 15 ps read 0.19 points low, and 20, 40 and 60 ps read 0.51, 0.68 and 0.61 points low. A step above 20 ps saves no CPU, because ngspice's own step control already takes about 20 ps on the 1 GHz drive. These runs were made once, outside CI, on the first cut's core while the benches were reworked, and were not repeated on the three-stage core.

## CI

| figure | value | run |
|---|---|---|
| CI wall time | 4225 s (70 minutes) | CI run of ffb4cf2 |
| tests | 109 passed, 0 failed | same |
| verdict | SIGNOFF FAIL: the control bench's typical 20 kOhm run stopped on a timestep too small, and function_ramp gave no figure without a pending row. Both were mended afterwards (trapezoidal integration on the control bench, rerun on its 66 runs; function_ramp listed as open), and the whole run was not repeated | same |

CI misses the aim of 30 minutes on 8 cores. The 33 rect20k runs and the 6 ramp runs take most of it, and the S_L and S_M runs cost 3 to 4 times the budget for the reasons above. Shorter runs need a start that also places the switch wells and the gates that are in, which the present clamps do not.
