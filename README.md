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

The macro's benches simulate the core's extracted layout with the control at schematic level. The figures below come from one whole `.ci/run` on a clean clone of commit da1221f with an empty HOME (the CI run of da1221f), the first with the line shunts, unless a row says otherwise. That run ended with exit 1 in 5636 s: signoff/core.toml SIGNOFF OPEN and signoff/plural_harvest.toml SIGNOFF FAIL, for three causes that were mended afterwards and checked by single `signoff sim` runs (efficiency_600 at 600 mV, typical, the control bench's timestep failure in two runs, and the model bench's core point drift; see the run records). The whole CI was then run again on the mended commit 2c9d279: exit 0 in 4606 s, SIGNOFF OPEN for both configurations with only rows of `signoff/pending` failing, and the same figures as below within 0.8 points (model agreement 3.88 points; see the run records).

| specification row | limit | worst figure | where | status |
|---|---|---|---|---|
| efficiency, 600 mV, 20 kOhm | at least 45% | 51.3% (single run of 39af44d; 36.0% in the CI run with the first shunt drivers) | typ | met |
| efficiency, 450 to 900 mV, 20 kOhm | at least 35% | 47.3% typ (900 mV), 35.98% slow_cold (450 mV), 40.9% fast_hot (450 mV) | every corner | met |
| efficiency, 700 mV, 5 kOhm | at least 35% | 52.4% | fast_hot | met |
| output at 500 mV, 20 kOhm | at least 1.0 V | 1.150 V typ, 1.125 V slow_cold, 0.917 V fast_hot (falling history) | every corner | met at typ and slow_cold; open at fast_hot |
| oxide and drain-source voltage at 900 mV | at most 1.32 V | 1.4827 V (single run of 39af44d; 1.4991 V in the CI run), enables pushed above VDD at start-up | fast_hot | open |
| hysteresis at the sensed node | at least 20 mV | 89.9 mV | slow_cold | met |
| bank-enable edges over one slow ramp | exactly 4 | 4 | every corner | met |
| threshold sigma under mismatch | at most 15 mV | 2.8 to 4.1 mV, every one of the 60 samples ran (single runs of 39af44d) | typ, 60 samples | met |
| control-supply current | at most 4 uA | 0.36 uA quiet, 2.74 uA largest 1 us mean (the control alone, without the state buffers) | typ | met |
| state changes over the ramp, 20 kOhm | exactly 4 | 4 | typ | met |
| chatter at a fixed source | 0 | 0 in every run | every corner | met |
| model agreement, 600 mV, 20 kOhm | at most 5 points | 3.83 points (single run of c56b609, model against the macro with the schematic core) | typ | met |
| logic bench and reset test | 0 failures, 0 unknowns | 0 and 0 | RTL | met |
| flow: setup and hold slack, 5% derate | at least 0 ns | 19.17 ns setup, 80.13 ns hold | slow and fast Liberty | met |
| flow: routing and DRC violations | 0 | 0 | routed logic | met |
| threshold spacing, bank 2 less bank 3 (own row) | at least 20 mV | 50.9 mV | fast_hot, 20 kOhm | met |
| core layout: DRC and LVS | no error, match | clean, match; 504.9 x 955.5 um | core | met |
| core alone, S_L, 450 mV, 20 kOhm (own row) | at least 35% | 59.37% typ, 33.21% slow_cold, 38.01% fast_hot (extracted) | every corner | open at slow_cold: the off line shunts load the bank lines |
| core alone, S_H, 800 mV, 20 kOhm (own row) | at least 35% | 53.56% typ, 47.54% slow_cold, 47.08% fast_hot (extracted) | every corner | met |
| planted faults | each caught | 3 of 4 in the macro's configuration; the layout fault cannot be judged while the core's S_L row misses | | open for the layout fault |

The control's figures (hysteresis, thresholds, current) come from the nominal control runs of the CI run of 35b3fc6, which was stopped after them, since the control changed after da1221f. The macro's efficiency at each corner against the port amplitude, 20 kOhm class, lower of the rising and falling histories (rect20k, CI run of da1221f, extracted core; 600 mV at typical from the single run of 39af44d):

| amplitude (mV) | 450 | 500 | 550 | 600 | 650 | 700 | 750 | 800 | 850 | 900 |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (%) | 61.5 | 56.3 | 60.9 | 51.3 | 54.8 | 56.1 | 55.2 | 53.1 | 50.4 | 47.3 |
| slow_cold (%) | 36.0 | 52.1 | 64.0 | 63.4 | 45.6 | 51.5 | 47.0 | 46.7 | 44.8 | 42.2 |
| fast_hot (%) | 40.9 | 47.4 | 53.3 | 53.3 | 52.8 | 51.2 | 48.8 | 46.3 | 43.6 | 41.1 |

The stretch rows print 0.256 us of rise time at 600 mV, typical (met), and at 400 mV 54.7% (typical), 46.0% (fast_hot) and 13.3% (slow_cold, under the stretch aim of 30%). Without the line shunts the switched-out banks took RF through the off switches' capacitance and finger wiring, and the drawn core fell to 25 to 27% in S_H; the shunts short a bank's lines while it is out (design notes, section Bank switches, and the design failures note, section Drawn core in the macro). CI misses its aim of 30 minutes (see the run records). The datasheet is `doc/datasheet.rst`; further figures and run times are in the run records, the review cases in the design review table, the layout in its own note, the corner crossings in their own note, and the design in the design notes, all in `doc/`.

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
