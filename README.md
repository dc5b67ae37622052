# plural_harvest

plural_harvest is an adjustable differential-drive RF-to-DC rectifier macro for IHP SG13G2. It powers the wake-up receiver of a wirelessly powered tag from a 1 GHz differential input, and holds its conversion efficiency over a 2:1 range of input amplitude instead of at a single peak. Three banks of cross-coupled differential-drive (DD) stages share the RF port and the output. Bank 1 is always connected and is sized for strong inputs. Banks 2 and 3 are wider, sized for weaker inputs, and each reaches the port through a pair of series NMOS switches. Current-starved CMOS Schmitt triggers watch the first-stage output of the chain (TAP) and switch bank 3 out, then bank 2, as the input grows. A static RANGE pin selects the threshold set for a 20 kOhm or a 5 kOhm load.

```
            +--------------------------- core ---------------------------+
 RFP o--+---|--------------------------> bank 1 (3 stages) ------------+ |
 RFN o--+   |                                                           | |
        |   |   sw2 (2 x NMOS) ------> bank 2 (3 stages) -------------+-+--o VOUT
        +---|                                                          | |  Cout
        |   |   sw3 (2 x NMOS) ------> bank 3 (3 stages) -------------+ |
        |   |   Cport across RFP/RFN, inner rails V1 (TAP) and V2 joined  |
        |   +----------^-----------------^------^--|---------------------+
        |              |EN2              |EN3   |WB| TAP
        |   +----------+-----------------+------+--v---------+
        |   | control: sense filter, 4 triggers, logic, drivers|<-- VDD, RANGE, RST_N
        |   +--------------------------------------------------+--> STATE1, STATE0
```

## Results

Figures are schematic-level (transistors with the kit's junction areas, kit resistors and capacitors, estimated wire loads) from one whole `signoff run` in CI on a clean clone of commit fc16cd0 on 2026-12-23 (the CI run of fc16cd0). The core is not drawn yet, so nothing here is extracted, and there is no model yet. Rows that are not met stand in `signoff/pending` with their reasons.

| specification row | limit | worst figure | where | status |
|---|---|---|---|---|
| efficiency, 600 mV, 20 kOhm | at least 45% | 66.6% | typ | met |
| efficiency, 450 to 900 mV, 20 kOhm | at least 35% | 47.1% (typ, 450 mV), 48.1% (fast_hot, 900 mV) | typ, fast_hot | met there; open at slow_cold, whose runs at 500, 550 and 650 mV do not settle and whose run at 450 mV stops |
| efficiency, 700 mV, 5 kOhm | at least 35% | 54.7% | fast_hot | met |
| output at 500 mV, 20 kOhm | at least 1.0 V | 1.43 V typ, 1.46 V fast_hot | typ, fast_hot | met there; open at slow_cold, 0.57 V on the core bench (a run outside CI, see the Design failures) |
| oxide and drain-source voltage at 900 mV | at most 1.32 V | 1.53 V oxide, 1.43 V drain-source | fast_hot | open |
| hysteresis at the sensed node | at least 20 mV | 89.3 mV | slow_cold | met |
| bank-enable edges over one slow ramp | exactly 4 | 4 | every corner | met |
| threshold sigma under mismatch | at most 15 mV | 3.3 to 5.1 mV from 59 of 60 samples | typ | open: one sample stops on a timestep too small |
| control-supply current | at most 4 uA | 4.1 uA | typ | open: gate charge of the bank 3 switch |
| state changes over the ramp, 20 kOhm | exactly 4 | 4 | typ | met |
| chatter at a fixed source | 0 | 2 | every corner | open |
| model agreement, logic bench, flow | | | | not built yet |

The macro's efficiency at each corner against the port amplitude, 20 kOhm class, lower of the rising and falling histories (rect20k, same run):

| amplitude (mV) | 450 | 500 | 550 | 600 | 650 | 700 | 750 | 800 | 850 | 900 |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (%) | 47.1 | 67.8 | 73.0 | 66.6 | 70.9 | 67.8 | 70.2 | 70.4 | 68.7 | 66.0 |
| fast_hot (%) | 63.0 | 60.2 | 60.7 | 60.1 | 62.9 | 61.7 | 58.9 | 55.6 | 51.9 | 48.1 |
| slow_cold (%) | | | | 66.6 | | 71.6 | 70.7 | 70.1 | 72.3 | 72.3 |

Empty cells gave no figure in that run. At slow_cold the runs at 500, 550 and 650 mV did not settle to the drift limit, and the run at 450 mV stopped on a timestep too small in the bench's source (see `signoff/pending`). Further figures and run times are in the Run records, the review cases in the Design review of the plan, and the design in the Design notes, all in `doc/`.

## Using it

The tools come with the machine: ngspice 45, xschem, tclsh 8.6 and the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`). The project also needs `signoff`, the sign-off tool that runs the benches at every corner and judges each figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make typ` | the macro at typical: runs the 20 kOhm efficiency bench at every amplitude and prints its figures (11 runs of 8 to 15 CPU minutes each, see the Run records) |
| `make test` | builds the netlists from the schematics and runs the measurement tests |
| `make signoff` | the whole sign-off, as CI runs it (about 65 minutes on 8 cores) |
| `make pending` | prints the open items |
| `make core` | the core alone on its bench at one corner and amplitude (see below) |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI (results in `doc/crossings.md`) |

One amplitude of one bench runs with `signoff sim signoff/plural_harvest.toml rect20k --corner typ --samples 0 --at vrf=0.6` (repeat `--at` for a second parameter, for example `--at range_5k=1`). The figures are printed at the end, and each run's deck, ngspice log and post-script log land in `build/signoff/plural_harvest.sim.BENCH/spec/BENCH/CORNER_PARAMETERS/` (`run.sp`, `run.log`, `post.log`), with the table of the call in `build/signoff/plural_harvest.sim.BENCH/spec/table.md` and `values.csv` beside it. Note that `make typ` and `signoff sim` print nothing while their runs go on and give every figure only when the last run ends; follow a long run in its `run.log`.

CI (`.ci/run`) installs its Debian packages, builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `xschem/` | leaf cells: DD stages, RF switches, Schmitt trigger, sense filter |
| `spice/` | hand-written levels above them: banks, core, control logic, control, macro |
| `benches/` | ngspice testbenches and the shared drive (source, coil, levelling servo, load) |
| `scripts/` | Tcl measurements run after each bench |
| `tests/` | tcltest tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design notes, the review table, run records and design failures |
