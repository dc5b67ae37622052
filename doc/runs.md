# Run records

The figures here come from one whole run of `.ci/run` on a clean clone of the first-cut commit (0c0288f), on this project's 8-core machine with `signoff run` using all 8 cores, and from single-bench runs with `signoff sim ... --samples 0` while the first cut was integrated. Every figure is schematic-level: transistors with the kit's junction areas, kit resistors and capacitors, and the estimated wire loads.

## CPU time of one run of each bench

One ngspice run uses one thread, so the wall time of a run is its CPU time. Times were read from the run folders (deck written to measurement done) and include the Tcl post script.

| bench | simulated | CPU of one run | plan's budget | run |
|---|---|---|---|---|
| rect20k | 4.7 us (2.2 us a history) | 600 to 710 s at typical and the corners; 340 s where a run stopped early | 3 min | CI, 33 runs |
| rect20k at 450 mV | 8.3 us (4 us a history) | 1060 s | 3 min | `signoff sim ... rect20k --corner typ --at vrf=0.45`, alone beside CI |
| rect5k | 4.7 us | 560 to 755 s | 3 min | CI, 3 runs |
| ramp | about 6 us | 880 to 1110 s | 8 min | CI, 6 runs |
| stress | about 2.3 us | 390 to 490 s | 3 min | CI, 2 runs, and `signoff sim ... stress --corner fast_hot` |
| control | 53 us at a 20 ns step | 4 to 11 s, 7 s on average | 20 s | CI, 66 runs |

The efficiency runs take about three times the plan's 3 CPU minutes. The chain's output settles with a time constant of 450 ns at 600 mV and about 900 ns at 450 mV (typical), and the drift rule of 0.05% needs 2 to 4 us for each history. The plan's estimate of 1.5 us simulated in all did not hold.

## CI

The whole `.ci/run` on a clean clone of 0c0288f with an empty HOME took 3888 s (65 minutes) of wall time on 8 cores, against the plan's aim of 30 minutes. Nearly all of it is `signoff run`, and about 85% of that is the 36 efficiency runs. The run ended in SIGNOFF FAIL, because loop_stability and the four sigma rows were not yet in `signoff/pending`; every other failing item stood in a pending row. The pending list was then brought up to date from that run's report.

After that run, the phases of rect20k at 500 mV and below were lengthened to 4 us, and the stress bench's middle level was moved to 470 mV (20 kOhm) and 650 mV (5 kOhm), so that the run reaches S_M at fast_hot before its final step. Nine efficiency runs get about 80% longer, so the next CI run is expected near 75 minutes; it has not been timed.

| figure | value | run |
|---|---|---|
| CI wall time | 3888 s | `.ci/run`, clean clone of 0c0288f |
| efficiency runs, CPU | about 380 minutes | same |
| ramp runs, CPU | about 95 minutes | same |
| control runs, CPU | about 8 minutes | same |
