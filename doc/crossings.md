# Corner crossings

`make crossings` runs each block's shortest bench once, outside CI, at the corners that the specification's ranges allow beyond the three sign-off corners. The control runs its own bench (the sensed node ramped slowly up and down, both classes), and the core runs its bench in S_L at 450 and 500 mV and in S_H at 900 mV (20 kOhm, ideal differential sine at the port, 2.5 us from near the settled rails). The corners are set in the crossings configuration, which includes the project's own.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | 0 C | wcs (the sign-off corner, repeated for the core bench) |
| slow_cold_high | ss | 1.32 V | 0 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_bcs | ss | 1.08 V | 0 C | bcs |
| fast_wcs | ff | 1.32 V | 85 C | wcs |

Every figure below is schematic-level and comes from the one `make crossings` run made on the commit that added the target (after the merge of the corners revision, before its CI run), on this machine.

## Control

| corner | class | bank 3 out / in (mV at TAP) | bank 2 out / in | hysteresis min | changes | idd_ua |
|---|---|---|---|---|---|---|
| slow_cold | 20k | 442 / 352 | 530 / 432 | 89.9 | 4 | 1.69 |
| slow_cold | 5k | 507 / 410 | 614 / 506 | 96.9 | 4 | 1.75 |
| slow_cold_high | 20k | 484 / 392 | 583 / 476 | 92.7 | 4 | 2.58 |
| slow_cold_high | 5k | 558 / 453 | 678 / 555 | 104.7 | 4 | 2.63 |
| fast_hot_low | 20k | 300 / 199 | 360 / 244 | 101.6 | 4 | 2.79 |
| fast_hot_low | 5k | 343 / 230 | 418 / 286 | 112.7 | 4 | 2.83 |
| slow_bcs | 20k | 439 / 356 | 528 / 434 | 83.6 | 4 | 1.78 |
| slow_bcs | 5k | 504 / 413 | 613 / 507 | 91.8 | 4 | 1.78 |
| fast_wcs | 20k | 341 / 228 | 411 / 282 | 113.6 | 4 | 5.02 |
| fast_wcs | 5k | 394 / 265 | 479 / 330 | 128.6 | 4 | 6.99 |

The control works with four clean changes and at least 83.6 mV of hysteresis at every crossing. Under gear integration the 20 kOhm class at slow_cold_high stopped on a timestep too small in the middle of the falling ramp (55.7 us, node range), and a 30 fF or 1 pF capacitance on each pin in the bench did not move it. The same stop then appeared at typical in CI, so the control bench now runs with trapezoidal integration, and its slow_cold_high row above comes from a rerun with it (every other row is from the first run, under gear). The thresholds follow VDD: at fast_hot_low they sit 12% below fast_hot, which moves every bank change of the fast corner to a lower amplitude. The supply current at fast_wcs (5.0 and 7.0 uA) is above the 4 uA of the specification's typical row, which no row holds at that corner.

## Core

| corner | S_L, 450 mV | S_L, 500 mV | S_H, 900 mV |
|---|---|---|---|
| slow_cold | 37.9%, 0.708 V | 57.8%, 1.143 V | 44.4%, 2.072 V |
| slow_cold_high | 41.4%, 0.706 V | 63.9%, 1.144 V | 44.2%, 2.071 V |
| fast_hot_low | 37.3%, 1.075 V | 30.5%, 1.193 V | 37.2%, 1.977 V |
| slow_bcs | 36.2%, 0.668 V | 56.1%, 1.105 V | 44.8%, 2.052 V |
| fast_wcs | 37.5%, 1.089 V | 30.5%, 1.208 V | 36.7%, 1.996 V |

Every VOUT drift over the last window is under 0.03%. The slow corners meet 35% at 450 mV and 1.0 V at 500 mV in S_L with both passive corners, slow_bcs being the weakest (36.2%, 1.105 V). At the fast crossings S_L gives only 30.5% at 500 mV, as at fast_hot, so the control must have left S_L by then. Its bank 3 threshold at fast_hot_low (0.30 V at TAP) is below TAP in S_L at 450 mV (0.36 V), so it does. S_H at 900 mV is 36.7 to 37.2% at the fast crossings, close to the limit, for the reason given in the design failures note (switched-out banks in S_H).
