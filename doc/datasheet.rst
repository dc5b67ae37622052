plural_harvest datasheet
========================

plural_harvest is an RF-to-DC rectifier macro for IHP SG13G2 that powers the wake-up receiver of a wirelessly powered tag from a 1 GHz differential input. Three banks of cross-coupled differential-drive stages share the RF port and the output. Bank 1 is always in. Banks 2 and 3 are wider, for weak inputs, and reach the port through series NMOS switches. A control of current-starved Schmitt triggers watches the first-stage output (TAP) and takes bank 3 out, then bank 2, as the input grows, so the efficiency holds over a 2:1 range of amplitude. A static RANGE pin picks the threshold set of a 20 kOhm or a 5 kOhm load.

Every macro figure below comes from the CI run of d0236fa (one ``.ci/run`` on a clean clone of that commit), unless its line says otherwise. In that run the macro's benches simulate the core's extracted layout (Magic's extraction with wire capacitance and no wire resistance, without the isolated wells' junctions, see the section Layout) together with the control, its logic and the state buffers at schematic level, so each macro figure is marked extracted. The point 450 mV, slow_cold, is run from power-up and read once its efficiency has settled (see the efficiency table). The core's own figures in the section Layout come from its extracted layout alone, and the section Real-number model gives the model's. The rows of the specification that the macro still misses are marked in the tables and listed in ``signoff/pending``.

Pins
----

=========  =========  ==========================================================================
pin        direction  function
=========  =========  ==========================================================================
RFP, RFN   in         differential RF port, 1 GHz, tuned by an external series coil
VOUT       out        rectified output, to the load and the tag's regulator
VDD        supply     control supply, 1.08 to 1.32 V
GND        supply     ground of the core and the control
RANGE      in         load class: low for 20 kOhm, high for 5 kOhm; static
RST_N      in         low holds both switched banks in (S_L) and resets the triggers
STATE1     out        high while bank 3 is in (buffered EN3)
STATE0     out        high while bank 2 is in (buffered EN2)
=========  =========  ==========================================================================

==========  ===============  =============  ==================
state       banks in         STATE1 STATE0  used for
==========  ===============  =============  ==================
S_L         1, 2 and 3       1 1            weak inputs, and under reset
S_M         1 and 2          0 1            middle inputs
S_H         1                0 0            strong inputs
==========  ===============  =============  ==================

Operating conditions
--------------------

=================================  =========================================================
control supply VDD                 1.08 to 1.32 V
junction temperature               0 to 85 C
RF frequency                       1 GHz
port amplitude                     450 to 900 mV differential peak (400 mV as a stretch aim)
load                               20 kOhm with RANGE low, 5 kOhm with RANGE high
source                             50 Ohm differential, through a coil of Q = 10
=================================  =========================================================

The sign-off corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, worst-case passives) and fast_hot (ff, 1.32 V, 85 C, best-case passives).

Electrical characteristics
--------------------------

Efficiency is the DC output power over the RF power delivered into the port, with the control current and the coil loss left out. Each figure is the lower of the rising history (amplitude from zero) and the falling history (after a visit to 900 mV).

.. figure:: datasheet_efficiency.png

   Efficiency against port amplitude at each corner, 20 kOhm class, CI run of d0236fa (drawn by ``make plots`` from the run's values table). The title says schematic because signoff's table marks the macro's rows by the macro, which has no layout; the core inside it is the extracted one. The dashed line is the specification's 35% from 450 to 900 mV.

Efficiency in the 20 kOhm class (%), extracted core (400 mV is the stretch aim). At 450 mV, slow_cold, the run starts from zero (VDD ramped over 1 us, RST_N released at 2 us, the port levelled from 3 us on) and is read once the efficiency moves by less than 0.1 point per us. At 400 mV, fast_hot, the run gave no figure, because a switch gate was still moving at the end of its falling history.

=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
corner     400    450    500    550    600    650    700    750    800    850    900
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
typ        56.3   62.9   61.3   43.7   48.1   52.6   54.1   53.4   51.6   49.2   46.5
slow_cold  14.2   36.3   54.6   55.6   57.7   44.9   51.6   46.3   46.1   44.7   42.6
fast_hot   none   40.3   46.3   50.4   51.2   50.8   49.4   47.4   45.1   42.8   40.5
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

DC output into 20 kOhm (V), lower of the two histories, from the post-script logs of the same runs (extracted core):

=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
corner     400    450    500    550    600    650    700    750    800    850    900
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
typ        0.81   1.07   1.15   0.88   1.12   1.34   1.51   1.66   1.80   1.92   2.04
slow_cold  0.29   0.68   1.13   1.21   1.45   1.15   1.41   1.62   1.79   1.94   2.07
fast_hot   none   0.71   0.92   1.09   1.24   1.38   1.51   1.63   1.75   1.87   1.98
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The output steps down where a bank leaves, because the remaining banks draw less of the port's power, and in a falling history that stays in S_H (for example 0.88 V at 550 mV, typical, where the rising history gives 1.32 V in S_M). The specification asks for 1.0 V at 500 mV. It is met at typical (1.149 V) and slow_cold (1.125 V) and missed at fast_hot (0.917 V), where the falling history stays in S_H at 500 mV.

================================================  ==========  ===========  ===========  =========================
characteristic                                    typ         slow_cold    fast_hot     specification
================================================  ==========  ===========  ===========  =========================
efficiency, 700 mV, 5 kOhm class                  67.9%       68.1%        52.0%        at least 35%
efficiency, 600 mV, 20 kOhm class                 48.1%                                 at least 45% (typ)
output rise to 90%, from zero, 600 mV, 20 kOhm    0.256 us                              at most 1 us (stretch)
largest oxide or drain-source voltage, 900 mV                              1.485 V      at most 1.32 V, not met
================================================  ==========  ===========  ===========  =========================

The largest oxide and drain-source voltage occurs 35 ns into a start from zero at 900 mV, where the switch gates that are in follow the port's rising DC level and push the enables above VDD. It is not met yet.

Switching thresholds
--------------------

Thresholds at TAP (mV) from the control bench, which ramps TAP slowly up and down with the switch gates and line-shunt gates as load (nominal runs, single ``signoff sim`` runs of commit 27c16e3; schematic control):

=========  =======  ===========  ==========  ===========  ==========  ==============
corner     class    bank 3 out   bank 2 out  bank 2 in    bank 3 in   hysteresis min
=========  =======  ===========  ==========  ===========  ==========  ==============
typ        20 kOhm  401.7        483.1       373.2        306.4       95.3
typ        5 kOhm   462.8        562.0       437.6        355.4       107.4
slow_cold  20 kOhm  442.3        529.4       431.8        352.4       89.9
slow_cold  5 kOhm   506.9        614.1       505.9        409.9       97.1
fast_hot   20 kOhm  340.4        411.3       283.7        232.6       107.8
fast_hot   5 kOhm   393.3        478.8       330.8        268.4       124.9
=========  =======  ===========  ==========  ===========  ==========  ==============

Under mismatch (30 seeded samples a class at each corner, the same runs) the threshold sigma is 2.7 to 4.3 mV against the specification's 15 mV, untrimmed, and every sample ran. Over one slow ramp every enable switches exactly once at each threshold, at every corner and in both classes. At a fixed source, bank 3 leaving raises the port and TAP, and in the 20 kOhm class at every corner, and at slow_cold in the 5 kOhm class, that takes bank 2 out in the same hold (a cascade in the ramp's direction, which the loop_stability row allows). The ramp bench shows no state change against the ramp's direction at any corner (CI run of d0236fa, extracted core; at fast_hot in the 20 kOhm class no bank returns before the ramp ends, so that run has two changes).

Control supply
--------------

=================================================  ========  =========  =========  ===============
characteristic                                     typ       slow_cold  fast_hot   specification
=================================================  ========  =========  =========  ===============
largest 1 us mean of the supply current, 20 kOhm   2.68 uA   1.77 uA    4.83 uA    at most 4 uA (typ)
largest 1 us mean of the supply current, 5 kOhm    2.69 uA   1.78 uA    4.79 uA    at most 4 uA (typ)
quiet current, larger of S_L and S_H, 20 kOhm      0.33 uA   0.16 uA    0.98 uA
quiet current, larger of S_L and S_H, 5 kOhm       0.36 uA   0.20 uA    1.00 uA
charge of one bank 2 return, 20 kOhm               7.3 pC    5.5 pC     8.1 pC
charge of one bank 3 return, 20 kOhm               9.8 pC    7.9 pC     9.6 pC
=================================================  ========  =========  =========  ===============

These are the control's own figures, without the state buffers, from the control bench with WB at half of VDD (single ``signoff sim`` runs of commit 27c16e3, schematic control). The current peaks while a bank returns, because its switch gates charge through the shared pull-up limit. The two state buffers on VDD are not included. They conduct while an enable passes mid-supply, so the VDD pin draws more during a bank's return. Note that the fast_hot figures exceed 4 uA, which the specification states at typical only.

Output with the control supply absent
-------------------------------------

With VDD absent every switch and both line shunts are off, so bank 1 rectifies alone. A tag whose regulator runs from VOUT starts from this output. The figures below come from the core bench (``make core CORNER=C VRF=A EN2=0 EN3=0 VDD=0 TSTOP=3u``, 3 us from zero, 20 kOhm, the port driven by an ideal differential sine, schematic, commit da1221f), with VOUT drifting less than 0.03% over the last 20 ns.

=========  ===========  ===========  ==========  ==========
corner     VOUT 500 mV  VOUT 900 mV  eff 500 mV  eff 900 mV
=========  ===========  ===========  ==========  ==========
typ        0.572 V      2.038 V      34.1%       42.1%
slow_cold  0.275 V      2.064 V      14.4%       44.3%
fast_hot   0.883 V      1.975 V      40.7%       35.8%
=========  ===========  ===========  ==========  ==========

At 500 mV bank 1 alone is too small for the port, so the output at slow_cold is low until the control supply comes up and takes banks 2 and 3 in. No amplitude between 500 and 900 mV was run with VDD absent. With VDD absent at 900 mV the bank 2 switch sees more than its rated voltage, which stays open (switch_unpowered in ``signoff/pending``).

Real-number model
-----------------

``model/plural_harvest.sv`` models the macro for chip simulation (per-state Thevenin sources fitted on the core bench, TAP as a function of amplitude and state, the four thresholds with their hysteresis, the output time constant and ``rtl/ctrl_logic.sv`` itself). At 600 mV into 20 kOhm at typical the model gives 52.74% against the macro's 56.73%, an error of 3.99 points against the specification's 5 points (``make model-params``, a single ``signoff sim`` run of commit bf7e70a, and the same in the CI run of d0236fa; the model bench compares against the macro with the schematic core, on which its core curves are fitted). The parameters committed in ``model/plural_harvest_params.svh`` come from that run. The model has no ripple, no harmonics and no port reactance.

The model also gives the 5 kOhm class away from the one amplitude that the macro benches run there. The table below is the model alone at its committed typical parameters, those of ``make model-params`` on commit bf7e70a (``model/tb/agreement_tb.sv`` in Icarus with ``+rload=5000 +range=1`` at each amplitude), the lower of its rising and falling histories, with the state of that history:

=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
           400    450    500    550    600    650    700    750    800    850    900
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
eff (%)    70.9   69.1   67.2   65.2   63.0   68.2   66.2   46.8   47.0   47.2   47.3
VOUT (V)   0.77   0.91   1.05   1.19   1.33   1.42   1.56   1.08   1.20   1.31   1.42
state      S_L    S_L    S_L    S_L    S_L    S_M    S_M    S_H    S_H    S_H    S_H
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

At 700 mV the macro gave 67.9% at typical (rect5k, CI run of d0236fa, extracted core), 1.7 points above the model at its committed parameters. The model is fitted on three points a state, and its S_M curve in this class rests on one 5 kOhm point at 650 mV, so read it as a coarse curve for this class.

Layout
------

The rectifier core (three banks, both switch pairs, the two line shunts, Cport and Cout) is drawn and measures 504.9 x 955.5 um (482400 um^2), most of it MIM capacitance. The control is not drawn yet, and its logic block alone routes in a 30 x 30 um die (``make flow``). Its well-bias capacitor (50 pF from the control's rail to WB) is 33,300 um^2 of MIM on its own. DRC is clean with the kit's KLayout decks (density and antenna rules aside) and LVS matches the whole core (``signoff run signoff/core.toml`` in the same CI run).

.. image:: core_layout.png
   :width: 300px

On its extracted netlist (wire capacitance, no wire resistance), the core alone, driven by an ideal port sine into 20 kOhm with WB at half of VDD, gives the figures below (same run, extracted layout). In S_L the line shunts are off, and their capacitance on the bank lines draws current through the series switches. At slow_cold, where the switches have the least overdrive, the forward-biased switch wells make that up, and the core alone just meets 35%. The macro from power-up settles at the figure given for 450 mV, slow_cold, in the efficiency table.

================================================  ==========  ===========  ===========
core alone, extracted                             typ         slow_cold    fast_hot
================================================  ==========  ===========  ===========
S_L (banks 2 and 3 in), 450 mV                    60.97%      35.43%       38.30%
S_H (banks 2 and 3 out, shunts on), 800 mV        50.04%      43.95%       44.84%
================================================  ==========  ===========  ===========

Not characterised yet
---------------------

- The efficiency of the 5 kOhm class away from 700 mV on transistors, and at slow_cold and fast_hot on the model.
- The output against amplitude as a plot: the own row output_20k prints it in the run's values table, and ``make plots`` draws only the efficiency curve yet.
- The isolated wells' junctions on the extracted core, which no extraction gives (core_well_junctions in ``signoff/pending``).

Application note
----------------

**Tuning the coil.** The port looks capacitive and its capacitance falls as banks leave: 8.6 to 9.0 pF in S_L, 6.9 to 7.6 pF in S_M and 6.1 to 6.9 pF in S_H (core bench, single runs outside CI, schematic). Tune the series coil to S_L at the weakest amplitude that must be served, since that is where every millivolt of gain counts. Our benches use 2.94 nH, which resonates with 8.63 pF at 1 GHz (S_L at 450 mV, typical). In S_M and S_H the port is then detuned, which costs efficiency at strong inputs but leaves more than enough amplitude there. With a coil of Q = 10 and a 50 Ohm source, the benches need an open-circuit source amplitude of 2.2 (S_H) to 2.9 (S_L) times the port amplitude (the levelling servo's gain at typical).

**Choosing RANGE.** Tie RANGE low when the tag's load on VOUT is near 20 kOhm (for example a regulator drawing 50 to 100 uA at 1 to 2 V) and high when it is near 5 kOhm. A heavier load pulls TAP down at a given amplitude, so the 5 kOhm class switches banks at higher TAP thresholds. A load well between the two classes shifts each bank change to another amplitude, and the efficiency between changes follows the nearer class.

**Reset and start-up.** Hold RST_N low while VDD comes up. The triggers are then reset and both switched banks are in, which is the right state for a weak input. Release RST_N once VDD is within its range; the control decides within about 0.5 us. Both switched banks are fully in only after their enables have charged through the shared pull-up limit, which takes microseconds, longest at slow_cold. Until then the output at a weak input is low. STATE1 and STATE0 follow the enables and may be read by the tag's logic as a coarse measure of the received amplitude. Read STATE once the enables have settled. While a bank comes in or returns, its enable passes mid-supply slowly, and a STATE pin can toggle more than once or show 10 for some microseconds.
