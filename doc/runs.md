# Run records

Unless a section names another run, the figures here come from one whole run of `.ci/run` on a clean clone of commit 2740645 (the CI run of 2740645) with an empty HOME, on this project's 8-core machine with `signoff run` using all 8 cores and nothing else running. Every figure is schematic-level: transistors with the kit's junction areas, kit resistors and capacitors, and the estimated wire loads. Earlier sections keep the figures of earlier runs, each named by its run.

## CPU time of one run of each bench

One ngspice run uses one thread. The CPU of each run below is that of its ngspice process, read every 10 s while the CI run of 2740645 ran (so a run's figure is up to 10 s low, and the Tcl post script, 5 to 40 s, is not included). Eight runs shared the eight cores until the last runs ended.

| bench | run | CPU of one run | budget | runs |
|---|---|---|---|---|
| rect20k | started at the settled estimate, S_H at the window | 136 to 205 s | 4 min | 17 |
| rect20k | started at the settled estimate, where a bank returns or leaves late, or a falling history inside a hysteresis band | 365 to 927 s (typical 500 mV 865 s, slow_cold 550 mV 927 s) | 4 min | 12 |
| rect20k | 400 mV (stretch row), slow_cold and fast_hot | 1106 and 964 s | 4 min | 2 |
| rect20k | from zero at 600 mV, typical (rise time) | 465 s | 4 min | 1 |
| rect5k | 700 mV, started at the settled estimate | 181 s (fast_hot), 430 s (typical), 900 s (slow_cold) | 4 min | 3 |
| ramp | one slow ramp up and down | 546 s (fast_hot, 20 kOhm, two changes), 965 to 1398 s (the other five) | 6 min | 6 |
| stress | 900 mV from zero, both classes | 454 and 466 s | | 2 |
| control | 93 us at a 20 ns step | 2 to 16 s | | 66 |

The ngspice runs took 24167 CPU s in all (rect20k 14300 s, ramp 6843 s, rect5k 1511 s, stress 920 s, control 593 s), 3021 s on 8 cores if they had packed perfectly. Every efficiency run ends each phase on its own event (quiet VOUT, servo and gates for 150 ns) or at the phase limits of 6, 3 and 4.5 us. The runs in S_H end on their own event near 1.2 us and meet the budget. The runs that miss it are those in which a switch gate has to leave or return after the start, through its 180 kOhm (about 2 to 3 us), or whose falling history waits for a bank to return through the shared pull-up limit.

## Where the efficiency runs spend their time

The phase boundaries of every efficiency run of the CI run of 039b2c4 were read from its tables (the phase column of rect.txt, run folders of that CI run, schematic level). Runs that end in S_H finish phase 1 near 1.2 us and skip phases 2 and 3. The others spend their time in three ways:

| cause | runs | simulated time lost |
|---|---|---|
| the rising state lies in a hysteresis band: the start sets the final state, but TAP there is under the last leave threshold, so the control (which starts from reset in S_L) brings the bank back and takes it out again through its 180 kOhm | rect20k typ 500, 600 and 650 mV; slow_cold 550 to 700 mV; rect5k slow_cold 700 mV | 1.2 to 3.2 us each, about 20 us in all |
| phase 2: the banks that are in leave through their 180 kOhm at 900 mV (1.3 to 3 us, the limit at slow_cold from 400 to 500 mV) | every run that starts in S_L or S_M | about 30 us in all |
| phase 3: the returns through the shared pull-up limit | the same runs | 0.4 to 2.3 us each |

At about 100 CPU s per simulated us, the first cause costs about 2000 CPU s and the second about 3000 CPU s of the run's 15800 CPU s of efficiency runs. Two ways out were weighed and not built. Holding the control's sensed level at the estimate until it has decided would put the trigger in the rising state at once, but a wrong estimate at another corner would then give a wrong state rather than a slow run. Starting the falling history settled in S_H at the run's amplitude would drop phase 2, but it needs a second transient with its own 700 ns of start clamps, which leaves about 2000 CPU s of saving. signoff starts the runs in the order of the rows in the locked limits file, so the six ramps, whose rows come last, start about 24 minutes into a CI run and end it.

## Settled start of the efficiency runs

The runs below are single `signoff sim` runs on branch commit 8d9fb57, outside CI, against the same points of the CI run of ffb4cf2 (schematic level), with CPU read as above while the machine ran up to eight runs. The start now sets the coupling capacitors and the port's DC level with the rails, holds the wells, WB, enables, gates and the lines of the banks that are out for 700 ns (in the control's decided state from 600 ns), and refits the source gains. The quiet test filters VOUT through two more 2 ns poles. Every run shares its falling window with the rising one, because each falling history returned to the rising state.

| point | state | efficiency before | efficiency now | VOUT before | VOUT now | CPU before | CPU now |
|---|---|---|---|---|---|---|---|
| rect20k, typ, 450 mV | S_L | 62.26% | 63.40% | 1.0829 V | 1.0838 V | 648 s | 563 s |
| rect20k, typ, 550 mV | S_M | 53.22% | 54.54% | 1.3230 V | 1.3293 V | 612 s | 668 s |
| rect20k, typ, 800 mV | S_H | 41.78% | 40.87% | 1.7892 V | 1.8039 V | 327 s | 156 s |
| rect20k, slow_cold, 500 mV | S_L | no settled window | 56.84% | none | 1.1464 V | 789 s | 682 s |
| rect20k, fast_hot, 650 mV | S_H | 34.55% | 36.35% | 1.3628 V | 1.3855 V | 132 s | 165 s |
| rect5k, typ, 700 mV | S_M | 64.04% | 63.53% | 1.5792 V | 1.5826 V | 433 s | 459 s |

The figures that moved by more than 0.2 points were checked against longer runs with no phase end (phase 1 held for 3 to 4 us, hand runs of the same decks at the same corner):
- 450 mV: from the old start the efficiency was still rising at 4 us (62.34% at 1.5 us, 62.74% at 4 us), and from the new start (commit c528c5c, which differs only in letting go at 300 ns) it fell to 62.96% at 3.5 us. The settled point lies between the two (62.74 to 62.96%), so the new figure, read at 1.28 us while the efficiency still falls, is 0.4 to 0.7 points above it, and the old one was 0.5 to 0.7 below.
- 550 mV: from the new start it holds 54.44 to 54.48% from 1.5 to 2.75 us (VOUT 1.3286 V), and from the old start it was still rising at 4 us (53.76%, VOUT 1.3247 V).
- 800 mV: from the new start (commit c528c5c) it holds 40.85 to 40.89% from 1 to 3 us (VOUT 1.8031 V, servo gain 2.189). From the old start VOUT and the servo gain were still rising towards these at 4 us (1.7921 V, 2.170) while the bank lines were still decaying with a time constant of about 5 us, but its efficiency stayed at 41.74 to 41.78%. Two 10 us runs with no phase end were then made from both starts (signoff sim rect20k, typ, 800 mV, on copies of c52a3dc and of 8d9fb57 with phase 1 held to 10 us, outside CI, efficiency over 20 ns windows). From the new start VOUT holds 1.8033 V from 2 to 10 us and the efficiency 40.5 to 41.0%. From the old start VOUT rises from 1.7850 V at 1 us to 1.7994 V at 10 us, and the efficiency falls from 41.5% to 41.1%, so the old start creeps towards the new one and its window, which passed the drift limit, read about 0.7 points high.
- fast_hot, 650 mV: from the new start it holds 36.29 to 36.35% from 1.5 to 2.75 us (VOUT 1.3848 V). The old start read its window at 0.97 us, and no longer run was made from it.
- rect5k, 700 mV: from the new start it holds 63.44 to 63.46% from 1.5 to 2.75 us (VOUT 1.5802 V, servo gain 2.528). From the old start VOUT and the servo gain were still rising towards these at 4 us (1.5783 V, 2.517) with the line of bank 3 still decaying, while its efficiency stayed at 63.98 to 64.00%. As at 800 mV, the two starts were not shown to meet in efficiency.

The runs in S_H now cost 2.5 to 3 CPU minutes. The runs in S_L and S_M still cost 7.5 to 11.5 minutes, because the excursion waits for the gates that leave (1.7 to 2 us at typical, from about 1.3 V down to 4% of VDD through their 180 kOhm) and the falling history for the control's return (0.6 to 2.3 us), and the start changes neither. The 550 mV run took 56 s more than before, mostly in a longer return (2.27 us against 1.72 us).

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

The efficiency benches used gear integration at a maximum step of 15 ps until commit f3bdce3. On rect20k at 900 mV, typical, S_H, on the first-cut core, 15 ps read 0.19 points below a 10 ps run (66.47%), and 20, 40 and 60 ps 0.51, 0.68 and 0.61 points below; those runs were not repeated on the three-stage core.

On the three-stage core the step and the method were measured again at one point: the deck that `signoff sim signoff/plural_harvest.toml rect20k --corner typ --samples 0 --at vrf=0.8` wrote on commit f3bdce3, run by hand with only the method, reltol and step changed, and measured by the same post script, outside CI (schematic level). The CPU times were read while up to 14 runs shared the 8 cores, so they compare with each other only.

| method | reltol | step | efficiency | VOUT | port level | CPU |
|---|---|---|---|---|---|---|
| gear | 1e-4 | 10 ps | 41.13% | 1.8062 V | 801.5 mV | 290 s |
| trapezoidal | 1e-4 | 10 ps | 41.25% | 1.8065 V | 801.6 mV | not read |
| gear | 1e-4 | 15 ps (used until then) | 40.87% | 1.8039 V | 800.6 mV | 193 s |
| gear | 1e-3 | 15 ps | 40.87% | 1.8039 V | | 190 s |
| gear | 1e-3 | 20 ps | 40.38% | 1.8002 V | 799.2 mV | 150 s |
| gear | 1e-3 | 30 ps | 38.75% | 1.7995 V | 798.9 mV | 103 s |
| trapezoidal | 1e-3 | 20 ps | 41.24% | 1.8077 V | 802.1 mV | 145 s |
| trapezoidal | 1e-3 | 25 ps | 41.07% | 1.7927 V | 796.4 mV | 125 s |
| trapezoidal | 1e-3 | 30 ps | 41.01% | 1.7911 V | 795.7 mV | 102 s |
| trapezoidal | 1e-4 | 30 ps | 40.89% | 1.7887 V | 794.8 mV | 117 s |
| trapezoidal | 1e-3 | 40 ps | 41.02% | 1.7964 V | 797.8 mV | 79 s |
| trapezoidal, detector through 0.05 S | 1e-3 | 20 ps | 41.20% | 1.8039 V | 800.6 mV | 141 s |

The last row is a `signoff sim` run of the benches as now committed. A profile of the first 100 ns of the same deck (ngspice `rusage`) gave 86% of the time to device evaluation (183 compiled kit devices: 140 MOS and 39 rhigh, 123 of them in the control), three Newton iterations a step, and at reltol 1e-4 a mean accepted step of 22 ps under a 30 ps limit, with a quarter of the steps rejected. So only a longer step saves CPU, and gear cannot take one, because its damping of the 1 GHz drive counts as port power. The efficiency benches now use trapezoidal integration at 20 ps with reltol 1e-3, within 0.2 points of both 10 ps references. The level detector was made smooth at the same time (see the design failures note), because with trapezoidal integration the stiff one levelled the port up to 0.56% low. Three more points were run with the committed benches against the same points of the CI run of f3bdce3 (gear, 15 ps):

| point | gear, 15 ps (CI run of f3bdce3) | trapezoidal, 20 ps |
|---|---|---|
| rect20k, slow_cold, 450 mV, S_L | 40.66%, 0.7258 V at 450.2 mV | 41.23%, 0.7216 V at 449.8 mV |
| rect20k, typical, 600 mV from zero, S_H | 54.42%, 1.1394 V at 600.4 mV, rise 0.286 us | 55.16%, 1.1376 V at 600.0 mV, rise 0.286 us |
| rect20k, fast_hot, 900 mV, S_H | 35.51%, 1.9835 V at 900.8 mV | 35.81%, 1.9772 V at 898.0 mV (detector through 1 S) |
| rect5k, typical, 700 mV, S_M | 63.53%, 1.5826 V at 701.2 mV | 63.83%, 1.5791 V at 699.8 mV (detector through 1 S) |

The ramp reads state changes and TAP, not efficiency. Two of its runs were repeated at a 40 ps step with reltol 1e-3 (`signoff sim ... ramp`, outside CI, with the smooth detector), with gear and with trapezoidal integration: at typical in the 20 kOhm class and at slow_cold in the 5 kOhm class. All four gave 4 changes, no chatter and no cascade. The two methods agree within 1.5 mV on every threshold at the port. Trapezoidal integration at 40 ps and the CI run of f3bdce3 (gear, 20 ps, reltol 1e-4) agree within 0.5 mV (typical) and 0.8 mV (slow_cold) on every threshold, and within 14 ns and 156 ns on every change. Trapezoidal integration took 989 and 1165 CPU s, gear 1111 and 1310 s, against 1642 and 2285 s at 20 ps (the runs of commit 882e2aa above) and 2069 and 2968 s in the CI run of f3bdce3, which shared the machine with these runs.

## Macro benches on the extracted core, single runs

Single `signoff sim` runs outside CI, one point each: a copy of commit e4178e1 with the core's layout, LVS netlist and extracted netlist (`make layout`) in the library of `signoff/plural_harvest.toml` and the core's and banks' includes taken out of the decks (extracted layout), beside a plain copy of the same commit (schematic). Up to 16 runs shared the 8 cores, so the CPU compares only the two runs of one row, which ran side by side. The stress and ramp runs on the extracted core were cut off with the machine and gave no figure.

| point | extracted layout | schematic | CPU, extracted / schematic |
|---|---|---|---|
| rect20k, typical, 800 mV, S_H | 27.10% | 41.32% | not read |
| rect20k, fast_hot, 900 mV, S_H | 26.69% (VOUT 1.978 V) | 35.87% | 116 / 108 s |
| rect20k, fast_hot, 650 mV, S_H | 25.06% | 36.73% | not read / 116 s |
| rect20k, typical, 450 mV, S_L | 64.33% | 64.70% | 523 / 405 s |
| rect20k, slow_cold, 450 mV, S_L | 39.38% | 41.43% | 581 / 538 s |
| rect20k, typical, 600 mV from zero, S_H | 56.48%, rise 0.2425 us | 55.47% | 327 / 289 s |
| rect5k, typical, 700 mV, S_M | 60.24% | 63.87% | 332 / 292 s |

On these runs the extracted core costs 7 to 29% more CPU than the schematic one. Causes of the S_H loss: design failures note, section Drawn core in the macro.

## An earlier CI run, on the macro's schematic

`.ci/run` on a clean clone of a working commit that is not in main's history, with an empty HOME, nothing else running on the machine. It holds the model, logic and flow benches, the planted faults and the drawn core's own configuration, which CI runs beside the macro's. The macro is still simulated on its schematic, with bank 3's coupling capacitors at 115 x 37.3 um (as drawn).

| figure | value |
|---|---|
| CI wall time | 4172 s (69.5 minutes), exit 0 |
| tests | 202 passed, 0 failed |
| signoff/core.toml | SIGNOFF PASS: DRC clean, LVS match, core_efficiency_sl 61.99%, 35.99% and 39.20% (typ, slow_cold, fast_hot, extracted layout), the layout fault caught at slow_cold (34.52%); its run ended about 8 minutes in |
| signoff/plural_harvest.toml | SIGNOFF OPEN: output_500 at fast_hot (0.918 V), oxide_stress and drain_stress (1.4901 V) stand in signoff/pending; every other row is met, three planted faults caught |

The CPU of each bench's ngspice runs, read every 10 s with ps as above (each run up to 10 s low):

| bench | runs | CPU in all | longest run |
|---|---|---|---|
| rect20k | 33 | 15430 s | 1254 s |
| ramp | 6 | 7397 s | 1539 s |
| rect5k | 3 | 1702 s | 969 s |
| stress | 4 | 1090 s | 562 s |
| control | 66 | 710 s | 18 s |
| model (own command, its figure cpu_s, 9 core points, 2 control runs and the macro at 600 mV) | 12 | 733 s | |
| core_ext on the extracted core | 3 | 326 s | 110 s |
| faults (control bench twice, core_ext on the faulted layout) | 15 | 506 s | 119 s |

The ramps started about 37 minutes into the run, behind the model bench, and took 9 to 26 minutes of CPU each (541 to 1539 s), so they set the end of the run. The logic bench (Icarus) and the flow bench (OpenROAD on one core, about a minute) add little. The run before it, on another such commit (the same without the drawn core), ended in 4956 s with the same verdict while other simulations shared the machine.

## CI run of da1221f: the line shunts, first driver

`.ci/run` on a clean clone of commit da1221f with an empty HOME, the first whole run with the line shunts and the macro on the extracted core. Up to eight single runs outside CI shared the machine for the first hour, so its wall time is high. It ended with exit 1 in 5636 s (94 minutes): signoff/core.toml SIGNOFF OPEN (DRC clean, LVS match, core_efficiency_sl 59.37%, 33.21% and 38.01%, core_efficiency_sh 53.56%, 47.54% and 47.08%, extracted layout), and signoff/plural_harvest.toml SIGNOFF FAIL for three causes, each mended afterwards:

| failure | cause | mended by |
|---|---|---|
| efficiency_600: 36.04% at 600 mV, typical | the run starts from zero and its window came while the shunts of the banks that had just left were half on (design failures, section Drawn core in the macro) | the switched shunt driver (51.34%, single run of 39af44d) |
| the control bench stopped on a timestep too small at node range at fast_hot, 5 kOhm class, and in sample 30 at typical, 5 kOhm class, so hysteresis, no_chatter, threshold_spacing, the four sigma rows and two faults gave no figure | the first shunt driver on vddf | the switched driver on its own rail: both runs and all 60 samples ran (single runs of 39af44d) |
| model_agreement: no figure | the model's core point in S_H at 800 mV drifted 0.27% over its window after 0.6 us | core points of 1.2 us (0.0003%, hand run) |

Every efficiency point met 35% (lowest 35.98% at 450 mV, slow_cold, then 36.04% above), efficiency_5k gave 68.38% (typical) and 52.38% (fast_hot), output_500 0.917 V at fast_hot (falling history), the ramp 4 changes and no chatter in every run but fast_hot in the 20 kOhm class (2 changes, no chatter), and the stress bench 1.4991 V (oxide) and 1.4825 V (drain to source). The ngspice CPU by bench, read every 10 s with ps (each run up to 10 s low): rect20k 33 runs, 18719 s, longest 1391 s; ramp 6 runs, 8397 s, longest 1705 s; rect5k 3 runs, 2176 s; stress 4 runs, 1250 s; control 78 runs, 1007 s; core_ext 9 runs, 1001 s, longest 117 s. Against the schematic macro of that earlier CI run (15430, 7397, 1702 and 1090 s) the extracted core with its shunts costs 21% more on rect20k, 14% on the ramps, 28% on rect5k and 15% on the stress bench, on a machine that was shared for part of this run.

## CI runs of 35b3fc6 and 2c9d279

The CI run of 35b3fc6 (the switched shunt drivers, model core points of 1.2 us) was stopped after about 45 minutes, once its rect20k runs had shown the settled start's missing hold on the drivers' delay nodes (28 to 38% in S_H at typical; design failures note, section Drawn core in the macro). Its control bench had run: all six nominal runs ran, with the thresholds, hysteresis and control current given in the datasheet. A run of the model bench beside it showed that 1.2 us was still short for the S_M core point. The CI run of 2c9d279 followed, with both mended.

The CI run of 2c9d279 (clean clone, empty HOME, nothing else running but a ps poller) ended with exit 0 in 4606 s (77 minutes): signoff/core.toml SIGNOFF OPEN (DRC clean, LVS match; core_efficiency_sl at slow_cold and its fault in signoff/pending) and signoff/plural_harvest.toml SIGNOFF OPEN, where only output_500 (0.917 V at fast_hot), oxide_stress and drain_stress (1.4827 V) fail, all in signoff/pending. On the extracted core every efficiency_20k point is met (lowest 36.0% at 450 mV, slow_cold; 51.3% at 600 mV, typical, so efficiency_600 is met; 41.3% at 900 mV and 42.7% at 450 mV, fast_hot), efficiency_5k gives 68.4% (typical) and 52.7% (fast_hot), all 66 control runs with the 60 mismatch samples gave their figures, the ramps give 4 changes and no chatter in every run but fast_hot in the 20 kOhm class (2 changes, no chatter), model_agreement 3.88 points, and the three planted faults of the macro's configuration are caught.

## Power-up at 450 mV, slow_cold, and the well bias

Single runs outside CI, on working copies of commit 73ed5a8 with the power-up deck (then a deck of its own, ended once the lagged efficiency stayed within 0.05 point for 2 us) and on the rect20k deck of commit 1c10dd9 (within 0.08 point for 1 us, then phases 2 and 3), extracted core. Up to twelve ngspice runs shared the 8 cores, so the CPU is high. The efficiency is the last 100 ns of phase 1, the amplitude that of the port's mean square.

| circuit | efficiency from zero | end of phase 1 | VOUT | amplitude | CPU |
|---|---|---|---|---|---|
| WB at 0.1 VDD (commit 73ed5a8) | 33.98% | 28.5 us | 0.684 V | 451.7 mV | not read |
| WB at 0.5 VDD, divider alone | 34.22% | 29.3 us | 0.684 V | 451.7 mV | 3410 s |
| WB at 0.5 VDD, 50 pF from vddf (as built) | 36.42% | 31.1 us | 0.684 V | 451.7 mV | 3604 s |
| WB at 0.6 VDD, 75 pF from vddf | 36.95% | 31.8 us | 0.684 V | 451.7 mV | 3695 s |
| as built, present end rule (rect20k of commit 1c10dd9) | 36.31% | 27.8 us | 0.684 V | 451.7 mV | about 3250 s, read with ps |

With WB at half of VDD and its 50 pF, `signoff run signoff/core.toml` on the working copy gives core_efficiency_sl 60.96%, 35.42% and 38.30% and core_efficiency_sh 50.08%, 44.02% and 44.86% (typ, slow_cold, fast_hot, extracted), and the planted layout fault 33.25% at slow_cold, so it is caught again. The same circuit with the settled start at 450 mV, slow_cold, read 37.93% (single `signoff sim` run), 1.5 points above the power-up run, which is why that point now runs from zero. The stress bench at 900 mV, fast_hot, gives 1.485 V (20 kOhm class) and 1.481 V (5 kOhm class), against 1.4827 V before.

## CI run of bf7e70a: forward-biased switch wells, power-up at 450 mV, slow_cold

`.ci/run` on a clean clone of commit bf7e70a with an empty HOME, the first whole run with the switch wells at half of VDD, the power-up run at 450 mV, slow_cold, and the locked rows in their new order (ramps first). A `make model-params` run (three ngspice runs for 27 minutes) and a single power-up run shared the machine with it. It ended with exit 0 in 7301 s (122 minutes, over the 120 that CI allows, on a shared machine): signoff/core.toml SIGNOFF PASS (DRC clean, LVS match, core_efficiency_sl 60.96%, 35.42% and 38.30%, core_efficiency_sh 50.08%, 44.02% and 44.86%, the layout fault caught at 33.25%, extracted layout) and signoff/plural_harvest.toml SIGNOFF OPEN, where only output_500 (0.917 V at fast_hot), oxide_stress and drain_stress (1.485 V) fail, all in signoff/pending. The power-up run at 450 mV, slow_cold, gave 36.42% (VOUT 0.684 V, phase 1 ending at 31.1 us) and was the last to end: it was dispatched 46 minutes into the run, behind the ramps, the model bench and the typical efficiency runs, and took about 69 minutes of CPU (read with ps). Every other efficiency point lies at 40.3% or above, efficiency_600 gives 48.1% from zero, efficiency_5k 52.0% at fast_hot, the model agreement 3.99 points, the ramps 4 changes and no chatter in every run but fast_hot in the 20 kOhm class (2 changes, no chatter), and all 66 control runs gave their figures. The stretch row efficiency_400 gave no figure at fast_hot, because a switch gate was still moving at the end of that run's falling history (56.3% typical, 14.2% slow_cold).

## CI run of 878f0a5: the model bench's limit

CI on commit 35b8d98 ended with exit 1 after 6050 s, with signoff/plural_harvest.toml SIGNOFF FAIL on its spec check. The part of its log that was kept starts at the failing row drain_stress, so the failing rows printed before it are not known; it leaves the model bench out of the commands whose figures are taken as printed, which points to the bench giving no figures, and then model_agreement fails. The same bench, two ngspice runs at a time, took 1940 s of wall time beside the efficiency runs in the CI run below, over the 30-minute limit that it then had. The macro run, the bench's longest, now starts first and the limit is 60 minutes.

`.ci/run` on a clean clone of commit 878f0a5 with an empty HOME and nothing else running on the machine ended with exit 0 in 5920 s (99 minutes): 229 tests passed, signoff/core.toml SIGNOFF PASS (DRC clean, LVS match, core_efficiency_sl 60.96%, 35.42% and 38.30%, core_efficiency_sh 50.08%, 44.03% and 44.86%, the layout fault caught at 33.25%, extracted layout) and signoff/plural_harvest.toml SIGNOFF OPEN (the macro on the extracted core, the control at schematic level), where only output_500 (0.917 V at fast_hot), oxide_stress and drain_stress (1.485 V) fail, all in signoff/pending. Every figure equals that of the CI run of bf7e70a except core_efficiency_sh at slow_cold (44.03% against 44.02%) and the power-up run at 450 mV, slow_cold, which now ends phase 1 at 27.8 us and gives 36.31% (VOUT 0.684 V, 0.053 point per us over its last microsecond). The model bench gave 3.99 points in 1940 s of wall time (2681 CPU s).

Times from the start of signoff's runs (folder times of the run):

| run | dispatched | ended |
|---|---|---|
| six ramps, rect20k at 400 mV (three corners) | 0 to 11 min | 11 to 29 min |
| model bench | 15 min | 47 min |
| stress, both classes | 22 to 23 min | 31 min |
| rect20k, typical, 450 to 900 mV | 24 to 38 min | 34 to 45 min |
| rect20k, 450 mV, slow_cold, from power-up | 38 min | 96 min |
| rect20k, slow_cold and fast_hot, the other points | 38 to 59 min | 48 to 70 min |
| rect5k, control (66 runs), logic, flow | 60 to 68 min | 62 to 79 min |

The power-up run sets the end: it is dispatched behind the ramps, the stretch row's three runs at 400 mV, the model bench, the stress runs and the eleven typical efficiency runs, and it runs alone for its last 17 minutes.

The CI run of a5c6b0a, which changes documents only against 878f0a5, ended with exit 0 in 6141 s under the same conditions, with the same verdicts and figures (229 tests, efficiency_start 36.31%, the model bench 1951 s of wall time).

## CI run of d0236fa: the switch legs' middle tap rows

`.ci/run` on a clean clone of commit d0236fa (each switch leg with a third row of p+ taps between its middle rows) with an empty HOME and nothing else running on the machine ended with exit 0 in 6717 s (112 minutes): 229 tests passed, signoff/core.toml SIGNOFF PASS (DRC clean, LVS match, core_efficiency_sl 60.97%, 35.43% and 38.30%, core_efficiency_sh 50.04%, 43.95% and 44.84%, the layout fault caught at 33.25%, extracted layout) and signoff/plural_harvest.toml SIGNOFF OPEN (the macro on the extracted core, the control at schematic level), where only output_500 (0.917 V at fast_hot), oxide_stress and drain_stress (1.485 V) fail, all in signoff/pending. Against the CI run of 878f0a5, the efficiency figures on the extracted core moved by 0.08 point or less (efficiency_20k lowest 36.31% at 450 mV, slow_cold, from power-up, which again ends phase 1 at 27.8 us; 40.31% at 450 mV, fast_hot; efficiency_600 48.07%; efficiency_5k 51.95% at fast_hot), and every figure of the control, model, logic and flow benches is the same. The model bench gave 3.99 points in 2062 s of wall time (2911 CPU s).

Times from the start of signoff's runs (folder times of the run):

| run | dispatched | ended |
|---|---|---|
| six ramps, rect20k at 400 mV (three corners) | 0 to 11 min | 11 to 31 min |
| model bench | 14 min | 49 min |
| stress, both classes | 22 min | 31 to 32 min |
| rect20k, typical, 450 to 900 mV | 23 to 39 min | 35 to 47 min |
| rect20k, 450 mV, slow_cold, from power-up | 40 min | 108 min |
| rect20k, slow_cold and fast_hot, the other points | 40 to 64 min | 50 to 76 min |
| rect5k, control (66 runs), logic, flow | 65 to 73 min | 67 to 87 min |

The power-up run again sets the end. It took 68 minutes against 58 in the CI run of 878f0a5 and ran alone for its last 21 minutes. The model bench, which simulates no layout, took 9% more CPU time between the same two runs, and the run's deck stopped at 3 us took 300 CPU s on the extracted core of d0236fa and on that of its parent alike (two single runs side by side, outside CI), which points to the machine rather than the new tap rows; the whole run was not repeated on the parent's netlist. At 112 minutes the run is 8 minutes inside CI's limit of 120.

The CI run of d864a2c, which changes documents only against d0236fa, ended with exit 0 in 7022 s (117 minutes) under the same conditions, with the same verdicts and the same values table. Its runs were slower throughout (the core's spec check 232 s against 186 s, the model bench 3184 CPU s against 2911), the power-up run was dispatched 45 minutes into signoff and ended at 113, and the whole CI stood 3 minutes inside its limit of 120.

## CI

| figure | value | run |
|---|---|---|
| CI wall time | 3511 s (58.5 minutes); 3078 s (51 minutes) in the CI run of 039b2c4, which differs only in documents and pending reasons and gave the same verdict | CI run of 2740645 |
| tests | 109 passed, 0 failed | same |
| verdict | SIGNOFF OPEN (exit 0): output_500 at fast_hot (0.918 V, falling history), oxide_stress and drain_stress (1.4915 V) and the six rows of the model, logic and flow stand in signoff/pending; every other row is met | same |

CI misses the aim of 30 minutes on 8 cores. The ramp runs started about 33 minutes into the run and took 9 to 23 minutes each, so the last 25 minutes were mostly the ramps; the 33 rect20k runs took 14300 CPU s, 16 of them 6 to 18 minutes each. A ramp's holds after the two bank returns (3 to 5.4 us each, the gate charge through the shared pull-up limit) and an efficiency run's late gate transitions (through the 180 kOhm gate resistors) are set by the switch gates' charge, their resistors and the control-current limit, not by the bench's step.

The CI run of f3bdce3 (gear integration at 15 ps, phase limits of 2.5, 2 and 3 us) ended in 6321 s with SIGNOFF FAIL, while up to six other runs shared the machine for most of it. 109 tests passed. Eight efficiency runs gave no window, because a switch gate was still falling at the phase limit after the control had changed state once the start clamps let go: rect20k at 500 mV, typical, at 550 to 700 mV, slow_cold, and at 400 mV, slow_cold and fast_hot, and rect5k at 700 mV, slow_cold. efficiency_5k had no pending row, so its missing figure failed the run. Every efficiency run that gave a window met 35% (the lowest 35.18% at 600 mV, fast_hot), output_500 gave 0.918 V at fast_hot (falling history) and 1.146 V at slow_cold, oxide_stress and drain_stress 1.4915 V, and the ramp 4 changes with no chatter at every corner and class but fast_hot in the 20 kOhm class (2 changes). The phase limits were then raised to 6, 3 and 4.5 us.

The CI run of ffb4cf2 before it:

| figure | value | run |
|---|---|---|
| CI wall time | 4225 s (70 minutes) | CI run of ffb4cf2 |
| tests | 109 passed, 0 failed | same |
| verdict | SIGNOFF FAIL: the control bench's typical 20 kOhm run stopped on a timestep too small, and function_ramp gave no figure without a pending row. Both were mended afterwards (trapezoidal integration on the control bench, rerun on its 66 runs; function_ramp listed as open), and the whole run was not repeated | same |

CI misses the aim of 30 minutes on 8 cores. The 33 rect20k runs and the 6 ramp runs take most of it, and the S_L and S_M runs cost 3 to 4 times the budget for the reasons above. The settled start (see above) brings the runs in S_H within the budget, but not those in S_L and S_M.
