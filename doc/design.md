# Design notes

## Rectifier chain

Every bank is a chain of four differential-drive stages. A stage holds two cross-coupled NMOS from its RF nodes to its low rail and two cross-coupled PMOS from its RF nodes to its high rail, so each transistor is driven by the full differential swing and no gate sees the chain's DC level. The NMOS of every stage sit in an isolated p-well (nBuLay under an NWell ring, modelled with the kit's isolbox) whose bulk is the stage's low rail. The PMOS share that NWell ring, which sits on the stage's high rail. Stage 1 is DC-coupled to the bank's RF lines, and stages 2 to 4 take RF through cap_cmim coupling capacitors of about 20 times the stage's node capacitance, so the divider keeps 95% of the amplitude.

| bank | Wp a device | Wn a device | coupling capacitors | switch a leg |
|---|---|---|---|---|
| 1 | 30 um (6 x 5 um) | 15 um (3 x 5 um) | 2.5 pF | none, always in |
| 2 | 50 um (10 x 5 um) | 25 um (5 x 5 um) | 4 pF | 500 um (100 x 5 um) |
| 3 | 120 um (24 x 5 um) | 60 um (12 x 5 um) | 10 pF | 1500 um (300 x 5 um) |

All devices are sg13_lv MOS at L = 0.13 um. The widths are about 2.5 times those of the reference design, because at 450 mV the first-cut widths gave 21% at typical and these give 48.3% in S_L (core bench, ideal drive at the port). The 21% comes from a single run outside CI while the first cut was built, and the 48.3% from a 6 us run of the core bench at typical with every bank in, made outside CI after the CI run of fc16cd0, whose VOUT drift over the last window was 0.0003%.

The inner rails (V1, V2, V3) and VOUT of the three banks are joined. A switched-out bank's stages then always sit between two adjacent rails of the working chain. With separate rails, a switched-out bank's coupling capacitors hold its inner rails while bank 1 drives VOUT up after a fast input step (fast_hot, 550 to 900 mV), and its last stage, a cross-coupled latch without RF, would see 1.5 V or more. V1 is also the sensed node (TAP).

The core also holds the port capacitor Cport (4 pF, two cap_cmim halves in opposite sense) and the output capacitor (10 pF cap_cmim). Cport takes a fixed share of the port capacitance, which is 5.9 pF in S_L (the same 6 us core-bench run) and about 4.6 pF in S_H (core bench, a single run outside CI while the first cut was built). Every estimated wire load is an explicit capacitor in the SPICE level that owns the wire, with its estimate in the comment.

## Bank switches

Each leg of banks 2 and 3 passes through one series NMOS in its own isolated p-well. The gate is fed from EN and the bulk from GND, each through 207 kOhm of rhigh, so at RF both follow the channel. A 150 fF cap_cmim at the driver end of each gate resistor keeps the RF off the enable line. The NWell rings of the switches sit on VOUT, the highest DC level in the core.

## Control

TAP is divided down by one rhigh string (1.2 MOhm, 0.8 uA from TAP at 1 V) to four taps, each with a 25 fF cap_cmim against the 2 GHz ripple. Each tap feeds one current-starved Schmitt trigger. All four triggers are the same cell and rise at 0.309 V and fall at 0.243 V on their input at typical (control bench, CI run of fc16cd0), so each tap ratio sets one threshold at TAP and the hysteresis is about 21% of it.

The trigger's input pair is an NMOS of 1/4 um and a PMOS of 1/1 um. Two long PMOS starve it: a held leg of 0.3/60 um and a switched leg of 0.8/60 um that is in only while the output is low, which makes the hysteresis. The starve gates go to the class enable, so the two triggers of the unused load class draw only leakage. The logic is kit cells: RANGE selects the class through two muxes, EN2 = NAND(RST_N, b2) and EN3 = O21AI(b2, b3, RST_N), so EN3 = 1 with EN2 = 0 cannot occur and RST_N low forces S_L.

| class | trigger | rising threshold at TAP | tap ratio |
|---|---|---|---|
| 20 kOhm | bank 3 out | 0.52 V | 0.593 |
| 5 kOhm | bank 3 out | 0.60 V | 0.514 |
| 20 kOhm | bank 2 out | 0.62 V | 0.498 |
| 5 kOhm | bank 2 out | 0.64 V | 0.482 |

The thresholds sit near the crossovers of the per-state efficiency curves at typical. In the 20 kOhm class, S_L and S_M are equal near 590 mV, and S_M and S_H near 700 mV (core bench, ideal drive at the port, single runs outside CI). In the 5 kOhm class, S_L stays the best state up to at least 700 mV, so its thresholds are higher. The hysteresis must exceed the step of TAP when a bank leaves at a fixed port amplitude (40 to 110 mV), or the control toggles under the levelling servo, and about 21% gives at least 28 mV of margin at every threshold at typical.

To move a threshold, compute k = 0.309 V / (new threshold at TAP) and give each segment of the string 405.8 um times the step in k across it, keeping the total. The string runs from TAP through the 20 kOhm bank-3 tap, the 5 kOhm bank-3 tap, the 20 kOhm bank-2 tap and the 5 kOhm bank-2 tap to ground.

## Bench drive

Every macro bench drives the port from a floating 50 Ohm differential source through a coil of 4.26 nH with R = 2 pi f L / 10, split over both legs. The coil resonates with the port's 5.9 pF in S_L at 450 mV, typical. In the efficiency benches a servo levels the port to the target amplitude inside the one transient, so each measurement window is within 1% of it whatever the bank state. The servo detects the port with a leaky peak follower and integrates the error into the source's gain, with a loop time constant of 46 to 74 ns. The amplitude printed for each window is measured on the waveform, as the mean of the per-cycle differential peaks.

An efficiency run starts from zero at the target (rising history), goes to 900 mV until S_H is reached, and returns to the target (falling history). A window of 20 cycles counts only when every 20 ns window in the 100 ns before it has a VOUT drift under 0.05% (20 kOhm) or 0.2% (5 kOhm), the servo gain moves less than 0.1% over that span, and the bank state holds to the end of the phase. Efficiency is the mean of VOUT^2/RL over the mean port power v(RFP) i(RFP) + v(RFN) i(RFN) over the window.

The ramp bench keeps the source fixed after a levelled start at 420 mV, ramps it at 0.3 mV/ns of port amplitude up to 950 mV and back, and holds the source for 1.3 us after any enable edge, so that a loop which would oscillate at a fixed source shows up as a change inside the hold.
