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

The macro's benches simulate the core's extracted layout with the control at schematic level. The figures below come from one whole `.ci/run` on a clean clone of commit d0236fa with an empty HOME (the CI run of d0236fa), unless a row says otherwise. That run ended with exit 0 in 6717 s with nothing else running on the machine: signoff/core.toml SIGNOFF PASS and signoff/plural_harvest.toml SIGNOFF OPEN, where only rows of `signoff/pending` fail, and 229 tests passed. The commits after it change documents only.

| specification row | limit | worst figure | where | status |
|---|---|---|---|---|
| efficiency, 600 mV, 20 kOhm | at least 45% | 48.1% (from zero) | typ | met |
| efficiency, 450 to 900 mV, 20 kOhm | at least 35% | 43.7% typ (550 mV, falling history), 36.3% slow_cold (450 mV, settled from power-up), 40.3% fast_hot (450 mV) | every corner | met |
| efficiency, 700 mV, 5 kOhm | at least 35% | 52.0% | fast_hot | met |
| output at 500 mV, 20 kOhm | at least 1.0 V | 1.149 V typ, 1.125 V slow_cold, 0.917 V fast_hot (falling history) | every corner | met at typ and slow_cold; open at fast_hot |
| oxide and drain-source voltage at 900 mV | at most 1.32 V | 1.485 V, enables pushed above VDD at start-up | fast_hot | open |
| hysteresis at the sensed node | at least 20 mV | 89.9 mV | slow_cold | met |
| bank-enable edges over one slow ramp | exactly 4 | 4 | every corner | met |
| threshold sigma under mismatch | at most 15 mV | 2.7 to 4.1 mV, every one of the 60 samples ran | typ, 60 samples | met |
| control-supply current | at most 4 uA | 0.36 uA quiet, 2.69 uA largest 1 us mean (the control alone, without the state buffers) | typ | met |
| state changes over the ramp, 20 kOhm | exactly 4 | 4 | typ | met |
| chatter at a fixed source | 0 | 0 in every run | every corner | met |
| model agreement, 600 mV, 20 kOhm | at most 5 points | 3.99 points (model against the macro with the schematic core) | typ | met |
| logic bench and reset test | 0 failures, 0 unknowns | 0 and 0 | RTL | met |
| flow: setup and hold slack, 5% derate | at least 0 ns | 19.17 ns setup, 80.13 ns hold | slow and fast Liberty | met |
| flow: routing and DRC violations | 0 | 0 | routed logic | met |
| efficiency from power-up, 450 mV, slow_cold (own row) | at least 35% | 36.3% | slow_cold | met |
| threshold spacing, bank 2 less bank 3 (own row) | at least 20 mV | 51.1 mV | fast_hot, 20 kOhm | met |
| core layout: DRC and LVS | no error, match | clean, match; 504.9 x 955.5 um | core | met |
| core alone, S_L, 450 mV, 20 kOhm (own row) | at least 35% | 60.97% typ, 35.43% slow_cold, 38.30% fast_hot (extracted) | every corner | met |
| core alone, S_H, 800 mV, 20 kOhm (own row) | at least 35% | 50.04% typ, 43.95% slow_cold, 44.84% fast_hot (extracted) | every corner | met |
| planted faults | each caught | 4 of 4 (the layout fault at 33.25% in the core's S_L row) | | met |

The macro's efficiency at each corner against the port amplitude, 20 kOhm class, lower of the rising and falling histories (rect20k, CI run of d0236fa, extracted core):

| amplitude (mV) | 450 | 500 | 550 | 600 | 650 | 700 | 750 | 800 | 850 | 900 |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (%) | 62.9 | 61.3 | 43.7 | 48.1 | 52.6 | 54.1 | 53.4 | 51.6 | 49.2 | 46.5 |
| slow_cold (%) | 36.3 | 54.6 | 55.6 | 57.7 | 44.9 | 51.6 | 46.3 | 46.1 | 44.7 | 42.6 |
| fast_hot (%) | 40.3 | 46.3 | 50.4 | 51.2 | 50.8 | 49.4 | 47.4 | 45.1 | 42.8 | 40.5 |

At 450 mV, slow_cold, the run starts from zero as a tag powers up (VDD ramped over 1 us, RST_N released at 2 us, the port levelled from 3 us on) and its figure is read once the efficiency moves by less than 0.1 point per us. The settled start of the other runs had read 35.98% there where the macro settles at 33.98%, before the switch wells were forward-biased (design failures note). The stretch rows print 0.256 us of rise time at 600 mV, typical (met), and at 400 mV 56.3% (typical) and 14.2% (slow_cold, under the stretch aim of 30%). At 400 mV, fast_hot, the run gave no figure, because a switch gate was still moving at the end of its falling history. The CI run of d0236fa took 112 minutes, far over the aim of 30 minutes and near CI's limit of 120, because the power-up run is dispatched about 40 minutes into signoff and takes 68 minutes (see the run records). The datasheet is `doc/datasheet.rst`; further figures and run times are in the run records, the review cases in the design review table, the layout in its own note, the corner crossings in their own note, and the design in the design notes, all in `doc/`.

## Using it

The tools come with the machine: ngspice 45, xschem, tclsh 8.6 with tcllib, and the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`). The project also needs `signoff`, the sign-off tool that runs the benches at every corner and judges each figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make typ` | the macro at typical on the extracted core: draws and extracts the core, runs the 20 kOhm efficiency bench at every amplitude and prints its figures when all its runs have ended (11 runs of 3 to 15 CPU minutes each, see the Run records) |
| `make test` | builds the netlists from the schematics and runs the measurement tests |
| `make signoff` | draws and extracts the core (`make layout`), then runs the macro's sign-off on the extracted core, as CI does; CI also runs `signoff run signoff/core.toml` beside it |
| `make pending` | prints the open items |
| `make core` | the core alone on its bench at one corner and amplitude (see below); `VDD=0` runs it with the control supply absent |
| `make model` | the model bench at typical: fits the real-number model on the control and core and compares it with the macro at 600 mV (about 45 CPU minutes, two ngspice runs at a time) |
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
