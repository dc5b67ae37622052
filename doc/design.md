# Design notes

## Rectifier chain

Every bank is a chain of three differential-drive stages. A stage holds two cross-coupled NMOS from its RF nodes to its low rail and two cross-coupled PMOS from its RF nodes to its high rail, so each transistor is driven by the full differential swing and no gate sees the chain's DC level. The NMOS of every stage sit in an isolated p-well (nBuLay under an NWell ring, modelled with the kit's isolbox) whose bulk is the stage's low rail, and the PMOS share that ring on the stage's high rail.

| bank | Wp a device | Wn a device | L | coupling capacitors | switch a leg |
|---|---|---|---|---|---|
| 1 | 30 um | 15 um | 0.2 um | stage 1 DC-coupled, 2.5 pF | none, always in |
| 2 | 160 um | 80 um | 0.2 um | every stage, 11.9 pF | 2000 um |
| 3 | 300 um | 150 um | 0.2 um | every stage, 19.8 pF | 3000 um |

We use L = 0.2 um because the kit's reverse short-channel effect gives the longer device the lower threshold: at ss and 0 C the NMOS falls from 0.49 to 0.43 V and the PMOS from 0.51 to 0.46 V, which is what lets the slow corner rectify 450 mV at all. Three stages beat four there, because a capacitor-coupled stage adds only about 50 mV at 450 mV. The coupling capacitors are about 18 to 20 times the stage's node capacitance, so the divider keeps about 95% of the amplitude.

In banks 2 and 3 the first stage is capacitor-coupled as well. With a DC-coupled first stage, a switched-out bank latched one RF line to GND, and the bootstrapped switch leg on that side then conducted (20% at 900 mV, fast_hot, S_H). The inner rails (TAP, V2) and VOUT of the three banks are joined, so a switched-out bank's stages always sit between two rails of the working chain. TAP, the first-stage output, is the node the control senses.

The core also holds the port capacitor Cport (4 pF, two cap_cmim halves in opposite sense) and the output capacitor (10 pF). The port capacitance is 8.6 to 9.0 pF in S_L, 6.9 to 7.6 pF in S_M and 6.1 to 6.9 pF in S_H (core bench), and the bench coil of 2.94 nH resonates with it in S_L at 450 mV, typical.

## Bank switches

Each leg of banks 2 and 3 passes through one series NMOS (L = 0.13 um) in its own isolated p-well. The gate is fed from EN through 220 kOhm of rhigh, with 150 fF at the driver end, so at RF the gate follows the channel. The well is tied to its own port-side channel terminal by a bootstrap cap_cmim of about eight times its load (10 pF for bank 2, 15 pF for bank 3), so it follows the RF too, and its DC comes from WB through another 220 kOhm. WB is a tenth of the control supply. Gate to well therefore sees VDD less WB plus a small RF residue, 1.205 V at start-up at 900 mV, fast_hot, where the first cut reached 1.53 V. An rhigh of about 110 kOhm across each leg gives a switched-out bank's line a DC path to the port.

The switches are sized against the weak-input banks' reactive current: at 450 mV, slow_cold, the switches still take about a quarter of the port power in S_L, and wider ones load the port with their own wells and bottom plates. Their gate charge is 6.4 pC (bank 2) and 9.0 pC (bank 3) at typical, which sets the return time below.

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

The enable drivers pull down in 27 to 50 ns, and pull up through one shared current limit of about 2.7 uA at typical, so a bank leaves at once as the input grows and returns over its gate charge as the input falls (about 2 us for bank 2 and 3 to 4 us for bank 3). With both drivers sharing the limit, the largest 1 us mean of the control-supply current stays near 2.6 uA at typical. The drivers can only source current, though. When the port's DC level rises with a bank in, as at a start from zero at 900 mV, the switch gates follow it and push their charge back onto EN, which then rises to 1.49 V at fast_hot (signoff sim stress, fast_hot, 20 kOhm class, 900 mV, commit c52a3dc, schematic). A sink on a held enable is still missing. It cannot go to vddf, which has no room to take the charge, so it has to reach the pad supply, and every device on EN then has to stand a few tens of mV above VDD (Design failures, section Corners revision: enable keeper). WB is 0.1 x VDD from ten equal rhigh segments (0.09 uA at typical) with 1.4 pF, and is 0 with VDD absent.

## Bench drive

Every macro bench drives the port from a floating 50 Ohm differential source through a 2.94 nH coil with R = 2 pi f L / 10, split over both legs. In the efficiency benches a servo levels the port to the target amplitude inside the one transient, so each window is within 1% of it whatever the bank state. The printed amplitude is measured on the waveform, as the mean of the per-cycle differential peaks.

An efficiency run starts near its settled state, from estimates that are formulas of vrf and the starting state at the top of each deck (constants fit at typical). For the first 2 ns, clamps through 0.1 S set VOUT, TAP and V2, the port's DC level (through its common mode) and the voltage across every coupling capacitor (each stage node against its own line, midway between its rails for a bank that is in, latched to its rails for a bank that is out). Gentler clamps of 1 mS then hold the switch gates, the enables, the switch wells and WB, the port's DC level and the line of a bank that is out for 700 ns. The control leaves its reset and decides only 0.4 to 0.5 us into the run, so the gates and enables are held at the estimate until 600 ns and then in the state the control has decided. At another corner the estimate's state can be wrong (at slow_cold, 500 mV stays in S_L where typical is in S_M), and the gates are then let go in the control's state rather than returning through the shared pull-up limit. Each of these settles over microseconds on its own (a well through 180 kOhm into 15 pF, the line of a bank that is out through 90 kOhm into up to 60 pF), and the phase 1 window cannot lie under a clamp, since phase 1 counts its quiet time only once every clamp has let go. The servo starts at the source gain of the starting state. The 600 mV run of the 20 kOhm class at typical starts from zero instead, since it also gives the rise time, a row stated at typical; at slow_cold and fast_hot the 600 mV run starts at the estimate like the others. Phase 1 holds vrf until VOUT, the servo gain and the switch gates have been quiet for 150 ns, phase 2 goes to 900 mV until S_H is decided and its gates have settled, and phase 3 returns to vrf. Phase 3 ends as soon as sel2 and sel3 are back in the rising state, because one state at one amplitude has one settled point, and it then shares the rising window. Only a falling history that stays in another state (inside a hysteresis band) gets a window of its own, so no run waits for a slow bank return.

A window is the last 20 cycles of a phase. It counts only when the 100 cycles ending there have every 20-cycle window under the drift limit (0.05% of VOUT at 20 kOhm, 0.2% at 5 kOhm, on cycle means), the servo has moved less than 0.1%, the decided state has held, and every switch gate has settled in that state: within 5% of VDD of ground for a bank that is out, and above 75% of VDD for a bank that is in. The looser side is there because a gate that is in returns through the shared pull-up limit over microseconds, and the drift rule on VOUT then decides whether the window is settled. Efficiency is the mean of VOUT^2/RL over the mean port power v(RFP) i(RFP) + v(RFN) i(RFN). The efficiency benches integrate with the trapezoidal rule at a maximum step of 20 ps and reltol 1e-3, which holds efficiency within 0.2 points of 10 ps runs under either method; gear integration damps the 1 GHz drive, and its damping counts as port power (0.26 points at 15 ps, 0.75 at 20 ps). The phase limits are 6, 3 and 4.5 us: a run whose control changes state after the clamps let go waits for a gate to fall or rise through its 180 kOhm, and the limits only end a run that has not settled by then, whose window the measurement refuses. The servo's detector is a peak follower that charges through 0.05 S into 1 pF, a 20 ps time constant, so that it reads the same fraction of the peak (0.9839) at every step from 10 to 40 ps.

The ramp bench keeps the source fixed after a levelled start at 420 mV and ramps it up to 950 mV and back. We steer the ramp by TAP projected 200 ns ahead along its own slope, which is about where TAP would settle at the present source, and by the lead that the projection adds, which is how far TAP still lags. The ramp runs at up to 1 mV/ns and pauses while the lead exceeds 50 mV. Once the projection comes within 30 mV of the threshold of the next change in the ramp's direction, it runs at up to 0.1 mV/ns and pauses while the lead exceeds 10 mV, until that change comes. The thresholds are the control bench's at each sign-off corner, since they move by more than the band over the corners. TAP is filtered by four 2 ns poles before the slope is taken, because the core leaves up to 100 mV of 1 GHz ripple on it in S_H. After every change of state the ramp holds until the switch gates have made their transition and the lead has stayed under 3 mV for 200 ns. A change against the ramp's direction, or a second change at one threshold, counts as chatter. A second change in the ramp's direction inside one hold is a cascade: at a fixed source bank 3 leaving raises the port, and with it TAP, past bank 2's threshold. It is printed as ramp.cascades and allowed by the loop_stability row. A bank that returns takes its gate charge through the shared pull-up limit, so the holds after the two returns take 3 to 5.4 us and a whole ramp 16 to 19 us. At fast_hot in the 20 kOhm class no bank returns above 420 mV, and that ramp ends at 7 us. The ramp integrates with the trapezoidal rule at a 40 ps step, since it reads state changes and TAP rather than efficiency; at typical and slow_cold it gives the same changes and thresholds within 0.8 mV of gear integration at 20 ps.
