# Design notes

## Rectifier chain

Every bank is a chain of three differential-drive stages. A stage holds two cross-coupled NMOS from its RF nodes to its low rail and two cross-coupled PMOS from its RF nodes to its high rail, so each transistor is driven by the full differential swing and no gate sees the chain's DC level. The NMOS of every stage sit in an isolated p-well (nBuLay under an NWell ring, modelled with the kit's isolbox) whose bulk is the stage's low rail, and the PMOS share that ring on the stage's high rail.

| bank | Wp a device | Wn a device | L | coupling capacitors | switch a leg |
|---|---|---|---|---|---|
| 1 | 30 um | 15 um | 0.2 um | stage 1 DC-coupled, 2.5 pF | none, always in |
| 2 | 160 um | 80 um | 0.2 um | every stage, 11.9 pF | 2000 um |
| 3 | 300 um | 150 um | 0.2 um | every stage, 19.3 pF | 3000 um |

We use L = 0.2 um because the kit's reverse short-channel effect gives the longer device the lower threshold: at ss and 0 C the NMOS falls from 0.49 to 0.43 V and the PMOS from 0.51 to 0.46 V, which is what lets the slow corner rectify 450 mV at all. Three stages beat four there, because a capacitor-coupled stage adds only about 50 mV at 450 mV. The coupling capacitors are about 18 to 20 times the stage's node capacitance, so the divider keeps about 95% of the amplitude.

In banks 2 and 3 the first stage is capacitor-coupled as well. With a DC-coupled first stage, a switched-out bank latched one RF line to GND, and the bootstrapped switch leg on that side then conducted (20% at 900 mV, fast_hot, S_H). The inner rails (TAP, V2) and VOUT of the three banks are joined, so a switched-out bank's stages always sit between two rails of the working chain. TAP, the first-stage output, is the node the control senses.

The core also holds the port capacitor Cport (4 pF, two cap_cmim halves in opposite sense) and the output capacitor (10 pF). The port capacitance is 8.6 to 9.0 pF in S_L, 6.9 to 7.6 pF in S_M and 6.1 to 6.9 pF in S_H (core bench), and the bench coil of 2.94 nH resonates with it in S_L at 450 mV, typical.

## Bank switches

Each leg of banks 2 and 3 passes through one series NMOS (L = 0.13 um) in its own isolated p-well. The gate is fed from EN through 220 kOhm of rhigh, with 150 fF at the driver end, so at RF the gate follows the channel. The well is tied to its own port-side channel terminal by a bootstrap cap_cmim of about eight times its load (10 pF for bank 2, 15 pF for bank 3), so it follows the RF too, and its DC comes from WB through another 220 kOhm. WB is half of the control supply, so at 450 mV each well sits about 0.35 V above its channel. That forward bias lowers the switch threshold at slow_cold, where the switches carry the bank lines' reactive current with the least overdrive, and it stays short of turning the junctions on (at 0.7 VDD VOUT starts to fall). A well that is out loses a little through its junctions at strong inputs, so S_H gives 2 to 3 points less at 900 mV than with WB at a tenth of VDD (core bench, extracted). Gate to well sees VDD less WB plus a small RF residue, which was 1.205 V at start-up at 900 mV, fast_hot, with WB at a tenth of VDD, where the first cut reached 1.53 V. An rhigh of about 110 kOhm across each leg gives a switched-out bank's line a DC path to the port.

The switches are sized against the weak-input banks' reactive current: at 450 mV, slow_cold, the switches still take about a quarter of the port power in S_L, and wider ones load the port with their own wells and bottom plates. Their gate charge is 6.4 pC (bank 2) and 9.0 pC (bank 3) at typical, which sets the return time below.

A switched-out bank still sees the port through its off legs. Their channel capacitance, and in the drawn core about 0.16 fF per um of width of finger wiring as well (488 fF across each bank 3 leg, 327 fF across each bank 2 leg), drive the bank weakly, and in S_H that took about half the port power without adding to the output. Each of banks 2 and 3 therefore has a line shunt, one NMOS across its two lines (300 um for bank 2 and 500 um for bank 3, 5 um fingers, L = 0.13 um, bulk on ground), which shorts the lines while the bank is out. The off leg's capacitance then only adds port capacitance, which the coil tunes out. The shunts cost in S_L, where they are off, since their own junction and overlap capacitance loads the lines: 38.12% against 36.67% at 450 mV, slow_cold, on the core bench (schematic, hand runs of `make core` with and without the shunts). A shunt's gate held at -0.4 V instead of ground gave 36.71%, so the loss comes from that capacitance and not from conduction.

The shunt gates SH2 and SH3 come from the control's shunt drivers, which must turn a shunt on only after the switch has turned off, and off again before the switch turns on, since a shunt and a switch that are on together short the port. A shunt that is half on is no better: it dissipates the power that it should short. So each driver charges a 0.4 pF delay node through its own PMOS current limit (0.15 um by 50 um, about 0.2 uA) once its enable has fallen, and two inverters switch SHn fully on in a few ns when that node passes about half the supply. A 2 um NMOS that the enable drives empties the node as the enable rises again, while the switch gates still lag the enable behind their 207 kOhm. The drivers run from a filtered rail of their own (20 kOhm and 4.9 pF from VDD), because the few-ns charge of a shunt gate on vddf moved bank 2's threshold by 2 to 5 mV. On the control bench with the shunts' gates as load (schematic, hand runs with the shunt nodes written out, 20 kOhm class), SH3 switches on 1.62 us (typical), 2.52 us (slow_cold) and 1.29 us (fast_hot) after bank 3's enable falls, while the switch gates are under 0.3 V after 1.06, 1.18 and 0.80 us, and SH2 1.60, 2.55 and 1.52 us after bank 2's enable, with its gates under 0.3 V after 0.69, 0.79 and 0.78 us. On the return SH3 is under 0.3 V 0.24 to 0.38 us before the switch gates pass 0.3 V. SH2 is 0.14 and 0.20 us ahead at typical and fast_hot, and 34 ns behind at slow_cold, where the switch's threshold is about 0.55 V.

## Control

TAP is divided by one rhigh string (1.2 MOhm) into four taps, each with a 25 fF cap_cmim against the 2 GHz ripple, and each tap feeds one current-starved Schmitt trigger. All four triggers are the same cell. It rises at Vr and falls at Vf on its own input: 313 and 241 mV at typical, 342 and 278 mV at slow_cold, 267 and 182 mV at fast_hot, so each tap ratio sets one threshold at TAP and the hysteresis is 19 to 32% of it.

| class | trigger | rising threshold at TAP, typical | falling threshold at TAP, typical |
|---|---|---|---|
| 20 kOhm | bank 3 out | 0.40 V | 0.31 V |
| 20 kOhm | bank 2 out | 0.48 V | 0.37 V |
| 5 kOhm | bank 3 out | 0.46 V | 0.36 V |
| 5 kOhm | bank 2 out | 0.56 V | 0.44 V |

The thresholds were placed on the core's per-state curves at all three corners, because they move by about -15% at fast_hot and +9% at slow_cold with the trigger's devices. Bank 3 must be out before S_L drops under 35% at fast_hot (near 470 mV there) but not before 500 mV at slow_cold, where only S_L gives 1 V. Bank 2 must be out before S_M drops under 35% at fast_hot (near 550 mV). In the 5 kOhm class S_M is the best state at 700 mV at every corner, and S_H is under 35% there at slow_cold, so bank 2 leaves later. To move a threshold, take ki = Vr / Ti for the wanted rising thresholds T1 < T2 < T3 < T4 at one corner, and give the string's segments (1 - k1), (k1 - k2), (k2 - k3), (k3 - k4) and k4 of its 405.7 um, taps in that order. The same rule is written in the sense_filter schematic.

The trigger's input pair is an NMOS of 1/4 um and a PMOS of 1/1 um. Two long PMOS starve it, a held leg of 0.3/60 um and a switched leg of 0.8/60 um that is in only while the output is low, which makes the hysteresis. Their gates sit on GND, and a small enable switch in series turns a class off, while a disabled trigger pulls every inner node to a rail and holds its output low. RANGE and RST_N reach the logic through RC filters that also divide the pin by 2.4%, and the whole control runs from its own rail vddf behind about 20 kOhm and 1.9 pF. That rail sits 8 mV (typical) to 20 mV (fast_hot) below VDD, so rail-to-rail logic never puts the full 1.32 V of the fast corner across a MOS.

The logic is kit inverters and NOR2 gates. A disabled or reset trigger holds its output low, so each NOR2 always has one input low and no series node floats, and the one gate that would float in S_H (sel3) is a NOR2 with a held series node. sel2 and sel3 are the decisions (high = bank in), and sel3 = 1 needs sel2 = 1, so S_L, S_M and S_H are the only states. Every kit gate drives the next through 207 kOhm and 150 fF (about 30 ns), which keeps each edge's kick on a held node well under a millivolt.

The logic also exists as RTL (rtl/ctrl_logic.sv), and `make gates` writes it as kit cells into spice/ctrl_gates.spice: Yosys maps it onto inverters, buffers, NAND2 and MUX2 (ten cells, with above2 and above3 kept as nets), and every net between two gates passes 207 kOhm and 150 fF, or 50 fF on the two mux outputs. scripts/logic_gates.tcl then solves the cells' transistors at every input code and compares them with the RTL's truth table from Icarus, walks every legal change of the inputs, and orders each NAND2's inputs so that a series node is only ever cut off its rail by a block input (a trigger, or RANGE and RST_N through their filters). It fails, and writes nothing, when a kit gate's edge would do that. The benches still simulate the hand-drawn gates above. On the control bench the generated gates, wrapped with 30 ns RCs on RANGE and RST_N, matched the thresholds within 0.6 mV and the supply current at typical, and drew 0.4 to 0.5 uA less at fast_hot, but 0.06 to 0.07 uA more at slow_cold, gave 0.25 to 1.0 mV less hysteresis, and stopped on a timestep too small in two of eight runs with another seed, against one of eight for the hand-drawn gates (signoff sim control and hand runs of its decks, schematic, see Design failures, section Generated control gates). They leave the stress figures as they are (1.4914 and 1.4868 V at fast_hot against 1.4915 and 1.487 V).

The enable drivers pull down in 27 to 50 ns, and pull up through one shared current limit of about 2.7 uA at typical, so a bank leaves at once as the input grows and returns over its gate charge as the input falls (about 2 us for bank 2 and 3 to 4 us for bank 3 at typical, one bank at a time). At slow_cold, or with both banks returning together, a return takes several times as long, and VOUT dips meanwhile. With both drivers sharing the limit, the largest 1 us mean of the control's own supply current, without the state buffers, stays near 2.6 uA at typical. The drivers can only source current, though. When the port's DC level rises with a bank in, as at a start from zero at 900 mV, the switch gates follow it and push their charge back onto EN, which then rises to 1.49 V at fast_hot (signoff sim stress, fast_hot, 20 kOhm class, 900 mV, commit c52a3dc, schematic). A sink on a held enable is still missing. It cannot go to vddf, which has no room to take the charge, so it has to reach the pad supply, and every device on EN then has to stand a few tens of mV above VDD (Design failures, section Corners revision: enable keeper). WB is half of VDD from ten equal rhigh segments (0.09 uA at typical, 3.3 MOhm at WB), with 1.4 pF to ground and 50 pF to vddf, and is 0 with VDD absent. Through the divider alone WB would charge the wells' bootstraps (about 40 pF) over about 170 us, so the 50 pF carries WB up with VDD at once, about 10% high, and the divider brings it back over that time. The capacitor is 33,300 um^2 of MIM.

## Real-number model

The chip-level view of the macro is a real-number SystemVerilog model (model/plural_harvest.sv), which runs as it is in Icarus (`iverilog -g2012`). Its inputs are the port amplitude A (differential peak), RANGE, RST_N, VDD and the load resistance RL, and its outputs are VOUT, STATE[1:0], TAP and the port power. The control logic inside it is rtl/ctrl_logic.sv itself, fed by four behavioural Schmitt triggers on TAP.

Each bank state s (S_L, S_M, S_H, chosen by the switch enables) is a Thevenin source whose open-circuit voltage is linear in A. The port power is a shunt loss that grows as a power of A, plus the power that the source delivers:

| quantity | equation |
|---|---|
| open-circuit voltage | Voc = VOC0_s + VOCA_s A |
| output, settled | VOUT = Voc RL / (RL + ROUT_s) |
| output, in time | VOUT follows the settled value with tau = COUT (ROUT_s parallel RL) |
| chain current | I = (Voc - VOUT) / ROUT_s, which is VOUT / RL once settled |
| sensed node | TAP = TAP0_s + TAPA_s A - TAPR_s I |
| port power | PIN = SHK_s A^SHN_s + Voc I |
| efficiency | VOUT^2 / RL / PIN |

TAP and the port power take the chain's current rather than the load's, because right after a bank leaves the output capacitor carries the load, and the real TAP rises rather than dipping (Design failures, section Real-number model). A trigger rises above its threshold and falls below its lower one, and a reset or starved trigger holds its output low. A bank leaves T_LEAVE after its decision and returns T_RETURN2 or T_RETURN3 after it, as the enable drivers do. Without the control supply (VDD under VDD_MIN) every bank is out and STATE is 00. An optional source resistance RSOURCE turns the amplitude input into the open-circuit amplitude of a source, divided by the port's power resistance A^2 / (2 PIN). The model has no ripple, no harmonics, no port reactance and no coil, does not model stress, noise, mismatch or the slow wells and lines of a bank that is out, and its curves are fitted at one corner on three points a state, so they are not meant below about 400 mV or above 900 mV.

The parameters sit in model/plural_harvest_params.svh, which `make model-params` writes from the model bench at typical. A chip simulation can override any of them on the instance.

| parameters | where they come from |
|---|---|
| VOC0, VOCA, ROUT, TAP0, TAPA, TAPR of each state | three settled core-bench points a state, solved exactly: S_L at 450 and 500 mV into 20 kOhm and 500 mV into 5 kOhm, S_M at 500 and 600 mV into 20 kOhm and 650 mV into 5 kOhm, S_H at 600 and 800 mV into 20 kOhm and 750 mV into 5 kOhm |
| SHK, SHN of each state | the port power of the two 20 kOhm points, less the source's power |
| the eight thresholds | the control bench in each class (sel2 and sel3 edges against TAP) |
| COUT | the macro's rise time from zero at 600 mV, typical (0.286 us, rect20k, CI run of 2740645, schematic), taken as one pole through ROUT of S_L and 20 kOhm |
| T_LEAVE, T_RETURN2, T_RETURN3 | the enable drivers (50 ns, 2 us and 3.5 us at typical with one bank returning at a time, section Control), where a return at slow_cold or of both banks together takes several times as long |
| VDD_MIN | 0.9 V, a placeholder for the control's lowest working supply, which no bench has measured |

The model bench (`signoff sim signoff/plural_harvest.toml model --corner typ`) runs these nine core points (6 us each from the settled estimates of the efficiency benches, two at a time, refused if VOUT still drifts more than 0.05% over the last 20 ns), the control bench in both classes, and the macro at 600 mV into 20 kOhm on the rect20k deck from its settled estimate, at the corner of the run and through the header and netlist that signoff gives it. It then fits the parameters, runs the model in Icarus through a rising history from zero and a falling one from 900 mV, and prints the magnitude of the model's efficiency (the lower of its two histories) less the macro's as model.error_pts. With the switch wells at half of VDD the S_H core point creeps up as the wells settle (51.70% at 2 us, 52.74% at 6 us and 53.67% at 12 us, hand runs of the bench's deck), so the points run 6 us. In the CI run of d0236fa (typical, schematic core) the model gives 52.74% and 1.123 V at 600 mV in S_H, the macro 56.73% and 1.152 V, so the error is 3.99 points. The model's 600 mV point is the core bench's own S_H point, so the error is the difference between the core with an ideal port drive and the macro with its control, coil and levelled source. The fitted source resistances are 1.28 kOhm (S_L), 0.96 kOhm (S_M) and 4.04 kOhm (S_H), COUT is 102.9 pF, and the thresholds are 401.7/306.4 and 483.1/373.2 mV (20 kOhm class) and 462.8/355.4 and 562.0/437.6 mV (5 kOhm class), bank 3 then bank 2, rising/falling. These are the committed parameters, which `make model-params` on commit bf7e70a wrote. The bench took 2681 CPU s (655 s of them the macro) and 1940 s of wall time with two ngspice runs at a time while the efficiency runs held the other cores, which is why its limit is 60 minutes.

The logic bench (`signoff sim signoff/plural_harvest.toml logic`) has two parts. The self-checking bench first runs ctrl_logic through all 64 input vectors against its rules (class enables, reset holds both banks in, S_L, S_M and S_H only, the decisions of the selected pair). It then walks the model's source amplitude from 350 to 950 mV and back in 5 mV steps in both classes, 8 us a step, with reset pulses on the way. At each step it checks that the state is legal and that TAP lies on the side of every threshold that would move it, and at each change that it runs in the walk's direction and that TAP had passed the threshold of that change. Both walks must end in S_H and S_L. The reset test starts the model from power-up with every trigger and enable unknown and RANGE unknown under reset, and repeats 200 resets at random amplitudes, counting every unknown output and logic signal after release, and checks ctrl_logic alone under reset with unknown trigger inputs. In the CI run of d0236fa it made 1326 checks with no failure and 9805 samples with no unknown.

The bench walks through the 50 Ohm source resistance of the macro benches, because the core alone has no stable state at a fixed port amplitude of 740 mV in the 5 kOhm class at typical. There, S_M gives TAP = 565.0 mV, above bank 2's rising threshold of 562.0 mV, and S_H gives 434.2 mV, below its falling threshold of 437.6 mV (`make core` at 740 mV into 5 kOhm in each state, typical, 6 us from near the settled rails, schematic, single runs of commit 878f0a5 outside CI, against the thresholds of the model bench in the CI run of that commit). An ideal drive held at that amplitude would make the control cycle bank 2 in and out. The macro stays put on its benches because its port resistance rises from about 300 to 600 Ohm as bank 2 leaves, so the port amplitude rises with it (320 Ohm in S_M and 596 Ohm in S_H in the same core runs). At a fixed amplitude TAP steps down by 131 mV as bank 2 leaves, more than that trigger's 124.4 mV of hysteresis, so a driving network with a low source resistance at the port would meet the cycle. This is not covered by any row, because the loop_stability row holds the source, not the port.

## Control logic layout

The control logic's RTL (rtl/ctrl_logic.sv) goes through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 with the set-up in `flow/`, and `make flow` runs it to a routed layout and times it. The macro's control still uses the hand-written kit gates described above, so this layout is the logic block on its own and is not yet placed in the macro. Yosys reads the SystemVerilog through slang and maps it to nine kit gates: a mux2 for the class select of bank 2, two or3 gates that select bank 3's trigger or bank 2's, an and2 and an and3 for out2 and out3, a nand3 for sel3, and three inverters (on_20k, rst and sel2). The flow puts a buf_1 on each of the 13 ports, so the block has 22 cells and 194 um^2 of them.

The die is 30 x 30 um with a core of 22.56 x 22.68 um (six rows), where the cells take 38%. Below about 60 um of core the stock power grid stops on PDN-0185, and its TopMetal ring would have no place inside the macro, so the block has its own grid: Metal1 rails along the rows and Metal4 stripes 1 um wide at a 10 um pitch, which are also its supply pins. The flow repairs at the slow and fast corners together (CORNERS = slow fast) with a hold margin of 0.1 ns.

The logic has no clock. Its inputs come from the triggers, which switch whenever TAP crosses a threshold, and its outputs go to the enable drivers, whose switch gates follow an enable in about 1 us. We time it against a virtual clock of 100 ns, a tenth of that lag, so that a decision reaches the drivers long before a bank moves.

| constraint | value | reason |
|---|---|---|
| virtual clock | 100 ns | a tenth of the switch gate's 1 us lag behind its enable |
| input delay | 30 ns | a trigger's output edge through the control's gate-to-gate RC |
| output delay | 50 ns | the enable driver's pull-down (27 to 50 ns) |
| input drive | sg13g2_inv_1 | the triggers and pin filters end in small kit gates |
| output load | 10 fF | the enable drivers' and triggers' inputs |

This leaves the logic 20 ns between its pins. The flow bench times the routed netlist with OpenSTA on the flow's extracted parasitics (OpenRCX), once with the slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), each with a derate of 0.95 on early and 1.05 on late delays. Its violations are the detailed router's last count, the antenna nets left after routing, and every item of the kit's own KLayout DRC (run_drc.py, main and maximal rule sets) on the final GDS. Density is left out there, since it belongs to the macro's top level. The figures below come from the flow bench (`signoff sim signoff/plural_harvest.toml flow`, judged at the typical corner only, since the bench times its own slow and fast corners) in the CI run of d0236fa, on the extracted layout of the logic block.

| figure | slow | fast | worst | limit |
|---|---|---|---|---|
| setup slack (range_5k to sel2) | 19.172 ns | 19.653 ns | 19.172 ns | at least 0 |
| hold slack (rst_n to rst) | 80.303 ns | 80.128 ns | 80.128 ns | at least 0 |
| routing, antenna and DRC violations | | | 0 | at most 0 |

The longest path takes 0.83 ns of the 20 ns at the slow corner, so the margin is wide. What the timing adds is that every port is constrained and every driver carries its extracted parasitics. The router finished its first pass with one Metal2 spacing violation and cleared it in the second. The flow itself took 51 s of wall time and 54 s of CPU on one core (NUM_CORES = 1), and the whole bench with its DRC and both OpenSTA runs about a minute.

## Bench drive

Every macro bench drives the port from a floating 50 Ohm differential source through a 2.94 nH coil with R = 2 pi f L / 10, split over both legs. In the efficiency benches a servo levels the port to the target amplitude inside the one transient, so each window is within 1% of it whatever the bank state. The printed amplitude is measured on the waveform, as the mean of the per-cycle differential peaks.

An efficiency run starts near its settled state, from estimates that are formulas of vrf and the starting state at the top of each deck (constants fit at typical). For the first 2 ns, clamps through 0.1 S set VOUT, TAP and V2, the port's DC level (through its common mode) and the voltage across every coupling capacitor (each stage node against its own line, midway between its rails for a bank that is in, latched to its rails for a bank that is out). Gentler clamps of 1 mS then hold the switch gates, the enables, the switch wells and WB, the port's DC level and the line of a bank that is out for 700 ns. The control leaves its reset and decides only 0.4 to 0.5 us into the run, so the gates and enables are held at the estimate until 600 ns and then in the state the control has decided. At another corner the estimate's state can be wrong (at slow_cold, 500 mV stays in S_L where typical is in S_M), and the gates are then let go in the control's state rather than returning through the shared pull-up limit. Each of these settles over microseconds on its own (a well through 180 kOhm into 15 pF, the line of a bank that is out through 90 kOhm into up to 60 pF), and the phase 1 window cannot lie under a clamp, since phase 1 counts its quiet time only once every clamp has let go. The servo starts at the source gain of the starting state. The 600 mV run of the 20 kOhm class at typical starts from zero instead, since it also gives the rise time, a row stated at typical; at slow_cold and fast_hot the 600 mV run starts at the estimate like the others. Phase 1 holds vrf until VOUT, the servo gain and the switch gates have been quiet for 150 ns, phase 2 goes to 900 mV until S_H is decided and its gates have settled, and phase 3 returns to vrf. Phase 3 ends as soon as sel2 and sel3 are back in the rising state, because one state at one amplitude has one settled point, and it then shares the rising window. Only a falling history that stays in another state (inside a hysteresis band) gets a window of its own, so no run waits for a slow bank return.

A window is the last 20 cycles of a phase. It counts only when the 100 cycles ending there have every 20-cycle window under the drift limit (0.05% of VOUT at 20 kOhm, 0.2% at 5 kOhm, on cycle means), the servo has moved less than 0.1%, the decided state has held, and every switch gate has settled in that state: within 5% of VDD of ground for a bank that is out, and above 75% of VDD for a bank that is in. The looser side is there because a gate that is in returns through the shared pull-up limit over microseconds, and the drift rule on VOUT then decides whether the window is settled. Efficiency is the mean of VOUT^2/RL over the mean port power v(RFP) i(RFP) + v(RFN) i(RFN). The efficiency benches integrate with the trapezoidal rule at a maximum step of 20 ps and reltol 1e-3, which holds efficiency within 0.2 points of 10 ps runs under either method; gear integration damps the 1 GHz drive, and its damping counts as port power (0.26 points at 15 ps, 0.75 at 20 ps). The phase limits are 6, 3 and 4.5 us: a run whose control changes state after the clamps let go waits for a gate to fall or rise through its 180 kOhm, and the limits only end a run that has not settled by then, whose window the measurement refuses. The servo's detector is a peak follower that charges through 0.05 S into 1 pF, a 20 ps time constant, so that it reads the same fraction of the peak (0.9839) at every step from 10 to 40 ps.

At 450 mV, slow_cold, the thinnest point of the 20 kOhm class, the estimates fitted at typical leave slow nodes (VOUT, the enables, WB and the port's DC level) that still move under the quiet rule, so rect20k runs that point from power-up instead. VDD ramps from zero over 1 us, RST_N is released at 2 us and the servo levels the port from 3 us on. The bench integrates the port power, the load power, VOUT and the square of the port's difference voltage as it runs and writes them every ns, so that the post script takes exact means over windows of whole cycles. Phase 1 ends once the efficiency, taken from both powers through two 100 ns poles, has differed from a copy lagged by 1 us by less than 0.08 points for 1 us, or at 40 us. Phases 2 and 3 follow as in every run, except that phase 2 ends as soon as S_H is decided, because this run reads its falling history by the decisions alone. The measurement takes the last 100 ns of phase 1 and refuses the run unless the efficiency there differs by less than 0.1 point from the window 1 us earlier, the port's amplitude (from its mean square) lies within 2% of the target, the visit to 900 mV reaches S_H and the falling history returns to the rising state. It prints start_eff_pct for the own row efficiency_start. The enables charge through the shared pull-up limit for about 10 us after VDD at this corner, so phase 1 ends near 27 us, and the run costs 50 to 60 CPU minutes.

The ramp bench keeps the source fixed after a levelled start at 420 mV and ramps it up to 950 mV and back. We steer the ramp by TAP projected 200 ns ahead along its own slope, which is about where TAP would settle at the present source, and by the lead that the projection adds, which is how far TAP still lags. The ramp runs at up to 1 mV/ns and pauses while the lead exceeds 50 mV. Once the projection comes within 30 mV of the threshold of the next change in the ramp's direction, it runs at up to 0.1 mV/ns and pauses while the lead exceeds 10 mV, until that change comes. The thresholds are the control bench's at each sign-off corner, since they move by more than the band over the corners. TAP is filtered by four 2 ns poles before the slope is taken, because the core leaves up to 100 mV of 1 GHz ripple on it in S_H. After every change of state the ramp holds until the switch gates have made their transition and the lead has stayed under 3 mV for 200 ns. A change against the ramp's direction, or a second change at one threshold, counts as chatter. A second change in the ramp's direction inside one hold is a cascade: at a fixed source bank 3 leaving raises the port, and with it TAP, past bank 2's threshold. It is printed as ramp.cascades and allowed by the loop_stability row. A bank that returns takes its gate charge through the shared pull-up limit, so the holds after the two returns take 3 to 5.4 us and a whole ramp 16 to 19 us. At fast_hot in the 20 kOhm class no bank returns above 420 mV, and that ramp ends at 7 us. The ramp integrates with the trapezoidal rule at a 40 ps step, since it reads state changes and TAP rather than efficiency; at typical and slow_cold it gives the same changes and thresholds within 0.8 mV of gear integration at 20 ps.
