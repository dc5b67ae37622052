* Port drive shared by the macro benches: source, coil, levelling servo, pins and load

* sign-off corner, told apart by VDD: 0 typ (1.2 V), 1 slow_cold (1.08 V), 2 fast_hot (1.32 V)
.param corner={vdd < 1.14 ? 1 : (vdd > 1.26 ? 2 : 0)}

* The bench sets the node target (port amplitude), levelled (1: the servo
* holds the port at the target, 0: the source is the target times gain0),
* rload, range_level and trst (RST_N release). lcoil resonates with the
* port's capacitance in S_L at 450 mV, typical: 8.63 pF from the core bench.
.param lcoil=2.94n
.param rcoil={6.283185307e9*lcoil/10}

* servo: detector decay, detector gain on a clean sine, integrator rate,
* starting gain, and the times at which the servo starts and stops
.param tdecay=20n
.param kdetect=0.9839
.param kservo=2e7
.param gain0=1.1
.param tblank=20n
.param tfreeze=1

* floating differential source, 25 Ohm a leg
Bsourcep sourcep sourcemid V = 0.5*v(drive_amp)*sin(2*pi*1e9*time)
Bsourcen sourcemid sourcen V = 0.5*v(drive_amp)*sin(2*pi*1e9*time)
Rfloat sourcemid 0 1e12
Rsourcep sourcep coilp 25
Rsourcen sourcen coiln 25

* coil, Q = 10 at 1 GHz, split over both legs
Lcoilp coilp coilrp {lcoil/2}
Rcoilp coilrp sensep {rcoil/2}
Lcoiln coiln coilrn {lcoil/2}
Rcoiln coilrn sensen {rcoil/2}

* port current sense
Vsensep sensep rfp 0
Vsensen sensen rfn 0

* amplitude detector
* A peak follower of |v(rfp,rfn)| that decays with tdecay. Its mean sits a
* fixed fraction (kdetect) below the peak, set on a clean sine. It charges
* through gdetect into 1 pF, a time constant of 20 ps, so that it averages
* over about three steps: on a clean sine it reads 0.9833 to 0.9844 of the
* peak at steps of 10 to 40 ps with gear or trapezoidal integration. Charged
* through 1 S (1 ps) it read 0.9900 to 0.9982 of the peak with trapezoidal
* integration, rising with the step, and on the macro it levelled the port
* 0.5% low (rect20k at 450 mV, slow_cold, and 600 mV, typical, at 20 ps).
.param gdetect=0.05
Bpeak 0 peak I = {gdetect}*max(abs(v(rfp,rfn)) - v(peak), 0)
Cpeak peak 0 1p
Rpeak peak 0 {tdecay/1p}
Epeak peakbuf 0 peak 0 1
Rlevel peakbuf level 2k
Clevel level 0 1p

* servo
* The integrator holds still for tblank at the start and while the target
* moves, because the detector follows a falling amplitude only at tdecay.
* After tfreeze the gain stays where it is and the source is fixed.
Vrun servo_run 0 PWL(0 0 {tblank} 0 {tblank+1n} 1 {tfreeze} 1 {tfreeze+1n} 0)
Rtargetlag target target_lag 20k
Ctargetlag target_lag 0 1p
Bfree servo_free 0 V = v(servo_run) * (abs(v(target) - v(target_lag)) < 1m*v(target) ? 1 : 0)
Bgain 0 gain I = 1p*{kservo}*v(servo_free)*(1 - v(level)/({kdetect}*max(v(target), 10m)))
Cgain gain 0 1p
Rgain gain gainstart 1e15
Vgainstart gainstart 0 {gain0}
Bamp drive_amp 0 V = min(v(target)*({levelled} > 0.5 ? v(gain) : {gain0}), 3)

* control pins, each through 1 kOhm
* tvdd > 0 ramps VDD up from zero over tvdd, as at a power-up
.param tvdd=0
Vvdd vdd 0 PWL(0 {tvdd > 0 ? 0 : vdd} {tvdd + 1n} {vdd})
Vrange rangedrive 0 {range_level*vdd}
Rrange rangedrive range 1k
Vreset resetdrive 0 PWL(0 0 {trst} 0 {trst+100p} {vdd})
Rreset resetdrive rst_n 1k

* loads
Rload vout 0 {rload}
Cstate1 state1 0 10f
Cstate0 state0 0 10f

* probes of the macro's inner nodes
* Every bench and script reads these copies, so the hierarchical names appear
* here alone. sel2 and sel3 are the control's decisions (high: bank in); the
* enables stand in for them until the control brings them out.
Bsel2 sel2 0 V = v(xdut.xcontrol.sel2)
Bsel3 sel3 0 V = v(xdut.xcontrol.sel3)
Bgate2p gate2p 0 V = v(xdut.xcore.xs2.gp)
Bgate2n gate2n 0 V = v(xdut.xcore.xs2.gn)
Bgate3p gate3p 0 V = v(xdut.xcore.xs3.gp)
Bgate3n gate3n 0 V = v(xdut.xcore.xs3.gn)
Btap tap 0 V = v(xdut.tap)

* starting point
* A bench that sets start_settled pulls the rails and the switch gates to its
* estimate through 0.1 S for the first tclamp of the transient. The operating
* point stays the one from zero, because with the clamps in it the kit's well
* diodes stopped it, and ngspice's .ic refuses a parameter on a node inside a
* subcircuit.
.param start_settled=0 tclamp=2n tclampgate=300n ic_vout=0 ic_tap=0 ic_v2=0 ic_gate2={vdd} ic_gate3={vdd}
Bstartvout 0 vout I = time > 0 && time < {tclamp} && {start_settled} > 0.5 ? 0.1*({ic_vout} - v(vout)) : 0
Bstarttap 0 xdut.tap I = time > 0 && time < {tclamp} && {start_settled} > 0.5 ? 0.1*({ic_tap} - v(xdut.tap)) : 0
Bstartv2 0 xdut.xcore.v2 I = time > 0 && time < {tclamp} && {start_settled} > 0.5 ? 0.1*({ic_v2} - v(xdut.xcore.v2)) : 0
* start_held marks the time the gates and the slow nodes below are held:
* tclampgate, or tclampslow with start_slow. The control leaves its reset and
* decides only 0.4 to 0.5 us into the run, and a gate let go before that
* followed its enable back in by up to 0.17 V. With start_slow, each gate and
* enable is held at the bench's estimate until tdecide and then at the state
* that the control has decided (ic_gate_in or 0), so that an estimate of the
* wrong state (at another corner) is let go in the control's state.
.param tclampslow=700n tdecide=600n ic_gate_in={vdd}
Bstartheld start_held 0 V = {start_settled} > 0.5 && time > 0 && (time < {tclampgate} || {start_slow} > 0.5 && time < {tclampslow}) ? 1 : 0
Bstartin2 start_in2 0 V = {start_slow} > 0.5 && time > {tdecide} ? (v(sel2) > 0.5*v(vdd) ? 1 : 0) : ({ic_gate2} > 0.5*{vdd} ? 1 : 0)
Bstartin3 start_in3 0 V = {start_slow} > 0.5 && time > {tdecide} ? (v(sel3) > 0.5*v(vdd) ? 1 : 0) : ({ic_gate3} > 0.5*{vdd} ? 1 : 0)
Rstartin2 start_in2 0 1meg
Rstartin3 start_in3 0 1meg
Rstartheld start_held 0 1meg
* The gates are held longer and more gently (1 mS for 300 ns), because the
* port's start knocked a gate that is in down to about 0.84 V, and the shared
* pull-up limit then took several us to bring it back.
Bstartgate2p 0 xdut.xcore.xs2.gp I = v(start_held) > 0.5 ? 1m*(({start_slow} > 0.5 ? v(start_in2)*{ic_gate_in} : {ic_gate2}) - v(xdut.xcore.xs2.gp)) : 0
Bstartgate2n 0 xdut.xcore.xs2.gn I = v(start_held) > 0.5 ? 1m*(({start_slow} > 0.5 ? v(start_in2)*{ic_gate_in} : {ic_gate2}) - v(xdut.xcore.xs2.gn)) : 0
Bstartgate3p 0 xdut.xcore.xs3.gp I = v(start_held) > 0.5 ? 1m*(({start_slow} > 0.5 ? v(start_in3)*{ic_gate_in} : {ic_gate3}) - v(xdut.xcore.xs3.gp)) : 0
Bstartgate3n 0 xdut.xcore.xs3.gn I = v(start_held) > 0.5 ? 1m*(({start_slow} > 0.5 ? v(start_in3)*{ic_gate_in} : {ic_gate3}) - v(xdut.xcore.xs3.gn)) : 0
* The line shunts follow a bank's enable only 1.3 to 2.6 us later, behind
* their drivers' delay nodes, so each delay node and shunt gate is held with
* the gates: at VDD for a bank that is out, else at ground.
Bstartdelay2 0 xdut.xcontrol.xshunt.t2 I = v(start_held) > 0.5 ? 1m*((1 - v(start_in2))*v(vdd) - v(xdut.xcontrol.xshunt.t2)) : 0
Bstartdelay3 0 xdut.xcontrol.xshunt.t3 I = v(start_held) > 0.5 ? 1m*((1 - v(start_in3))*v(vdd) - v(xdut.xcontrol.xshunt.t3)) : 0
Bstartshunt2 0 xdut.sh2 I = v(start_held) > 0.5 ? 1m*((1 - v(start_in2))*v(vdd) - v(xdut.sh2)) : 0
Bstartshunt3 0 xdut.sh3 I = v(start_held) > 0.5 ? 1m*((1 - v(start_in3))*v(vdd) - v(xdut.sh3)) : 0

* slow nodes at the start
* A bench that sets start_slow as well holds the nodes that settle over
* microseconds at its estimates through 1 mS while start_held: the switch
* wells and WB (180 kOhm into 15 pF each), the enables (the shared pull-up
* limit, held as the gates), the line of a bank that is out (its 90 kOhm
* return into 36 to 60 pF of coupling capacitors) and the port's DC level,
* which otherwise rises over about 1 us and lifts the gates that are in above
* VDD through their channel capacitance. The lines and the port's level start
* through 0.1 S for tclamp. With the rails it also sets the voltage across
* every coupling capacitor, which otherwise starts at zero and charges through
* the stages. A stage that is in sits midway between its rails. A stage of a
* bank that is out latches each node to one of its rails, the P side
* ic_latch_low above the lower one and the N side ic_latch_high below the
* upper one. The port and the capacitors are set through their common mode and
* against their line, so that no clamp loads the RF.
.param start_slow=0 ic_well=0 ic_out2=0 ic_out3=0 ic_port=0 ic_latch_low=0 ic_latch_high=0
Bstartwell2p 0 xdut.xcore.xs2.wp I = v(start_held) > 0.5 && {start_slow} > 0.5 ? 1m*({ic_well} - v(xdut.xcore.xs2.wp)) : 0
Bstartwell2n 0 xdut.xcore.xs2.wn I = v(start_held) > 0.5 && {start_slow} > 0.5 ? 1m*({ic_well} - v(xdut.xcore.xs2.wn)) : 0
Bstartwell3p 0 xdut.xcore.xs3.wp I = v(start_held) > 0.5 && {start_slow} > 0.5 ? 1m*({ic_well} - v(xdut.xcore.xs3.wp)) : 0
Bstartwell3n 0 xdut.xcore.xs3.wn I = v(start_held) > 0.5 && {start_slow} > 0.5 ? 1m*({ic_well} - v(xdut.xcore.xs3.wn)) : 0
Bstartwb 0 xdut.wb I = v(start_held) > 0.5 && {start_slow} > 0.5 ? 1m*({ic_well} - v(xdut.wb)) : 0
Bstarten2 0 xdut.en2 I = v(start_held) > 0.5 && {start_slow} > 0.5 ? 1m*(v(start_in2)*{ic_gate_in} - v(xdut.en2)) : 0
Bstarten3 0 xdut.en3 I = v(start_held) > 0.5 && {start_slow} > 0.5 ? 1m*(v(start_in3)*{ic_gate_in} - v(xdut.en3)) : 0
Bstartportp 0 rfp I = v(start_held) > 0.5 && {start_slow} > 0.5 ? (time < {tclamp} ? 0.1 : 1m)*({ic_port} - 0.5*(v(rfp) + v(rfn))) : 0
Bstartportn 0 rfn I = v(start_held) > 0.5 && {start_slow} > 0.5 ? (time < {tclamp} ? 0.1 : 1m)*({ic_port} - 0.5*(v(rfp) + v(rfn))) : 0
Bstartline2p 0 xdut.xcore.b2p I = v(start_held) > 0.5 && {start_slow} > 0.5 && v(start_in2) < 0.5 ? (time < {tclamp} ? 0.1 : 1m)*({ic_port} - v(xdut.xcore.b2p)) : 0
Bstartline2n 0 xdut.xcore.b2n I = v(start_held) > 0.5 && {start_slow} > 0.5 && v(start_in2) < 0.5 ? (time < {tclamp} ? 0.1 : 1m)*({ic_port} - v(xdut.xcore.b2n)) : 0
Bstartline3p 0 xdut.xcore.b3p I = v(start_held) > 0.5 && {start_slow} > 0.5 && v(start_in3) < 0.5 ? (time < {tclamp} ? 0.1 : 1m)*({ic_port} - v(xdut.xcore.b3p)) : 0
Bstartline3n 0 xdut.xcore.b3n I = v(start_held) > 0.5 && {start_slow} > 0.5 && v(start_in3) < 0.5 ? (time < {tclamp} ? 0.1 : 1m)*({ic_port} - v(xdut.xcore.b3n)) : 0
Bstartstage12p 0 xdut.xcore.xb1.s2p I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(rfp) + {(0.5*(ic_tap + ic_v2)) - ic_port} - v(xdut.xcore.xb1.s2p)) : 0
Bstartstage12n 0 xdut.xcore.xb1.s2n I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(rfn) + {(0.5*(ic_tap + ic_v2)) - ic_port} - v(xdut.xcore.xb1.s2n)) : 0
Bstartstage13p 0 xdut.xcore.xb1.s3p I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(rfp) + {(0.5*(ic_v2 + ic_vout)) - ic_port} - v(xdut.xcore.xb1.s3p)) : 0
Bstartstage13n 0 xdut.xcore.xb1.s3n I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(rfn) + {(0.5*(ic_v2 + ic_vout)) - ic_port} - v(xdut.xcore.xb1.s3n)) : 0
Bstartstage21p 0 xdut.xcore.xb2.s1p I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(xdut.xcore.b2p) + {(ic_out2 > 0.5 ? 0 + ic_latch_low : 0.5*(0 + ic_tap)) - ic_port} - v(xdut.xcore.xb2.s1p)) : 0
Bstartstage21n 0 xdut.xcore.xb2.s1n I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(xdut.xcore.b2n) + {(ic_out2 > 0.5 ? ic_tap - ic_latch_high : 0.5*(0 + ic_tap)) - ic_port} - v(xdut.xcore.xb2.s1n)) : 0
Bstartstage22p 0 xdut.xcore.xb2.s2p I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(xdut.xcore.b2p) + {(ic_out2 > 0.5 ? ic_tap + ic_latch_low : 0.5*(ic_tap + ic_v2)) - ic_port} - v(xdut.xcore.xb2.s2p)) : 0
Bstartstage22n 0 xdut.xcore.xb2.s2n I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(xdut.xcore.b2n) + {(ic_out2 > 0.5 ? ic_v2 - ic_latch_high : 0.5*(ic_tap + ic_v2)) - ic_port} - v(xdut.xcore.xb2.s2n)) : 0
Bstartstage23p 0 xdut.xcore.xb2.s3p I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(xdut.xcore.b2p) + {(ic_out2 > 0.5 ? ic_v2 + ic_latch_low : 0.5*(ic_v2 + ic_vout)) - ic_port} - v(xdut.xcore.xb2.s3p)) : 0
Bstartstage23n 0 xdut.xcore.xb2.s3n I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(xdut.xcore.b2n) + {(ic_out2 > 0.5 ? ic_vout - ic_latch_high : 0.5*(ic_v2 + ic_vout)) - ic_port} - v(xdut.xcore.xb2.s3n)) : 0
Bstartstage31p 0 xdut.xcore.xb3.s1p I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(xdut.xcore.b3p) + {(ic_out3 > 0.5 ? 0 + ic_latch_low : 0.5*(0 + ic_tap)) - ic_port} - v(xdut.xcore.xb3.s1p)) : 0
Bstartstage31n 0 xdut.xcore.xb3.s1n I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(xdut.xcore.b3n) + {(ic_out3 > 0.5 ? ic_tap - ic_latch_high : 0.5*(0 + ic_tap)) - ic_port} - v(xdut.xcore.xb3.s1n)) : 0
Bstartstage32p 0 xdut.xcore.xb3.s2p I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(xdut.xcore.b3p) + {(ic_out3 > 0.5 ? ic_tap + ic_latch_low : 0.5*(ic_tap + ic_v2)) - ic_port} - v(xdut.xcore.xb3.s2p)) : 0
Bstartstage32n 0 xdut.xcore.xb3.s2n I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(xdut.xcore.b3n) + {(ic_out3 > 0.5 ? ic_v2 - ic_latch_high : 0.5*(ic_tap + ic_v2)) - ic_port} - v(xdut.xcore.xb3.s2n)) : 0
Bstartstage33p 0 xdut.xcore.xb3.s3p I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(xdut.xcore.b3p) + {(ic_out3 > 0.5 ? ic_v2 + ic_latch_low : 0.5*(ic_v2 + ic_vout)) - ic_port} - v(xdut.xcore.xb3.s3p)) : 0
Bstartstage33n 0 xdut.xcore.xb3.s3n I = time > 0 && time < {tclamp} && {start_slow} > 0.5 ? 0.1*(v(xdut.xcore.b3n) + {(ic_out3 > 0.5 ? ic_vout - ic_latch_high : 0.5*(ic_v2 + ic_vout)) - ic_port} - v(xdut.xcore.xb3.s3n)) : 0

* settled switch gates
* Each gate, averaged over about a cycle by two 1 ns poles, lies above
* 1 - gate_in_tolerance of VDD for a bank in, or below gate_tolerance of VDD
* for a bank out. A gate that is in sits up to 0.1 V above VDD while the port
* rises, so its limit is one-sided, and it returns through the shared pull-up
* limit, so it is taken as in from 75% of VDD on and the drift rule on VOUT
* covers the rest. The measurements allow 5% and 25%, so the benches stop a
* little later than they need.
.param gate_tolerance=0.04 gate_in_tolerance=0.24
Rgate2pf gate2p gate2pa 1k
Cgate2pa gate2pa 0 1p
Rgate2pb gate2pa gate2pf 1k
Cgate2pf gate2pf 0 1p
Rgate2nf gate2n gate2na 1k
Cgate2na gate2na 0 1p
Rgate2nb gate2na gate2nf 1k
Cgate2nf gate2nf 0 1p
Rgate3pf gate3p gate3pa 1k
Cgate3pa gate3pa 0 1p
Rgate3pb gate3pa gate3pf 1k
Cgate3pf gate3pf 0 1p
Rgate3nf gate3n gate3na 1k
Cgate3na gate3na 0 1p
Rgate3nb gate3na gate3nf 1k
Cgate3nf gate3nf 0 1p
Bgate2ok gate2_ok 0 V = (v(sel2) > 0.5*v(vdd))*(min(v(gate2pf), v(gate2nf)) > ({1 - gate_in_tolerance})*v(vdd))
+ + (v(sel2) <= 0.5*v(vdd))*(max(v(gate2pf), v(gate2nf)) < ({gate_tolerance})*v(vdd))
Rgate2ok gate2_ok 0 1meg
Bgate3ok gate3_ok 0 V = (v(sel3) > 0.5*v(vdd))*(min(v(gate3pf), v(gate3nf)) > ({1 - gate_in_tolerance})*v(vdd))
+ + (v(sel3) <= 0.5*v(vdd))*(max(v(gate3pf), v(gate3nf)) < ({gate_tolerance})*v(vdd))
Rgate3ok gate3_ok 0 1meg
Bgates gates_settled 0 V = v(gate2_ok)*v(gate3_ok)
Rgates gates_settled 0 1meg
