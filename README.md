# plural_harvest

plural_harvest is an adjustable differential-drive RF-to-DC rectifier macro for IHP SG13G2. It powers the wake-up receiver of a wirelessly powered tag from a 1 GHz differential input, and holds its conversion efficiency over a 2:1 range of input amplitude instead of at a single peak. Three banks of cross-coupled differential-drive (DD) stages share the RF port and the output. Bank 1 is always connected and is sized for strong inputs. Banks 2 and 3 are wider, sized for weaker inputs, and each reaches the port through a pair of series NMOS switches. While a bank is out, an NMOS shunt across its two lines keeps the off switches' capacitance from driving it. Current-starved CMOS Schmitt triggers watch the first-stage output of the chain (TAP) and switch bank 3 out, then bank 2, as the input grows. A static RANGE pin selects the threshold set for a 20 kOhm or a 5 kOhm load.

```
            +--------------------------- core ---------------------------+
 RFP o--+---|--------------------------> bank 1 (3 stages) ------------+ |
 RFN o--+   |                                                           | |
        |   |   sw2 (2 x NMOS) --+---> bank 2 (3 stages) -------------+-+--o VOUT
        +---|                 sh2 (line shunt)                         | |  Cout
        |   |   sw3 (2 x NMOS) --+---> bank 3 (3 stages) -------------+ |
        |   |                 sh3 (line shunt)                            |
        |   |   Cport across RFP/RFN, inner rails V1 (TAP) and V2 joined  |
        |   +------^-----^---------^-----^-------^--|--------------------+
        |          |EN2  |SH2      |EN3  |SH3    |WB| TAP
        |   +------+-----+---------+-----+-------+--v---------+
        |   | control: sense filter, 4 triggers, logic, drivers|<-- VDD, RANGE, RST_N
        |   +--------------------------------------------------+--> STATE1, STATE0
```
## Results

Figures come from one whole `.ci/run` on a clean clone of commit f269e16 with an empty HOME (the CI run of f269e16), which ended with exit 0 in 4172 s: SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/plural_harvest.toml, where only rows listed in `signoff/pending` fail. That commit is not in main's history; commit a7a283f holds its work, and the CI run of a7a283f ended with exit 0 in 4173 s with the same verdicts and the same figure in every row of the table below. The macro's figures are schematic-level (transistors with the kit's junction areas, kit resistors and capacitors, estimated wire loads), because the macro benches do not run on the drawn core yet. The core's own row is from its extracted layout, and the model's figure from the real-number model against the schematic macro.

| specification row | limit | worst figure | where | status |
|---|---|---|---|---|
| efficiency, 600 mV, 20 kOhm | at least 45% | 55.5% | typ | met |
| efficiency, 450 to 900 mV, 20 kOhm | at least 35% | 40.08% typ (750 mV), 35.87% fast_hot (900 mV), 41.32% slow_cold (800 mV) | every corner | met |
| efficiency, 700 mV, 5 kOhm | at least 35% | 47.7% | fast_hot | met |
| output at 500 mV, 20 kOhm | at least 1.0 V | 1.159 V typ, 1.141 V slow_cold, 0.918 V fast_hot (falling history) | every corner | met at typ and slow_cold; open at fast_hot |
| oxide and drain-source voltage at 900 mV | at most 1.32 V | 1.4901 V (enables pushed above VDD at start-up) | fast_hot | open |
| hysteresis at the sensed node | at least 20 mV | 89.9 mV | slow_cold | met |
| bank-enable edges over one slow ramp | exactly 4 | 4 | every corner | met |
| threshold sigma under mismatch | at most 15 mV | 2.94 to 4.12 mV, every one of the 60 samples ran | typ, 60 samples | met |
| control-supply current | at most 4 uA | 2.59 uA | typ | met |
| state changes over the ramp, 20 kOhm | exactly 4 | 4 | typ | met |
| chatter at a fixed source | 0 | 0 in every run | every corner | met |
| model agreement, 600 mV, 20 kOhm | at most 5 points | 2.38 points (model, schematic macro) | typ | met |
| logic bench and reset test | 0 failures, 0 unknowns | 0 and 0 | RTL | met |
| flow: setup and hold slack, 5% derate | at least 0 ns | 19.17 ns setup, 80.13 ns hold | slow and fast Liberty | met |
| flow: routing and DRC violations | 0 | 0 | routed logic | met |
| threshold spacing, bank 2 less bank 3 (own row) | at least 20 mV | 50.9 mV | fast_hot, 20 kOhm | met |
| core layout: DRC and LVS | no error, match | clean, match; 504.9 x 925.9 um | core | met |
| core alone, S_L, 450 mV, 20 kOhm (own row) | at least 35% | 61.99% typ, 35.99% slow_cold, 39.20% fast_hot (extracted layout) | every corner | met |
| planted faults | each caught | 4 of 4 (class select swapped, sense-filter pins swapped, Schmitt feedback grounded, full-contact vias) | | met |

The macro's efficiency at each corner against the port amplitude, 20 kOhm class, lower of the rising and falling histories (rect20k, same run, schematic):

| amplitude (mV) | 450 | 500 | 550 | 600 | 650 | 700 | 750 | 800 | 850 | 900 |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (%) | 64.7 | 64.1 | 55.4 | 55.5 | 47.4 | 40.8 | 40.1 | 41.3 | 41.9 | 41.7 |
| fast_hot (%) | 45.8 | 40.0 | 38.5 | 36.6 | 36.7 | 37.5 | 37.9 | 37.6 | 36.9 | 35.9 |
| slow_cold (%) | 41.4 | 57.9 | 67.2 | 64.2 | 59.0 | 59.8 | 49.4 | 41.3 | 41.8 | 43.2 |

The stretch rows print 0.285 us of rise time at 600 mV, typical (met), and at 400 mV 58.8% (typical), 47.2% (fast_hot) and 16.6% (slow_cold, under the stretch aim of 30%). The efficiency falls from about 64% at 450 mV to about 40% above 700 mV at typical, because the switched-out banks still take RF through the off switches' capacitance. On the drawn core this loss grows: single `signoff sim` runs of the macro on the extracted core (outside CI) gave 27.10% at 800 mV, typical, and 25.06% at 650 mV, fast_hot, in S_H, under the 35% row, while the points run in S_L and S_M, and 600 mV in S_H, came within 3.7 points of the schematic (see the design failures note, section Drawn core in the macro, and the layout note). CI misses its aim of 30 minutes (see the run records). The datasheet is `doc/datasheet.rst`; further figures and run times are in the run records, the review cases in the design review table, the layout in its own note, the corner crossings in their own note, and the design in the design notes, all in `doc/`.

## Using it

The tools come with the machine: ngspice 45, xschem, tclsh 8.6 with tcllib, and the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`). The project also needs `signoff`, the sign-off tool that runs the benches at every corner and judges each figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make typ` | the macro at typical on the extracted core: draws and extracts the core, runs the 20 kOhm efficiency bench at every amplitude and prints its figures when all its runs have ended (11 runs of 3 to 15 CPU minutes each, see the Run records) |
| `make test` | builds the netlists from the schematics and runs the measurement tests |
| `make signoff` | draws and extracts the core (`make layout`), then runs the macro's sign-off on the extracted core, as CI does; CI also runs `signoff run signoff/core.toml` beside it |
| `make pending` | prints the open items |
| `make core` | the core alone on its bench at one corner and amplitude (see below); `VDD=0` runs it with the control supply absent |
| `make model` | the model bench at typical: fits the real-number model on the control and core and compares it with the macro at 600 mV (about 10 CPU minutes, two ngspice runs at a time) |
| `make model-params` | the same run, and writes its parameters into `model/plural_harvest_params.svh` |
| `make logic` | the self-checking bench around the model and the reset test, in Icarus (about 20 s) |
| `make plots` | draws the datasheet's curves into `doc/` from a run's `spec/values.csv` (`VALUES=...`, default the copy kept in `doc/datasheet/`) |
| `make layout` | draws the core in Magic into `build/layout/`, writes the netlists that LVS matches and the extracted core (`make pex`) that signoff/core.toml and the macro's benches read (about 20 s); `make doc/core_layout.png` redraws the picture |
| `make flow` | the control logic through the stock OpenROAD flow to a routed layout, timed by OpenSTA at the slow and fast Liberty corners and checked with the kit's DRC (about a minute on one core, see the design notes) |
| `make gates` | writes the control gates `spice/ctrl_gates.spice` from `rtl/ctrl_logic.sv` with Yosys (its slang frontend) and Icarus Verilog, and checks them (see the design notes) |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI (results in `doc/crossings.md`) |

One amplitude of one bench runs with `signoff sim signoff/plural_harvest.toml rect20k --corner typ --samples 0 --at vrf=0.6` (repeat `--at` for a second parameter, for example `--at range_5k=1`). The figures are printed at the end, and each run's deck, ngspice log and post-script log land in `build/signoff/plural_harvest.sim.BENCH/spec/BENCH/CORNER_PARAMETERS/` (`run.sp`, `run.log`, `post.log`), with the table of the call in `build/signoff/plural_harvest.sim.BENCH/spec/table.md` and `values.csv` beside it. Note that `make typ` and `signoff sim` print nothing while their runs go on and give every figure only when the last run ends; follow a long run in its `run.log`.

CI (`.ci/run`) installs its Debian packages, builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `xschem/` | leaf cells: DD stages, RF switches, Schmitt trigger, sense filter, enable and shunt drivers |
| `rtl/` | the control logic in SystemVerilog |
| `spice/` | hand-written levels above them: banks, core, control logic, control, macro |
| `benches/` | ngspice testbenches and the shared drive (source, coil, levelling servo, load) |
| `layout/` | the core's layout, drawn by Magic Tcl scripts from the kit's device generators, and its extraction script |
| `flow/` | the OpenROAD flow set-up of the control logic |
| `model/` | the real-number SystemVerilog model, its parameters and its Icarus benches |
| `scripts/` | Tcl measurements run after each bench, and the model and logic benches |
| `tests/` | tcltest tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the datasheet, design notes, the review table, run records and design failures |
