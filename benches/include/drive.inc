* Port drive shared by the macro benches: source, coil, levelling servo, pins and load

* The bench sets the node target (port amplitude), levelled (1: the servo
* holds the port at the target, 0: the source is the target times gain0),
* rload, range_level and trst (RST_N release). lcoil resonates with the
* port's capacitance in S_L at 450 mV, typical: 8.63 pF from the core bench.
.param lcoil=2.94n
.param rcoil={6.283185307e9*lcoil/10}

* servo: detector decay, detector gain on a clean sine, integrator rate,
* starting gain, and the times at which the servo starts and stops
.param tdecay=20n
.param kdetect=0.9917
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
* fixed fraction (kdetect) below the peak, set on a clean sine with gear
* integration (0.9933 at a 20 ps step, 0.9902 at 10 ps).
Bpeak 0 peak I = max(abs(v(rfp,rfn)) - v(peak), 0)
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
Vvdd vdd 0 {vdd}
Vrange rangedrive 0 {range_level*vdd}
Rrange rangedrive range 1k
Vreset resetdrive 0 PWL(0 0 {trst} 0 {trst+100p} {vdd})
Rreset resetdrive rst_n 1k

* loads
Rload vout 0 {rload}
Cstate1 state1 0 10f
Cstate0 state0 0 10f
