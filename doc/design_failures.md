# Design failures

Each note gives what went wrong while the first cut was built, why, and what was changed. Figures are schematic-level at typical unless a note says otherwise. They come from single runs made outside CI while the first cut was built, on the bench that each note names. Core bench figures come from single runs of `benches/core.sp` (the core alone, driven by an ideal differential sine at the port) made with ngspice outside CI while the first cut was built. No committed configuration or make target runs that deck, so CI does not repeat them.

## Rectifier core

**Low efficiency at low amplitude.** With the reference design's widths the core gave 21% at 450 mV in S_L and 27% at 600 mV in S_H (typical, core bench). The kit's lv devices have a threshold near 0.45 V and a stage's gate drive is about the differential amplitude, so they work below threshold there. Every bank was widened about 2.5 times (bank 3 now Wp 120 um and Wn 60 um a device), which gives 48.3% at 450 mV in S_L (a 6 us run of the core bench at typical, made after the CI run of fc16cd0) and 56% at 600 mV in S_H. Wp = 2 Wn gave the most current for the total width of the ratios tried (1, 1.5, 2).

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
