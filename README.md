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

Figures are schematic-level (transistors with the kit's junction areas, kit resistors and capacitors, estimated wire loads) from one whole `.ci/run` on a clean clone of commit 2740645 (the CI run of 2740645), which ended in SIGNOFF OPEN in 3511 s. The core is not drawn yet, so nothing here is extracted, and there is no model yet. Rows that are not met stand in `signoff/pending` with their reasons and attempts.

| specification row | limit | worst figure | where | status |
|---|---|---|---|---|
| efficiency, 600 mV, 20 kOhm | at least 45% | 55.2% | typ | met |
| efficiency, 450 to 900 mV, 20 kOhm | at least 35% | 39.96% typ (750 mV), 35.76% fast_hot (900 mV), 41.19% slow_cold (800 mV) | every corner | met |
| efficiency, 700 mV, 5 kOhm | at least 35% | 47.6% | fast_hot | met |
| output at 500 mV, 20 kOhm | at least 1.0 V | 1.159 V typ, 1.144 V slow_cold, 0.918 V fast_hot (falling history) | every corner | met at typ and slow_cold; open at fast_hot |
| oxide and drain-source voltage at 900 mV | at most 1.32 V | 1.4915 V (enables pushed above VDD at start-up) | fast_hot | open |
| hysteresis at the sensed node | at least 20 mV | 89.9 mV | slow_cold | met |
| bank-enable edges over one slow ramp | exactly 4 | 4 | every corner | met |
| threshold sigma under mismatch | at most 15 mV | 2.99 to 4.12 mV, every one of the 60 samples ran | typ, 60 samples | met |
| control-supply current | at most 4 uA | 2.59 uA | typ | met |
| state changes over the ramp, 20 kOhm | exactly 4 | 4 | typ | met |
| chatter at a fixed source | 0 | 0 in every run (one cascade, an allowed second change in the ramp's direction, at fast_hot and at slow_cold in the 20 kOhm class; at fast_hot in that class no bank returns above 420 mV, so that ramp has two changes) | every corner | met |
| model agreement, logic bench, flow | | | | not built yet |

The macro's efficiency at each corner against the port amplitude, 20 kOhm class, lower of the rising and falling histories (rect20k, same run):

| amplitude (mV) | 450 | 500 | 550 | 600 | 650 | 700 | 750 | 800 | 850 | 900 |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (%) | 64.3 | 63.9 | 55.2 | 55.2 | 47.3 | 40.7 | 40.0 | 41.2 | 41.8 | 41.6 |
| fast_hot (%) | 45.7 | 39.9 | 38.4 | 36.5 | 36.6 | 37.4 | 37.8 | 37.5 | 36.8 | 35.8 |
| slow_cold (%) | 41.2 | 57.6 | 66.9 | 64.0 | 58.6 | 59.5 | 49.2 | 41.2 | 41.6 | 43.1 |

The stretch rows print 0.286 us of rise time at 600 mV, typical (met), and at 400 mV 58.4% (typical), 46.9% (fast_hot) and 16.4% (slow_cold, under the stretch aim of 30%, where VOUT is 0.30 V). The efficiency falls from about 64% at 450 mV to about 40% above 700 mV at typical, because the switched-out banks still take RF through the off switches' capacitance. These figures come from trapezoidal integration at 20 ps, which reads 0.3 to 0.7 points above the gear integration at 15 ps used until commit f3bdce3 (see the run records). Further figures and run times are in the run records, the review cases in the design review table, the corner crossings in their own note, and the design in the design notes, all in `doc/`.

## Using it

The tools come with the machine: ngspice 45, xschem, tclsh 8.6 and the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`). The project also needs `signoff`, the sign-off tool that runs the benches at every corner and judges each figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make typ` | the macro at typical: runs the 20 kOhm efficiency bench at every amplitude and prints its figures when all its runs have ended (11 runs of 3 to 15 CPU minutes each, see the Run records) |
| `make test` | builds the netlists from the schematics and runs the measurement tests |
| `make signoff` | the whole sign-off, as CI runs it (about 59 minutes on 8 cores) |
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
