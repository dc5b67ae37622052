# Run records

The figures here come from one whole run of `.ci/run` on a clean clone of commit fc16cd0 (the CI run of fc16cd0), on this project's 8-core machine with `signoff run` using all 8 cores. Every figure is schematic-level: transistors with the kit's junction areas, kit resistors and capacitors, and the estimated wire loads.

## CPU time of one run of each bench

One ngspice run uses one thread, so the wall time of a run is its CPU time. Times were read from the run folders (deck written to measurement done) and include the Tcl post script.

| bench | simulated | CPU of one run | plan's budget | runs |
|---|---|---|---|---|
| rect20k above 520 mV | 4.7 us (2.2 us a history) | 460 to 530 s | 3 min | 24 |
| rect20k at 520 mV and below | 8.3 us (4 us a history) | 800 to 870 s | 3 min | 9, two of which stopped early at 476 s |
| rect5k | 4.7 us | 480 to 650 s | 3 min | 3 |
| ramp | about 6 us | 780 to 990 s | 8 min | 6 |
| stress | about 2.3 us | 340 to 370 s | 3 min | 2 |
| control | 53 us at a 20 ns step | 3 to 8 s, 7 s on average | 20 s | 66 |

The efficiency runs take about three times the plan's 3 CPU minutes, and five times at low amplitude. Each history is held for 2.2 us above 520 mV and 4 us at 520 mV and below, so that VOUT can settle to the drift rule of 0.05%, and at slow_cold some runs still do not settle (see `signoff/pending`). The plan's estimate of 1.5 us simulated in all did not hold.

## CI

The whole `.ci/run` on a clean clone of fc16cd0 with an empty HOME took 3839 s (64 minutes) of wall time on 8 cores, against the plan's aim of 30 minutes. Nearly all of it is `signoff run`, and about 80% of that is the 36 efficiency runs. The run ended in SIGNOFF OPEN: every failing item stood in a pending row.

| figure | value | run |
|---|---|---|
| CI wall time | 3839 s | CI run of fc16cd0 |
| CPU time in all | 443 minutes | same |
| efficiency runs, CPU | 339 minutes | same |
| ramp runs, CPU | 85 minutes | same |
| stress runs, CPU | 12 minutes | same |
| control runs, CPU | 8 minutes | same |
