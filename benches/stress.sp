stress: every MOS of the macro over a whole run at {vrf}, RANGE = {range_5k}, from zero with RST_N low

* The rectifier core is not included here: signoff gives it in its netlist,
* extracted from the core's layout (signoff/plural_harvest.toml).
.include $ROOT/spice/ctrl_logic.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/plural_harvest.spice
.include $ROOT/benches/include/drive.inc

.param vrf=0.9 range_5k=0
.param levelled=1 range_level={range_5k} rload={range_5k > 0.5 ? 5e3 : 20e3}
.param vmiddle={range_5k > 0.5 ? 0.52 : 0.42}

* The source starts near the S_L ratio of source to port (about 3.7 with the
* 2.94 nH coil, from the core's port impedance) and is held there while the
* rectifier charges, as a fixed source would be. The servo levels every later
* phase. The middle level is where each class holds S_M on the way down from
* S_H at fast_hot, whose thresholds sit about 15% below typical and whose
* hysteresis is about 32%, so bank 2 returns only near 450 mV (20 kOhm) and
* 530 mV (5 kOhm) there.
.param gain0=3.5 tblank=300n

* phases: S_L forced under reset, released to S_H, down to vmiddle until S_M
* holds, then a fast step back to vrf
.param trst=600n tstayhigh=200n thighmax=1u tstaymiddle=300n tmiddlemax=1.5u tlast=800n
.param tstop={trst+thighmax+tstayhigh+tmiddlemax+tstaymiddle+tlast}
.csparam tstop={tstop}

xdut rfp rfn vout vdd 0 range rst_n state1 state0 plural_harvest

* schedule
* highseen is set once S_H is reached after the release, middlekept when the
* step back to vrf leaves from S_M.
Bhighseen 0 highseen I = 1p*1e10*(time > {trst} && v(sel2) < 0.5*v(vdd) && v(sel3) < 0.5*v(vdd) ? 1.2 - v(highseen) : 0)
Chighseen highseen 0 1p
Rhighseen highseen 0 1e15
Bhightime 0 hightime I = 1p*(v(highseen) > 0.5 || time > {trst+thighmax} ? 1/{tstayhigh} : 0)
Chightime hightime 0 1p
Rhightime hightime 0 1e15
Bmiddleseen 0 middleseen I = 1p*1e10*(v(hightime) > 1 && v(sel2) > 0.5*v(vdd) && v(sel3) < 0.5*v(vdd) ? 1.2 - v(middleseen) : 0)
Cmiddleseen middleseen 0 1p
Rmiddleseen middleseen 0 1e15
Bmiddletime 0 middletime I = 1p*(v(middleseen) > 0.5 || v(hightime) > {1 + tmiddlemax/tstayhigh} ? 1/{tstaymiddle} : 0)
Cmiddletime middletime 0 1p
Rmiddletime middletime 0 1e15
Bmiddlekept 0 middlekept I = 1p*1e10*(v(middletime) > 1 && v(middletime) < 1.05 && v(sel2) > 0.5*v(vdd) && v(sel3) < 0.5*v(vdd) ? 1.2 - v(middlekept) : 0)
Cmiddlekept middlekept 0 1p
Rmiddlekept middlekept 0 1e15
Bmiddle middle 0 V = v(hightime) > 1 && v(middletime) < 1 ? 1 : 0
Rmiddle middle middlesmooth 1k
Cmiddle middlesmooth 0 0.3p
Btarget target 0 V = {vrf} + ({vmiddle} - {vrf})*v(middlesmooth)
Bdone done 0 V = v(middletime) > {1 + tlast/tstaymiddle} ? 1 : 0
Rdone done 0 1meg

* The whole macro started at full amplitude stopped on a timestep too small
* within 2 ns under gear integration (fast_hot, nodes coilrp and vvdd#branch),
* at 20 and 10 ps and with abstol 1e-11; trapezoidal integration runs through.
.options method=trap

.control
set num_threads=1
set filetype=binary
stop when v(done) > 0.5
tran 20p $&tstop 0 20p
write stress.raw
.endc
