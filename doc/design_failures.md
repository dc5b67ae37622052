# Design failures

Each note gives what went wrong, why, and what was changed. The first part covers the corners revision (three stages a bank, bootstrapped switch wells, the reworked control and benches). Its figures are schematic-level and come from single runs made outside CI while that revision was built: core-bench runs through `make core` (the core alone, ideal differential sine at the port, settled to the drift rule), control-bench runs through `signoff sim`, and macro-bench runs through `signoff sim` at typical. The second part is kept from the first cut.

## Corners revision: rectifier core

**Slow devices at 0 C (output_500 and efficiency_20k at slow_cold).** The first cut gave 0.57 V at 500 mV and 4.4% at 450 mV at slow_cold because sg13_lv at L = 0.13 um has a threshold of 0.49 V (NMOS) and 0.51 V (PMOS) at ss, 0 C. The kit's reverse short-channel effect lowers them to 0.43 and 0.46 V at L = 0.2 um, and more stages lose at 450 mV. Every bank now has three stages at L = 0.2 um, bank 3 is 2.5 times wider (Wp 300, Wn 150 um) and bank 2 3.2 times (160 and 80 um). In S_L the core gives 35.2% at 450 mV and 1.143 V at 500 mV at slow_cold (core bench, 2.5 us from near the settled rails). The 450 mV point has no margin, and about 2 points of it are still settling in the switch wells at the end of 2.5 us (a 5 us run gave 37.9%).

**Off bank conducting through its bootstrapped switch.** With a DC-coupled first stage in banks 2 and 3, an off bank latches one RF line to GND, the bootstrapped well of that leg rises about 0.5 V above it and forward-biases the source junction, so the off leg conducts: 20% at 900 mV, fast_hot, S_H (the switches took 334 of 900 uW). Every stage of banks 2 and 3 is now capacitor-coupled (11.9 and 19.8 pF), which gives 37.6% there and costs about 2.6 points at 450 mV, slow_cold.

**Off bank line without a DC path.** With the first stage capacitor-coupled, the bank-side line of an off switch followed the rails through the coupling capacitors and reached 1.373 V gate to source on the off leg 2.2 us after a step to 900 mV at fast_hot, still rising. An rhigh of 220 kOhm across each leg brought it to 1.225 V. At slow_cold with VDD absent the same line still reached 1.372 V gate to source and 1.335 V drain to source, because the slow corner's resistors return it more weakly, so the return is now 110 kOhm (see the pending list for the rerun).

**Bootstrap on the bank side.** The well's own load (the isolbox, about 1.9 pF) then flows through the switch channel: 32.6% at 450 mV, slow_cold, S_L, against 40.9% with the bootstrap on the port side, where it stays. A bootstrap switched by a 100 um NMOS put about 9 Ohm in series with 2.7 mA of bootstrap current (20%) and was dropped. A 2 pF capacitor from gate to bank side did not help (24% against 23% at 900 mV, fast_hot, S_H, before the coupled first stage).

**Bank and switch widths.** Bank 3 at 480/240 um gave about 36% at 450 mV, slow_cold (37.3% at 360/180 um, 1 us runs), because the series switch carries more reactive current. A 20000 um bank 3 switch gave 36.0%, because its own well, bootstrap and bottom plates load the port. The switches are 2000 um (bank 2) and 3000 um (bank 3) a leg, 6.4 and 9.0 pC of gate charge at typical.

**Switched-out banks in S_H.** The off banks still take RF through the off switches' capacitance, 45 to 110 uW at 650 to 900 mV. At 900 mV, typical, S_H, bank 1 alone gives 60.8%, bank 1 with the off bank 2 50.6%, and the whole core 43.2% (core bench). The efficiency at fast_hot in S_H is 37.1 to 42.4%, so the rows hold there with little margin.

## Corners revision: control

**Stiff pins.** RANGE and RST_N drove kit inverter inputs straight from the bench's 1 kOhm, and the 5 kOhm class stopped on a timestep too small at typical while sel2 rose. RC filters inside the control (rhigh and cap_cmim) cured it and slow the edges.

**Starve gates switched by kit inverters.** The 60 um starve PMOS gates (about 1 pF on each class line) switched in about 5 ns at a RANGE change, and the model swung a starve drain to -7.6 V (8.9 V drain to source, fast_hot). The starve gates now sit on GND with a small series enable switch.

**Kicks past the rails.** With kit gates driving each other directly, sel3 kicked to -106 mV (1.426 V across a PMOS) and the enable driver's internal node 29 mV above VDD. Each kit gate now drives the next through 207 kOhm and 150 fF (about 30 ns). Charge sharing in the trigger lifted the enable-switch node 11.5 mV above VDD until MP3 was lengthened and A got 55 fF, and a NOR2 edge pulled a disabled trigger's output 3.7 mV below ground until MN8 held it. A 0.5 pF cap on the driver's shared node made the bank 3 return non-monotonic (six changes at fast_hot) and was removed.

**Rail-to-rail logic at the limit.** Even with no floating node, any device with VDD on one terminal and GND on the other sees exactly 1.32 V at fast_hot, and sub-millivolt Miller kicks took the control to 1.3202 V. The control now runs from its own rail vddf behind about 20 kOhm of rhigh and 1.9 pF (20 mV below VDD at the 1 uA of fast_hot), and the RANGE and RST_N filters divide their pins by 2.4%. The worst control device is then 1.312 V at fast_hot (control bench, both classes).

**Mismatch sample 17.** The first cut's timestep failure in the switch's isolbox came with an enable edge of about 1 ns. The drivers now fall in 27 to 50 ns, and the same seed runs through.

## Corners revision: control and drivers in the macro

**Enables pushed above VDD at start-up.** With the pull-up limited to about 2.7 uA, the enable line can only source current. When the stress bench starts at 900 mV from zero at fast_hot, the port's DC level rises within tens of ns and lifts each gate that is in through its channel capacitance, and the gate's charge then flows back onto EN through 220 kOhm. EN2 and EN3 reached 1.49 V at 35 ns (stress bench, 20 kOhm class, fast_hot, one signoff sim run made before the CI run), which puts 1.49 V across the driver's pull-down NMOS and the state buffers' inputs. The fix needs a path that sinks current on a held enable, for example a strong PMOS switch in parallel with the limited pull-up, turned on by a copy of the decision delayed past the return, so that the 1 us current window still sees only the limited charge. It is not built yet, and the stress rows stay open. The attempts so far are under the enable keeper below.

**Gates knocked down at the start of an efficiency run.** The brief clamps that start a run near its settled rails left the gates that are in at about 0.84 V after 0.25 us, and the limited pull-up then needed more than 2.5 us to bring them back, so no S_L or S_M window settled at typical. The gates are now held for 300 ns through 1 mS, and a gate that is in counts as settled from 75% of VDD, with the drift rule on VOUT covering the rest.

## Corners revision: enable keeper

These attempts on oxide_stress and drain_stress ran on the hand-edited netlist of a stress run at fast_hot, 20 kOhm class, 900 mV, cut to the first 400 ns of the start from zero (schematic level, one ngspice run each, about 50 CPU seconds). The reference is the stress bench on commit c52a3dc (signoff sim stress, fast_hot, range_5k = 0, 900 mV, about 340 CPU seconds), which gives 1.4915 V for both rows at 35 ns. Its ten worst devices are the pull-downs MNS2 and MNS3 (drain to source), the input inverters of both state buffers, MPS2, MPS3 and MPL (gate to drain), all between 1.489 and 1.4915 V, and the state buffer's output NMOS xstate0.xn1 at 1.3201 V drain to source at 0.86 us. That last one is a kit buffer switching rail to rail on the pad supply, so it stays open while the buffers run from the pad supply.

The cut run shows where the charge comes from. The port's DC level rises from 0.10 V to 0.64 V in the first 20 ns and settles at 0.33 V, the switch gates follow it through their channel capacitance (10 ns means of 1.68 V at 20 ns), and the charge comes back onto EN through 220 kOhm. EN reaches 1.49 V, VL follows it through MPS2 and MPS3, and the return through MPL lifts vddf to 1.3195 V. At the operating point, before the drive starts, EN2 and EN3 already sit at 1.174 V, 0.13 V under vddf, with MPL in triode. A DC load on the enables at fast_hot (most likely the switch gates' leakage, not separated) therefore takes about half of vddf's 18 mV drop.

**Keeper into vddf.** A 1 x 0.13 um PMOS from each enable to the driver's rail, on from the start, clamps EN to vddf as suggested, but vddf (1.9 pF behind 20 kOhm) cannot take the returning charge. EN reached 1.359 V and vddf 1.356 V, so every rail-to-rail device in the control sees more than VDD. Not mended: no sink on the control's own rail can hold it under 1.32 V.

**Keeper into the pad supply.** Each enable got a stacked keeper from VDD (1 x 0.13 um switch and a cascode whose gate sits at a 0.18 V bias from a diode NMOS), a diode-connected PMOS after MPS2 and MPS3 so the keeper does not feed VL, a cascode NMOS on each pull-down with its gate at vddf, a keeper gate that falls over about 11 us (8.3 MOhm and 1.35 pF) while the bank is in and is pulled up at once when it leaves, and the state buffers on vddf with their inputs divided by 2.4%. EN then peaked at 1.340 V and settled at 1.322 V, and vddf at 1.314 V. The keeper was on from the operating point there, since reset holds both banks in, so the cut run did not exercise its delay. The attempt was not carried into the sources, because two faults remain. With the enables' DC load moved to the pad supply, vddf sits at 1.311 V at the operating point instead of 1.302 V (operating-point run of the same netlist), so the control loses most of its headroom unless its supply resistor grows. And the keeper gate's 1.35 pF would be recharged from vddf at every leave, about 1.5 pC against vddf's 1.9 pF (estimate, not run). A keeper gate of about 150 fF with a pull-down of about 10 nA, which needs a bias of its own, and a larger vddf resistor are not tried yet. Neither the full stress bench nor the control bench was run on this attempt.

## Corners revision: benches and measurements

**`.ic` on a subcircuit node.** ngspice rejects `.ic v(xdut.tap)={...}` with a parameter value, so the efficiency benches start from an estimate through B-source clamps that act for the first 2 ns of the transient only. Clamping in the operating point failed at 450 mV (source stepping, then a timestep too small in a well diode).

**Timers charged in the operating point.** A timer (a B current into 1 pF with 1e15 Ohm) whose condition is true at t = 0 charges to 6.7e6 V in the operating point. Every timer is held at zero while time is 0.

**Gate above VDD.** From zero, a gate that is in rides 0.1 to 0.18 V above VDD while the port rises, so the settled-gate test is one-sided.

**Time step.** At 900 mV, typical, a maximum step of 20, 40 and 60 ps read 0.51, 0.68 and 0.61 points below a 10 ps run and 15 ps read 0.19 below (rect20k, first-cut core). The efficiency benches then used 15 ps, and a step above 20 ps saved no CPU because ngspice, at reltol 1e-4, already stepped about 20 ps on the 1 GHz drive. On the three-stage core gear at 15 ps read 0.26 points below gear at 10 ps, over the 0.2-point limit; see "Gear integration read the efficiency low" below for the fix.

**Ramp hold on settled gates.** Holding until every gate was within 4% of its level made each hold about 3 us. The hold now waits for the gate transition (within 30% of VDD) and then for TAP to be quiet.

**Rise time on a started run.** A run that starts at the estimate has zero in its first sample, and rise_us read 0.00015 us. A run counts as from zero only when VOUT averages under half its settled value over the first ns.

**Unbracketed parameters in B sources.** `{1 - gate_tolerance}*v(vdd)` became `1 - 0.04*v(vdd)`, so a gate at 0.95 V passed as settled. The post script refused that window; the expressions are now bracketed.

**Cascade at a fixed source.** On the first-cut core at typical, bank 3 leaving at 649 mV lifted the port 28% and TAP 106 mV, past bank 2's threshold 100 mV higher, and bank 2 left 0.88 us later. The ramp now counts this as a cascade (ramp.cascades), which its row allows, and chatter only as its row defines it.

**Settled start of the slow nodes.** The efficiency runs in S_L and S_M ran to their phase limits, because the switch wells, the enables, the port's DC level and the line of a bank that is out settle over 1 to 5 us after a start that sets only the rails and the gates. Four 4 us runs at typical without any phase end (rect20k at 450, 550 and 800 mV, rect5k at 700 mV) gave the settled levels behind the new start, and showed that the efficiency at 450 mV was still rising at 4 us (62.34% at 1.5 us, 62.74% at 4 us), so the window of the CI run of ffb4cf2 (62.26% at 1.06 us) was read on the way. The first attempts failed as follows (rect20k, typical, hand runs of the first 1.2 us):
- The source gains refit to the windows (2.87 in S_L instead of 3.7) without setting the coupling capacitors made the start slower, because the overdrive had charged them: 59.3% at 450 mV from a window at 1.51 us (787 s). Mended by setting every coupling capacitor with the rails.
- Stage nodes clamped to ground through 0.1 S for 2 ns stored current in the coil, which kicked VOUT to 2.0 V at release, and the control left S_M at 550 mV. Mended by setting each stage node against its own line and the port through its common mode, so that no clamp loads the RF.
- Capacitor voltages held for 300 ns at fixed targets while the rails moved pumped VOUT to 1.22 V at 450 mV and TAP to 0.59 V at 550 mV. Mended by setting them with the rails for 2 ns only.
- Clamps across each capacitor, drawing on the line as much as on the stage node, dragged the port's DC level to 0.09 V against its own clamp. Mended by clamping the node alone, to its line plus the estimate.
- With the port's DC level let go after 2 ns it fell to 0.01 V and rose again over 1 us, and lifted the gates that are in to 1.25 V through their channel capacitance, so the run read 65 to 80% efficiency while the port gave up its charge. Mended by holding the port's DC level with the gates.
- Gates let go at 300 ns, before the control had left its reset (it decides 0.4 to 0.5 us into the run), followed their enable back in by up to 0.17 V at 550 mV. Holding them until the decisions matched the estimate would have held a wrong estimate for 1 us at another corner, the case that left slow_cold at 500 mV without a window in the CI run of ffb4cf2 (bank 3 started out, the control kept it in, and its gates were still returning at 2.5 us). Mended by holding the gates and slow nodes for 700 ns, at the estimate until 600 ns and then in the state the control has decided.

**A slow creep passes the drift rule.** From the old start at 800 mV, typical, VOUT rose from 1.7850 V at 1 us to 1.7994 V at 10 us with a time constant of about 5 us (the lines of the banks that are out), and the efficiency fell from 41.5% to 41.1%, towards the new start's steady 40.5 to 41.0% (two 10 us runs of rect20k at 800 mV, typical, outside CI). That creep is about 0.007% of VOUT per 100 ns, well inside the drift limit, so the window of the CI run of ffb4cf2 counted and read about 0.7 points high. The settled start of the slow nodes is the fix for the runs checked. Not mended: the drift rule itself still cannot see a time constant of several microseconds, so a start whose estimate is off by much would again read a creeping window.

**Ramp hold that never ended.** On the three-stage core none of the six ramp runs gave a figure (CI run of ffb4cf2, 1579 to 1695 CPU s each, stopped at 16 us). The hold waited for TAP, projected 200 ns ahead through two 1 ns poles and a 10 ns lag, to stay within 3 mV. In S_H the core leaves 1 GHz ripple of 18 mV peak on TAP at typical, 20 kOhm (100 mV peak to peak in the 5 kOhm class), and the projection's gain of 20 turned what the poles left into 9 mV. TAP now passes four 2 ns poles, the slope is taken over a 20 ns lag, and the lead is corrected for the poles' 8 ns of delay. Replayed on the typical waveforms of both classes from that run, the new filter leaves 0.03 to 0.06 mV on the lead in S_H.

**Ramp past the thresholds at slow_cold.** The slow band sat on the typical thresholds, 40 to 60 mV from those of slow_cold and fast_hot, so the first mend gave the bench each corner's thresholds. With that and the filter mended, a run at slow_cold, 20 kOhm (a run outside CI) still ramped at 1 mV/ns from 420 mV while TAP lagged, and the projection, which assumes one 200 ns pole, left the slow band on its way up. Bank 3 left only at 858 mV at the port, about 300 mV past its threshold, and bank 2 followed 61 ns later. On the way down the ramp ran to a port of 470 mV before bank 2 returned. The ramp now pauses while TAP lags (a lead over 50 mV, or 10 mV near a threshold), and stays slow from 30 mV before the next threshold in its direction until that change comes.

**Gear integration read the efficiency low.** On rect20k at 800 mV, typical, S_H (commit f3bdce3), gear integration at 15 ps read 40.87% against 41.13% at 10 ps, and 40.38% and 38.75% at 20 and 30 ps with reltol 1e-3, while trapezoidal integration read 41.25% at 10 ps and 41.24% at 20 ps. Cause: gear's numerical damping of the 1 GHz drive, which grows with the step, counts as port power. The CPU of a step is almost all device evaluation (183 compiled kit devices, 123 of them in the control), so only a longer step saves time, and reltol 1e-4 held the step near 20 ps by its truncation error. Fix: the efficiency benches use trapezoidal integration at 20 ps with reltol 1e-3 (41.20% at that point, 25% less CPU than gear at 15 ps), and the ramp trapezoidal integration at 40 ps.

**Stiff level detector under trapezoidal integration.** With trapezoidal integration the port was levelled 0.5% low at 450 mV, slow_cold, and 600 mV, typical, although the port waveform itself was smooth (no step-to-step ringing). Cause: the peak follower charged through 1 S into 1 pF, a 1 ps time constant that a 20 ps step cannot follow, and on a clean sine its reading moved from 0.9901 to 0.9982 of the peak between 10 and 40 ps. Fix: it charges through 0.05 S (20 ps), which reads 0.9833 to 0.9844 of the peak at 10 to 40 ps under either method, with kdetect set to 0.9839; the port then levelled within 0.1% (449.8, 600.0 and 800.6 mV).

## Real-number model

These notes come from the model's own benches in Icarus, with the parameters of the model bench at typical (signoff sim model, typ, schematic, on a working commit that is not in main's history).

**Shunt loss linear in resistance.** The port's shunt loss was first a resistance linear in the amplitude through the two 20 kOhm points of each state. The fitted slopes were negative (S_L: 9.4 kOhm less 13.9 kOhm/V), so the resistance crosses zero near 680 mV in S_L and S_M, inside the range where the logic bench holds S_L under reset (700 mV), and the port power would turn negative there. It was found in the fitted numbers before any bench read the port power. The loss is now a power of the amplitude through the same two points (exponent 4.4 in S_L), which stays positive and grows at every amplitude.

**TAP dipping as a bank leaves.** TAP and the port power first took the load's current, VOUT / RL. When bank 2 left in the 5 kOhm class, VOUT was still at its S_M level, so the S_H equation put TAP about 4 mV under bank 2's falling threshold for a moment, and the model cycled bank 2 out and in up to eight times in one 5 mV step of the logic bench, then driving the port directly (34 failures). In the core the output capacitor carries the load for that time and the chain's current falls. Both now take the chain's current (Voc - VOUT) / ROUT, which equals the load's once settled, so the fit is unchanged, and the logic bench gives no failure.

**No stable state at a fixed port amplitude.** With the port amplitude held at 740 mV in the 5 kOhm class at typical, S_M gives TAP above bank 2's rising threshold and S_H gives TAP below its falling one (core bench, see the design notes, section Real-number model). The macro's benches hold the source, not the port, and the port rises as bank 2 leaves, so every row is met. The logic bench now drives the model through the benches' 50 Ohm, and the trigger's hysteresis in that class is not changed yet.

## Generated control gates

These runs put spice/ctrl_gates.spice, as `make gates` writes it, into the control logic in place of the hand-drawn gates, with the enable drivers and their RCs unchanged. They are schematic-level `signoff sim` runs of the control bench (each corner, both classes) and of the stress bench (fast_hot, both classes) with the netlist that `make gates` writes, beside the same runs of the hand-drawn gates, both on working commits that are not in main's history, plus hand runs of the signoff decks with one line changed.

**Kit gates driving each other directly.** The first mapping (21 inverters, NAND2 and a buffer, no RC between them) stopped the control bench on a timestep too small at a trigger's rising edge (bank 3 at typical in both classes, bank 2 at fast_hot in the 20 kOhm class), with ngspice naming node range. The chain flips within about 150 ps at a trigger's slow edge, and the gates then drew up to 0.38 mA from an ideal supply at fast_hot against 60 uA for the hand-drawn gates (hand runs with the logic on its own source). The same deck ran past that edge with the logic on an ideal supply, or at a 1 ns maximum step. The writer now puts 207 kOhm and 150 fF on every net between two gates, as the hand-drawn logic does, and RANGE reaches the gates through its own 30 ns RC, so that the control's RANGE filter carries no gate.

**Too many gates.** With the RCs, the 21-cell mapping drew 3.04 uA at typical (20 kOhm class) against 2.52 uA, since every gate conducts through its slow input edge, and it still stopped at typical in the 5 kOhm class. The kit's MUX2 brings the logic to ten cells and 2.64 uA.

**Charge on the mux outputs.** The control current's largest 1 us window holds the leave of bank 2, where above2 rises and charges its 150 fF, about 0.18 pC that the hand-drawn gates do not spend there. With 50 fF on above2 and above3 the current is 2.51 and 2.56 uA at typical (hand-drawn 2.52 and 2.59 uA). 24 fF stopped the 20 kOhm run at typical on a timestep too small, and so did leaving out the RC of out3, of n17, or of both mux outputs (leaving out the one of sel2 ran, at 2.58 uA).

**Not carried into the benches.** The ten-cell gates matched every threshold within 0.6 mV at every corner and left the stress figures as they were, but at slow_cold they drew 1.76 and 1.80 uA against 1.69 and 1.74 uA (about the charge of above2's 50 fF, at the same leave of bank 2), and their hysteresis was 0.25 to 1.0 mV smaller at every corner and in both classes. Inside the control the worst device at fast_hot stayed under the hand-drawn logic's (1.3094 and 1.3093 V against 1.3127 and 1.3103 V in the 20 and 5 kOhm classes, hand runs of the control bench's decks saving every node). With the deck's seed set to 2 and 3 at typical and slow_cold (eight hand runs of each logic), the difference in current stayed the same, while the hysteresis moved by up to 2.8 mV between seeds. The generated gates stopped on a timestep too small in two of those eight runs (slow_cold, one in each class), the hand-drawn gates in one (typical, 5 kOhm class, seed 3, at the return of bank 2). Leaving out above2's RC alone brought slow_cold to 1.72 and 1.75 uA, but stopped the typical run in the 20 kOhm class and the fast_hot run in the 5 kOhm class. Since the generated gates were worse in current at slow_cold, and both mends tried for it (24 fF, no RC on above2) stopped runs, the benches keep the hand-drawn gates.

## Drawn core in the macro

The first runs below put the extracted core (`make pex` at commit e4178e1, the core's nets named as in the schematic) into the macro's benches in place of the schematic core: copies of that commit with the core's layout, LVS netlist and extracted netlist added to the library of `signoff/plural_harvest.toml` and the core's and banks' includes taken out of the decks, run with `signoff sim` one point at a time, outside CI. The schematic figures beside them are the same points run from the commit itself at the same time. The macro's benches have run on the extracted core since commit ff4e62a, in the same way.

**Off switches' finger capacitance (efficiency_20k in S_H).** On the extracted core the macro gives 27.10% at 800 mV, typical (schematic 41.32%), 26.69% at 900 mV, fast_hot (35.87%) and 25.06% at 650 mV, fast_hot (36.73%), all in S_H, so efficiency_20k would miss by up to 11.7 points there. Magic finds 488 fF from each port line to the line of bank 3 across its off leg and 327 fF across bank 2's, the wiring of the legs' 600 and 400 fingers (about 0.16 fF per um of width), which the schematic does not hold. With those four capacitors deleted from the extracted netlist, 800 mV typical gives 35.07% and 900 mV fast_hot 32.27%. Deleting other groups as well at 800 mV, typical, gave 36.31% (the switch gates' and wells' wiring), 35.60% (everything on the port lines), 35.69% (bank 1's nodes) and 35.01% (the bank lines' wiring to ground), and every capacitor of the core deleted gave 35.72% (a hand run of the same deck, since signoff refuses an extraction with no wiring). The schematic core without its isolbox instances gives 39.42% at the same point (39.31% without the estimated wire loads as well, hand runs of the schematic deck), so the missing well junctions take about 1.9 points of the difference and the extracted devices (post-layout overlap, fingers as multipliers) about 3.6. Where the banks are in (S_L), or one of them (S_M), the drawn core holds: 64.33% against 64.70% at 450 mV, typical, 39.38% against 41.43% at 450 mV, slow_cold, 60.24% against 63.87% in the 5 kOhm class at 700 mV, typical (S_M). At 600 mV, typical, from zero, in S_H, it gives 56.48% against 55.47%; why the loss stays small at that amplitude was not looked into.

On the schematic core bench at 900 mV, typical, S_H (`make core`, hand edits of spice/core.spice on a copy), the four capacitors alone take the core from 42.88% to 34.63%. A resistor of 10 Ohm across each off bank's two lines gives 50.25% without them and 44.36% with them, and NMOS shunts of 300 and 500 um across the lines of banks 2 and 3 (gate at VDD from an ideal source when the bank is out, bulk on ground) give 50.69% with them. With the shunts off in S_L, at 450 mV, slow_cold, the core gives 36.54% against 38.23%. The same bench with the four capacitors, shunt widths for banks 2 and 3:

| shunts (bank 2, bank 3) | typical, 900 mV, S_H, shunts on | fast_hot, 900 mV, S_H, shunts on | slow_cold, 450 mV, S_L, shunts off |
|---|---|---|---|
| none | 34.63% | 31.19% | 38.23% |
| 60 and 100 um | 40.78% | | 37.92% |
| 120 and 200 um | 45.16% | | 37.70% |
| 300 and 500 um | 50.69% | 43.22% | 36.54% |
| 600 and 1000 um | 53.55% | | 34.96% |

Each is one run of 2 us (S_H) or 2.5 us (S_L) started near the settled rails. VOUT moved by under 0.002% over the last 20 ns window in the S_H runs, but was still falling by 0.005 to 0.007% over it in the S_L runs, which had not fully settled, so the S_L column compares the widths at one time rather than at their settled points. A differential shunt turns the off leg's capacitance into port capacitance, which the coil tunes out, instead of a drive for the off bank. Not mended yet: the shunt needs a gate drive that is high while the bank is out (the control gives only EN2 and EN3), its own oxide limits, its layout, and new thresholds and settled starts.

**Shunts on the drawn core in the macro (probe, not built).** The same shunts were then added to the extracted core of the macro: NMOS of 300 and 500 um (60 and 100 fingers of 5 um, L = 0.13 um) across the lines of banks 2 and 3, bulk on GND, gate from an ideal source that gives VDD while the bank's enable is low (a logistic of EN, 20 mV wide, with no delay). They were written into the core of copies of `signoff sim` run folders of commit ff4e62a and run by hand with the same ngspice deck and post script (extracted layout, outside CI):

| point | with shunts | without (extracted) | CPU with shunts |
|---|---|---|---|
| rect20k, typical, 800 mV, S_H | 53.40% (VOUT 1.798 V) | 27.10% (1.792 V) | 123 s |
| rect20k, fast_hot, 900 mV, S_H | 41.26% (VOUT 1.977 V) | 26.69% (1.978 V) | 130 s |
| rect20k, fast_hot, 650 mV, S_H | 53.14% (VOUT 1.381 V) | 25.06% | 132 s |
| rect20k, slow_cold, 450 mV, S_L (shunts off) | 36.35% (VOUT 0.697 V) | 39.38% | 499 s |

The output and TAP hardly move in S_H (TAP 0.635 V at 800 mV, typical, in both runs), so the switched-out banks were taking about half the port's power without adding to the output. In S_L the off shunts cost 3.0 points at slow_cold, 450 mV, leaving 1.35 points of margin there. The stress bench at 900 mV, fast_hot, 20 kOhm class, with the same shunts gave no figure: its measurement refused the run because the step back to full amplitude did not leave from S_M, so the shunts change the states that the control takes at a fixed source. In that run the ideal drive turned bank 3's shunt on at 0.89 us, while the bank 3 switch gate fell under 0.3 V only at 1.18 us, and at 1.23 us both port lines dipped to -0.41 to -0.48 V, so the shunt's gate saw 1.78 V to its line. A built shunt therefore needs a gate that rises only after the switch gate has fallen (for example driven from the switch gate's complement, not from EN), a check of the line's negative swing against the shunt's junctions, and thresholds fitted again on the new TAP steps at a fixed source. Until then efficiency_20k stood in `signoff/pending` with these figures.

**Line shunts built.** The shunts are now part of the core (300 and 500 um as probed, in the plain substrate under each bank's first row, drawn in `layout/core.tcl`), with their gates on two new core pins SH2 and SH3. Their first driver in the control gave each gate a current-limited rise after its enable fell and a fast pull-down as the enable rose again, so a shunt's gate passes 0.3 V 0.07 to 0.52 us after its switch's gates have (control bench, three corners) and goes off before the switch turns on (design notes, section Bank switches). The settled starts of the macro benches hold the shunt gates with the switch gates, since a shunt that starts at zero in S_H is still off at the end of a short run: the first schematic run at 800 mV, typical, read 41.85% with SH3 at 0.28 V at its end. Single `signoff sim` runs of commit f39a203 and later, outside CI:

| point | schematic, no shunts (CI run of a commit not in main's history) | schematic, shunts | extracted, no shunts | extracted, shunts | CPU, extracted with shunts |
|---|---|---|---|---|---|
| rect20k, typical, 800 mV, S_H | 41.32% | 59.41% | 27.10% | 53.09% (VOUT 1.798 V) | 197 s |
| rect20k, fast_hot, 900 mV, S_H | 35.87% | 44.16% | 26.69% | 41.08% | 191 s |
| rect20k, fast_hot, 650 mV, S_H | 36.73% | 57.44% | 25.06% | 52.82% | 202 s |
| rect20k, slow_cold, 450 mV, S_L | 41.43% | 39.56% | 39.38% | 35.98% (VOUT 0.697 V) | 946 s |
| rect20k, slow_cold, 500 mV, S_L | 57.9% | | | 52.11% (VOUT 1.125 V) | 913 s |
| rect5k, typical, 700 mV | 63.87% | 69.59% | | | |
| rect5k, fast_hot, 700 mV | 47.7% | | | 52.38% | 213 s |

The ramp at typical in the 20 kOhm class on the extracted core with the shunts gives 4 state changes, no chatter and one cascade (1209 CPU s), and the stress bench at 900 mV, fast_hot, gives 1.5038 V of oxide voltage in the 20 kOhm class (schematic, on the shunt drivers' inputs, which sit on the enables that the start pushes above VDD, as under oxide_stress) and 1.4954 V in the 5 kOhm class (extracted). The slow_cold runs shared the machine with up to 15 other runs, so their CPU is high.

In S_L the shunts are off and cost about 3 points at 450 mV, slow_cold (39.38% to 35.98% on the macro, extracted). The core's own S_L row then misses at slow_cold (33.21% against 35.99% before, `signoff run signoff/core.toml` on the drawn shunts, outside CI), and with it the planted layout fault that this row catches can no longer be judged. On the schematic core bench at 450 mV, slow_cold (`make core`, hand edits of copies), the core gives 38.12% without the shunts, 36.67% with them, 36.71% with their gates at -0.4 V, and 36.42% and 36.41% with plain capacitors of about their value to ground or across the lines in their place. So the loss comes from the lines' capacitance, not from the shunts conducting, and a narrower shunt trades it against the S_H gain about in proportion. The shunts are kept, since efficiency_20k is the specification's main row, and the core's S_L row and its fault stand in `signoff/pending`. A second core row, in S_H at 800 mV, checks the drawn shunts: 53.56% (typical), 47.54% (slow_cold) and 47.07% (fast_hot), single `signoff sim` runs, extracted.

**Half-on shunts.** The first shunt driver let each gate rise slowly through its current limit straight into the shunt (1.2 us to 0.3 V and about 5 us to 1 V, typical). In the CI run of da1221f (extracted core) the 600 mV run at typical, which starts from zero, read 36.04% in S_H against 45% for efficiency_600: its window came at 5.9 us, while the gates of the shunts of the banks that had just left were still rising, and a shunt that is half on dissipates what it should short. Every other efficiency point of that run met 35% (lowest 35.98% at 450 mV, slow_cold). The driver now charges a small delay node instead and switches the shunt with two inverters once the node passes half the supply (design notes, section Bank switches), which gave 51.34% at the same point (single `signoff sim` run of commit 39af44d, extracted), the stress bench 1.4827 V at 900 mV, fast_hot, 20 kOhm class (against 1.5038 V), and every one of the 60 mismatch samples of the control bench ran (threshold sigma 2.76 to 4.13 mV). The switching edge first came from vddf and moved bank 2's threshold by 2 to 5 mV, so the drivers got their own filtered rail.

**Delay nodes at a settled start.** The CI run of 35b3fc6, with the switched drivers, read 28.1 to 38.5% at 700 to 900 mV, typical, and 29.3 and 30.1% at 850 and 900 mV, slow_cold, all in S_H, before it was stopped. The settled start held the shunt gates high for a bank that is out but not the drivers' delay nodes, which start at ground, so each shunt gate fell back when the hold ended and came on again only 1.6 to 2.5 us later, after the runs' windows near 1.3 us. The start now holds the delay nodes as well, which gave 53.38% at 800 mV and 56.43% at 700 mV, typical, and 43.30% at 900 mV, slow_cold (single `signoff sim` runs of commit 2c9d279, extracted).

**Model bench core points.** With the shunts, the model bench's core point in S_M at 600 mV read 53.4% after 0.6 us, quiet but not settled, 48.2% after 1.2 us, drifting 0.55% over its window, and 58.0% and 57.9% after 2 and 3 us (typical, hand runs of the bench's deck), because a bank that is out settles over 1 to 2 us behind its shunt. The point in S_H at 800 mV drifted 0.27% after 0.6 us and stopped the bench in the CI run of da1221f. The core points now run 2 us, and the bench gives 3.83 points at 600 mV (single run of commit c56b609).

**Switch legs' middle rows far from a p+ tap (LU.b).** The switch legs had p+ taps only below and above their rows of fingers, so the middle of bank 3's six rows lay about 22 um from both and the middle of bank 2's centre row just over 20 um, against the kit's 20 um from each part of N+ Activ to a p+ tap: six places in the core's GDS (commit 26b9bfe), found by a part-by-part reading of the rule outside signoff. The kit's KLayout deck (run_drc.py, as signoff's drc runs it) reported none, because it passes a merged N+ Activ shape that touches the 20 um zone anywhere. Fix (commit d0236fa): a third row of p+ taps in each leg, between the third and fourth rows, joined by a Metal1 strap (layout note, section A switch leg). A KLayout region script run by hand on the core's GDS (N+ Activ outside NWell less the p+ taps grown by 20 um) found the six places before the fix and none after, none at 12 um either; that script is not in the repository or in CI. The extracted core's efficiency moved by 0.08 point or less (CI run of d0236fa against that of 878f0a5, extracted core).

## Efficiency at 450 mV, slow_cold, from power-up

**Settled start above the settled value.** rect20k read 35.98% at 450 mV, slow_cold (CI run of da1221f, extracted core), the thinnest point of efficiency_20k. Started from zero as a tag powers up (VDD ramped over 1 us, RST_N released at 2 us, the port levelled from 3 us on) and held until its efficiency moved by less than 0.1 point per us, the same macro settled at 33.98% after 28.5 us (single `signoff sim` run of the power-up deck on the circuit of commit 73ed5a8, extracted core). The settled start's estimates are fitted at typical, and at this corner they put VOUT near 1.08 V where it settles at 0.68 V, so the run's window passed the quiet rule while the slow nodes still moved. The core alone gives 33.21% at the same point (core_efficiency_sl), so the core had no margin there: the off line shunts load the bank lines, whose reactive current flows through the series switches, and those take about a quarter of the port power at this corner. The rect20k run at that point now starts from zero and waits for the efficiency to settle (design notes, section Bench drive), and the own row efficiency_start holds it to 35%.

**Forward-biased switch wells.** Each switch well takes its DC from WB through 220 kOhm, and WB was a tenth of VDD, a little under the lines' DC level, so the wells gave the switches no help. With WB at half of VDD each well sits about 0.35 V above its channel at 450 mV, which lowers the switch threshold at slow_cold without turning the junctions on. On the extracted core alone (hand runs of the core_ext deck of this session with one change each, outside CI):

| change | S_L, 450 mV, slow_cold | S_H, 900 mV, slow_cold | S_H, 900 mV, fast_hot |
|---|---|---|---|
| none (WB 0.1 VDD) | 33.21% | 44.26% | 42.29% |
| WB 0.3 VDD | 34.28% | 43.16% | 40.97% |
| WB 0.5 VDD | 35.39% | 41.03% | 40.48% |
| WB 0.6 VDD | 35.78% | 39.35% | 40.38% |
| WB 0.7 and 0.8 VDD | 35.49% and 35.07%, VOUT falls as the junctions conduct | | |
| switches 1.33 times wider (fingers and leg wiring scaled) | 35.80% | 35.88% | 39.25% |
| line shunts half as wide | 34.07% | 38.02% | 39.14% |

Wider switches and narrower shunts each buy S_L with S_H, where an off leg's capacitance drives its bank, and a well that is out loses through its junctions when WB is high, so WB takes 2 to 5 points of S_H as well. We took half of VDD, which keeps S_H above 40% at 900 mV in the core bench. WB comes from a 13 MOhm divider, though, and at half of VDD its 3.3 MOhm would charge the four wells' bootstraps (about 40 pF) over about 170 us. From zero the macro then read 34.22% after 29 us. A 50 pF MIM from the control's rail to WB lets WB rise with VDD at once (about 0.59 V at 1.08 V, returning to 0.54 V over that time), and the macro from zero gives 36.42% after 31 us (hand runs of the power-up deck, same circuit otherwise; 36.95% with WB at 0.6 VDD and 75 pF). The capacitor adds 33,300 um^2 of MIM to the control, which is not drawn yet.

**Model agreement with the forward-biased wells.** The first model bench run with WB at half of VDD gave 5.03 points at 600 mV, typical, against the specification's 5 (`make model-params` on the working copy of commit 27c16e3), because its core point in S_H read 51.70% after 2 us while the off wells still settled through their 220 kOhm (52.74% at 6 us and 53.67% at 12 us, hand runs of the bench's deck). The core points now run 6 us, which gives 3.99 points (single run of commit bf7e70a). WB at 0.4 VDD was tried as well: 34.86% for the core alone at 450 mV, slow_cold, and a timestep too small at node range in the model bench's control run in the 5 kOhm class, so it was not kept.

# First cut

The notes below were made while the first cut was built, from single runs outside CI. Core bench figures there come from the first cut's `benches/core.sp`.

## Rectifier core

**Low efficiency at low amplitude.** With the widths of the adjustable rectifier in W. D. Padilha's dissertation "Proposal of an adjustable rectifier for wireless power transfer and a simulation-based design methodology for differential-drive rectifiers" (in Portuguese, Federal University of Santa Maria, 2022), chapter 5, the core gave 21% at 450 mV in S_L and 27% at 600 mV in S_H (typical, core bench). The kit's lv devices have a threshold near 0.45 V and a stage's gate drive is about the differential amplitude, so they work below threshold there. Every bank was widened about 2.5 times (bank 3 now Wp 120 um and Wn 60 um a device), which gives 48.3% at 450 mV in S_L (a 6 us run of the core bench at typical, made after the CI run of fc16cd0) and 56% at 600 mV in S_H. Wp = 2 Wn gave the most current for the total width of the ratios tried (1, 1.5, 2).

**Switch loss.** The bank's reactive current through a 150 um switch cost 14 points in S_L at 600 mV. The switches are 500 um (bank 2) and 1500 um (bank 3). At 450 mV the bank 3 switch still takes 5.8% of the port power, and a 3000 um switch gained only 0.2 points.

**Output at 500 mV, slow_cold, out of reach so far.** The slow devices at 0 C need more gate drive than 0.5 V differential gives. Three attempts in S_L at 500 mV (core bench, schematic): the widened design gives 0.53 V (0.57 V after 10 us), bank 3 doubled with a 3000 um switch and 20 pF coupling gives 0.72 V, and five stages give 0.54 V. A single-stage estimate puts 1.0 V at about five times today's bank 3, before the switch loss. The row stays open.

**Switch gate-to-well oxide, 1.53 to 1.59 V at 900 mV, fast_hot, in S_L.** (1.53 V on the bank 2 switch in the macro's stress bench, 1.59 V on the core bench.) The gate sits at VDD and the well at GND, and the well follows the channel's RF only in part because its junction to the NWell ring loads it. Feeding the well resistor from the bank-side channel gave 1.52 V, because the peak comes at start-up while the channel's DC level is still near 0, and feeding the NWell ring through a resistor stopped the simulation on a timestep too small. A gate drive below VDD or a well level above GND is needed. The row stays open.

**Switched-off bank takes RF.** With gate and well both following the channel, the switched-off bank 3 still takes 3.5% of the port power in S_M at 600 mV.

**Port rise at a fixed source.** The widened banks bring 3.9 pF to the port in S_L, so with the plan's 2 pF Cport the port rose 34 to 53% at a fixed source when bank 3 left. Cport is now 4 pF, and the ramp bench still sees 27 to 34%, because the series coil resonance makes the port amplitude follow the port reactance. Bank 2 then leaves during the hold. The loop_stability row stays open.

## Control

**Timestep too small in the control bench.** ngspice stopped at 0.2 us because the steps of the seeded disturbance fell on the corners of the TAP ramp's PWL. The disturbance now starts at 13 ns, off the ramp's corners.

**Singular matrix at the operating point, slow_cold, 5 kOhm class.** The kit's rhigh model left the divider's middle nodes without a DC path during a trigger flip. The bench sets `rshunt=1e12` and keeps gear integration with reltol 1e-4.

**Supply current of 3.4 uA at fast_hot.** A PMOS starver with its gate at the rail leaves saturation while the trigger's internal node is near VDD, so that node drifted down over about 1 us and the output inverter, the mux and the logic conducted during the drift. The output inverter's pull-up is now starved too, so Y stays low until the node is near ground (2.25 uA at fast_hot afterwards).

**Lost regeneration in the first trigger design.** A six-transistor Schmitt trigger with a starved feedback leg did not regenerate until its node fell to about 0.45 V, and with an unstarved feedback device it worked but spread widely over the corners. The trigger now makes its hysteresis by switching a second starve leg in and out.

**Apparent hysteresis from the sense filter.** With 0.1 pF at each divider tap the ladder had a pole near 180 ns, which added about 8 mV of lag on the bench ramp. The tap capacitors are 25 fF.

**Thresholds read on the disturbance.** Reading TAP at the instant of an enable edge picked up the 5 mV disturbance. The measurement takes the mean of TAP over 0.5 us centred on the edge.

**Hysteresis below the TAP step at a levelled port.** The first cut had about 10% hysteresis at TAP (38 mV for bank 3, 56 mV for bank 2 in the 20 kOhm class). At a fixed port amplitude TAP falls by 40 to 110 mV when a bank leaves, because the remaining banks carry the load, so under the levelling servo the 5 kOhm class toggled between S_L and S_M with a period of about 600 ns at 700 mV. The switched starve leg is now 0.8/60 um against 0.3/60 um for the held leg, which gives about 21% hysteresis at every threshold, and the thresholds were moved to the crossovers of the per-state efficiency curves (see the design notes).

## Drive and measurement

**`pi` in a parameter.** ngspice's `.param` has no `pi`, so the coil resistance is written with 6.283185307e9.

**`stop when` on an unsaved vector.** The condition's vector must be in the `save` list, otherwise the run never stops early.

**`tstop` in the control section.** A parameter reaches `.control` only through `.csparam`.

**Ramp ended inside a hold.** The last hold was cut short by the end of the ramp, so a change in it could not be seen. The ramp now ends only when no hold is running.

**Ground as a stress node.** A device pair with a terminal on ground produced `v(0)`, which ngspice does not know. Ground is skipped in the pair list, and the second ngspice run's stderr is read apart from the printed numbers.

**Lowercased include paths.** The netlist flattener lowercased the paths of included files, so a file with capitals in its name was not found. Paths keep their case.

**Window took the first sample of the next phase.** The efficiency windows now end at the last sample of their own phase.

**Detector factor depends on the step.** The servo's peak detector reads 0.989 to 0.993 of the peak depending on the time step. It is set to the midpoint, which leaves about 0.2% of error in the servo's own estimate. The printed amplitude is measured from the waveform, not from the detector.

**A drift test on the last window alone.** The first window rule accepted a turning point of VOUT, and a quiet spell of an oscillating control, because one 20 ns window can have little drift there. A window now counts only when every 20 ns window in the 100 ns before it is under the drift limit, the servo gain moves less than 0.1% over that span, and the bank state holds to the end of the phase.

**MIM capacitors over the kit's largest device.** The core's schematic held single MIMs of 81.6, 89 and 115 um a side, and the kit's rule MIM.g allows 5625 um^2 a device. The output capacitor and the coupling capacitors of banks 2 and 3 are now two or three equal pieces in parallel (m=2 or m=3 of 81.6 x 40.8, 89 x 44.5 and 115 x 38.33 um), in the schematic and the layout alike. The switches' 82 and 100 um well capacitors had the same problem and are now two pieces of 41 x 82 and 50 x 100 um.

**nBuLay from a wide NWell.** The kit's deck adds nBuLay under every NWell wider than about 3 um, so the PMOS well above a stage's isolated p-well got nBuLay of its own, 1.4 um from the drawn nBuLay, which NBL.b refuses. The drawn nBuLay now runs on under the PMOS well.

**MIM area over the recommended chip total.** With the switches drawn, the core held 176680 um^2 of MIM, and the kit's recommended rule MIM.gR allows 174800 um^2 a chip. The coupling pieces of bank 3 are now 115 x 37.3 um instead of 115 x 38.33 um (19.3 instead of 19.8 pF a capacitor), which leaves 174548 um^2 and keeps the stage's divider at 0.95.

**Extracted core too slow to simulate.** Magic extracts every finger as a device of its own, so the extracted core held 2882 transistors against 58 instances in the schematic, and one core bench run at a corner took over 10 CPU minutes without finishing, where the schematic takes about 100 s. The netlist that the core's row simulates now merges the fingers of each device into one instance with m set to their count, keeping the total junction areas (scripts/merge_fingers.tcl), and a run takes about 100 s again.

**Floating rhigh bodies in the extraction.** Reading the GDS, Magic gives each rhigh body a net that touches only wire capacitors. The operating point of the extracted core was then singular (gmin and source stepping failed), the run started far from its settled state, and slow_cold gave 27.8% instead of the schematic's 38.1%. These nets are now tied to ground through 1e15 Ohm, as signoff's own extraction ties them.

**Stage nodes loaded by the finger wiring.** With the floating nets tied, the extracted core still gave 34.5% at slow_cold. A bank 3 stage node carried 246 fF of wire capacitance, 148 fF of it to its own rails, where the schematic estimated 20 fF. About 60 fF came from the Metal2 over each source and drain contact running beside the next column. Removing the node-to-rail capacitors alone from the netlist gave 38.4%, and 1.3% more port amplitude gave 37.0%, so the node capacitance cost amplitude through the coupling divider. Via1 now covers only the fifth of each contact at the end where its column leaves, which takes the node to 182 fF and slow_cold to 36.0%.

