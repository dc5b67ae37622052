Design review of the plan
=========================

Before any design work, readers who had no part in the plan worked concrete
cases through it, from the specification and the plan alone. Each row below is
a case that broke the plan, the fix that the plan now carries, and the run that
covers it. The last column gives what the first cut measured there, at the
schematic level, with the run that made it. A CI run here is the CI run of
fc16cd0, whose reports hold every figure quoted from it. Figures marked core
bench come from single runs of the core alone (benches/core.sp, driven by an
ideal differential sine at the port) made with ngspice outside CI while the
first cut was built. No committed configuration runs that deck, so CI does not
repeat them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - first cut
   * - R1
     - A bank-3 stage presents about 0.4 pF on each RF node, so with the coil tuned in S_L a bank leaving at a fixed source lowers the port by 13 to 15%, the TAP falls back, and the control oscillates
     - serious
     - Fixed port capacitor Cport, coil tuned in S_L at 450 mV, typical, hysteresis sized from the TAP step
     - ramp bench, every corner, both classes (rows function_ramp and loop_stability)
     - At a fixed source the port rose 27 to 34% when bank 3 left and 10 to 14% when bank 2 left, so it never fell, and TAP rose 71 to 130 mV and 38 to 97 mV, but bank 2 then left during the hold: chatter 2 at every corner and class (ramp, CI run of fc16cd0). Cport was raised from 2 to 4 pF; the row stays open
   * - R2
     - 900 mV, fast_hot, S_L at start and under RST_N low: a switch gate follows the RF while its bulk sits on the substrate, so gate to bulk reaches 1.77 V
     - serious
     - Each switch NMOS in its own isolated p-well whose bulk follows the channel through a resistor, like the gate
     - stress bench, both classes (rows oxide_stress and drain_stress)
     - Bank 2 switch gate to well 1.53 V in S_L under reset at 900 mV, fast_hot, both classes (stress, CI run): the well follows the RF only in part. Open
   * - R3
     - 500 mV, 20 kOhm, slow_cold: 2 pF coupling capacitors against 0.39 pF per bank-3 stage node give a divider of 0.84, so VOUT falls to about 0.75 V
     - serious
     - Coupling capacitors of about 20 times the stage node (2.5, 4 and 10 pF as built), N = 5 as the fallback
     - rect20k at 500 mV, every corner (row output_500)
     - Simulated dividers 0.954, 0.954 and 0.957 (core bench). Output at 500 mV: 1.43 V typical, 1.46 V fast_hot (rect20k, CI run); slow_cold 0.57 V on the core bench, open
   * - R4
     - Inside a hysteresis band the rising and falling windows are in different states, so one source setting cannot level both to 1%
     - serious
     - Levelling servo in the bench's source, inside the one transient
     - rect20k and rect5k print the amplitude of each window; tests of the per-cycle peak measurement in tests/rect_measure.test
     - Every window within 0.15% of its target, for example 600.2 and 599.7 mV at 600 mV, typical (rect20k, CI run)
   * - R5
     - A window accepted at 0.5% VOUT drift reads 2 to 4.6 points off, because charge still flows into the capacitors
     - serious
     - Drift of the 1 ns means under 0.05% (20 kOhm) or 0.2% (5 kOhm) across the window, and for the 100 ns before it
     - rect20k and rect5k print each window's drift; a known exponential in tests/rect_measure.test
     - Windows accepted at drifts of at most 0.05%; slow_cold runs at 500 and 550 mV (4 and 2.2 us phases) and 650 mV did not settle and give no figure, and the one at 450 mV stopped on a timestep too small (CI run)
   * - R6
     - The plan's own run costs exceed the 30 minute CI aim
     - serious
     - Short efficiency runs, faults aimed at short benches
     - The run records give the CPU time of each bench and the CI wall time
     - Efficiency runs take 8 to 15 CPU minutes, not 3, and CI took 64 minutes (Run records)
   * - R7
     - A 20 kOhm gate resistor carries the gate's RF swing, about 6% of the port power at 450 mV
     - minor
     - Gate and bulk resistors of 207 kOhm rhigh, with a cap_cmim at the driver end
     - rect20k at 450 mV; resistor comment in the switch schematics
     - 207 kOhm rhigh; at 450 mV the bank 3 switch takes 5.8% of the port power, mostly channel loss (core bench)
   * - R8
     - A hysteresis of twice the TAP step keeps S_H on a falling input down to about 600 mV
     - minor
     - Hysteresis of the TAP step plus margin; the falling window at 600 mV is judged in whatever state the control holds
     - rect20k falling window at 600 mV (row efficiency_600)
     - Falling window at 600 mV in S_M, 71.2%; rising 66.6% (rect20k, typical, CI run)
   * - R9
     - The 5 kOhm class has about twice the TAP step and nothing ramped it
     - minor
     - The ramp bench runs in both classes
     - row loop_stability at range_5k = 1
     - 5 kOhm class ramped at every corner: chatter 2, as in the 20 kOhm class (CI run)
   * - R10
     - S_H at 900 mV: banks 2 and 3 stay on VOUT as latched stacks with unbudgeted leakage
     - minor
     - The stress bench prints the largest voltage between adjacent rails
     - stress bench figure stage_max_v; efficiency_20k at 900 mV, fast_hot
     - Largest adjacent-rail voltage 0.80 V (20 kOhm) and 0.78 V (5 kOhm) at 900 mV, fast_hot (stress, CI run); leakage of the switched-out banks not measured yet
   * - R11
     - Each active trigger draws its starve current continuously, since its input sits between the rails
     - minor
     - Budget corrected; the other class's triggers are starved off
     - row control_current
     - Steady control current under 0.8 uA; the 1 us peak is 4.1 uA at typical because it includes the switch gate charge (control bench, CI run). Open
   * - R12
     - RF couples through each gate resistor onto its enable driver, already at the 1.32 V limit at fast_hot
     - minor
     - The driver-end capacitor of R7; the stress bench covers the control's devices too
     - rows oxide_stress and drain_stress
     - 1.43 V drain to source in the control (the o21ai driving EN3, and a trigger output stage) at 900 mV, fast_hot (stress, CI run). Open
   * - S1
     - Fast_hot, 20 kOhm, settled at 550 mV in S_M, input steps to 900 mV: bank 1 takes VOUT to about 3 V within a microsecond while bank 3's coupling capacitors hold its inner rails, so its last stage sees 1.5 to 1.7 V
     - serious
     - Inner rails of banks 2 and 3 joined to those of bank 1, so a switched-out stage follows them
     - stress bench, which steps from S_M to 900 mV with RST_N high after its reset phase (rows oxide_stress, drain_stress; figure stage_max_v)
     - Rails joined; largest adjacent-rail voltage over the whole run, including the step from S_M to 900 mV, is 0.80 V at fast_hot (stress, CI run)
   * - S2
     - A ramp of 2.5 us each way lets the TAP dip only about 20 mV after a bank leaves, so a loop that oscillates at a fixed source reads as stable
     - serious
     - After every state change the ramp holds the source for 1.3 us, and any change in the hold counts as chatter
     - ramp bench (row loop_stability; figure tap_tau_ns)
     - Hold of 1.3 us against a measured TAP time constant of 256 ns at typical (five time constants) but up to 419 ns at slow_cold (three); chatter 2 at every corner, open (ramp, CI run)

   * - C1
     - rect20k, typical, 600 mV: the rising window was taken while the bank 3 switch gate was still falling through its 1 us RC, so 66.6% was read where the settled state gives about 71%, and rise_us was taken against 1.993 V instead of 1.797 V
     - serious
     - A window counts only when the switch gates have settled and VOUT holds the drift limit to the end of its phase; rise_us against the settled value
     - test with a trace whose enables settle before the gates (tests/rect_measure.test); rect20k at every corner
     - The 600 mV run reads 55.2% in S_H with its window after the bank 2 and bank 3 gates have settled, and rise_us 0.286 us against the settled 1.138 V (rect20k, typical, CI run of 2740645). The test case with enables settling before the gate refuses that window (rect-gate cases in tests/rect_measure.test)
   * - C2
     - rect20k, slow_cold: 4.2% and 0.158 V at 450 mV, 20.9 to 27.9% and 0.55 to 0.62 V at 500 mV, because sg13_lv at L = 0.13 um has a threshold of 0.49 V (NMOS) and 0.51 V (PMOS) at ss, 0 C
     - serious
     - Three stages a bank, L = 0.2 um in the weak-input banks, wider bank 3
     - rows efficiency_20k and output_500 at slow_cold
     - The core alone gives 35.2% at 450 mV (37.9% after 5 us) and 1.143 V at 500 mV in S_L at slow_cold (core bench, runs outside CI). The macro gives 41.2% at 450 mV, 57.6% and 1.144 V at 500 mV, and at least 41.2% at every amplitude at slow_cold, once its runs start near their settled state and its phases last long enough for a late switch gate (rect20k, slow_cold, CI run of 2740645). Met at slow_cold
   * - C3
     - stress, fast_hot, 900 mV: switch gate to well 1.53 V under reset and 1.41 to 1.46 V in S_M, because the gate follows the channel fully and the well only 51%
     - serious
     - Bootstrap capacitor from each well to its own channel terminal, well resistors returned to WB (about a tenth of VDD)
     - row oxide_stress in both classes, with a fast step and RST_N high
     - Gate to well 1.205 V at start-up and at most 1.225 V on any switch device (core bench, fast_hot, 900 mV, runs outside CI). The macro's stress bench reads 1.4915 V (20 kOhm) and 1.487 V (5 kOhm), from the enables pushed above VDD at start-up (stress, CI run of 2740645). Open
   * - C4
     - stress, fast_hot: 1.43 V drain to source on the o21ai's floating series node and on a starved-off trigger's output
     - serious
     - No floating node in the control, slow logic edges
     - row drain_stress; the stress measurement prints its ten worst devices
     - Every control device at or under 1.312 V at fast_hot (control bench, both classes, a run outside CI); in the macro 1.4915 V on the enable driver's pull-down at start-up, with the ten worst devices printed (stress, CI run of 2740645). Open
   * - C5
     - control, typical: 4.1 uA in the 1 us window from about 5 pC of switch-gate charge
     - serious
     - One current limit of about 3 uA shared by both enable pull-ups, strong pull-downs; a falling history ends once the control is back in the rising state
     - row control_current; control figures idd_quiet_ua and the charge per return
     - 2.59 uA at most at typical in both classes, quiet current 0.32 to 0.35 uA, 7.3 to 7.4 pC per return of bank 2 and 8.5 to 9.7 pC per return of bank 3 (control, CI run of 2740645). Met
   * - C6
     - ramp, 5 kOhm class, typical: bank 3 leaving raises TAP above the bank-2 threshold, so bank 2 follows in the same hold (a cascade, not an oscillation)
     - minor
     - chatter counted by its row's definition, cascades printed, thresholds spaced by the TAP step, the ramp slowed near each threshold
     - ramp bench, rows loop_stability and function_ramp; figure cascades
     - Chatter 0 in all six runs, with one cascade at fast_hot and one at slow_cold in the 20 kOhm class and none in the 5 kOhm class; 4 changes at typical, 20 kOhm (row function_ramp), and at every other corner and class but fast_hot, 20 kOhm, where no bank returns above 420 mV (ramp, CI run of 2740645). Every run still notes one to four holds shorter than five of the TAP time constants it reads (777 to 3219 ns, the worst of each run). Met
   * - C7
     - control, 30 samples, 5 kOhm class: sample 17 stopped on a timestep too small in a switch well's isolation diode, so the four sigma rows had no figure
     - serious
     - The cause mended, every sample and seed kept
     - the four sigma rows, 60 samples
     - All 60 samples ran to their figures; threshold sigma 2.99 to 4.12 mV (control, 30 samples a class, CI run of 2740645). Met
   * - C8
     - tests: the runner exits 0 when a test file crashes outside a test; several measurement paths untested
     - serious
     - The runner fails on an errored file or when no test ran; the missing cases added
     - make test
     - tests/all.tcl exits 1 when a file stops with an error or no test ran (checked on a copy with a planted error and on an empty folder); 109 tests pass, with the listed cases added (CI run of 2740645)
   * - C9
     - run cost: 8 to 15 CPU minutes an efficiency run, 64 minutes of CI
     - serious
     - Larger time step where it holds, runs that start near settled, early end of the falling history
     - the run records: CPU of each bench and CI wall time
     - Efficiency runs of 136 to 205 CPU s in S_H and 365 to 1106 s where a gate leaves or returns late, ramp runs of 546 to 1398 s, CI 3511 s against the aim of 1800 s (run records, CI run of 2740645). The step and method were measured again: trapezoidal integration at 20 ps (efficiency) and 40 ps (ramp) replaced gear at 15 and 20 ps. Open
   * - C10
     - VDD absent, 500 mV, slow_cold: every switch is off and bank 1 alone gives well under 0.4 V
     - minor
     - The datasheet states the unpowered output at each corner
     - not covered yet: the datasheet is not written
     - Not measured yet; the datasheet and its unpowered output come with the model. With VDD absent the bank 2 switch also sees 1.32 to 1.37 V at slow_cold (core bench variants), listed in signoff/pending
   * - C11
     - documents: a pending reason citing another row's attempts, core-bench figures from a deck that no target runs, a thesis cited as the reference design
     - minor
     - Reasons name their own attempts, `make core` runs the core bench, citations by title and section
     - reading signoff/pending and doc/
     - Reasons in signoff/pending name the attempts on their own row, ``make core`` runs the core bench, the dissertation is cited by title in the design failures note
   * - C12
     - slow_cold, 450 mV, S_L with the wider weak-input bank: its reactive current through a 1500 um switch takes a probe chain from 51.9% to 32.2%
     - serious
     - Switch width, gate charge, return time and bank capacitance chosen together
     - row efficiency_20k at 450 mV, slow_cold
     - The switches take about a quarter of the port power at 450 mV, slow_cold, S_L (a probe copy of the core with current senses, outside the project); with 2000 and 3000 um switches the macro gives 41.2% there (rect20k, CI run of 2740645). Met
   * - C13
     - documents: the control's own current, typical return times and STATE read as the macro's, unlike the VDD pin, slow_cold returns and STATE while a bank moves
     - minor
     - Documents name each figure's scope
     - documents only, no run
     - Not measured
   * - C14
     - 450 mV, slow_cold, from power-up settles at 33.98%, where the settled start read 35.98%
     - serious
     - Switch wells forward-biased (WB at half of VDD, 50 pF to vddf); that point runs from power-up
     - rows efficiency_start, efficiency_20k
     - 36.31% (CI run of d0236fa)
   * - C15
     - model_agreement read 5.03 points with WB at half of VDD, its S_H core point taken after 2 us while the off wells still settled
     - serious
     - Core points run 6 us, so the row now compares a more settled point
     - row model_agreement
     - 3.99 points (CI run of d0236fa)

Cases R1 to R12 come from the review of the plan. S1 and S2 come from a second reading of the plan and the specification, in which nothing was simulated; both held for the plan, and the runs above show what the first cut does there. Cases C1 to C12 come from the review of the first cut, which reran its benches, probed one rectifier chain outside the project and ran the tests against copies with planted slips. Their last column gives what the corners revision measured, with the run that made it.
