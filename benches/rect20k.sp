rect20k: macro in the 20 kOhm class, levelled at {vrf}, rising then falling history

* The rectifier core is not included here: signoff gives it in its netlist,
* extracted from the core's layout (signoff/plural_harvest.toml).
.include $ROOT/spice/ctrl_logic.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/plural_harvest.spice
.include $ROOT/benches/include/drive.inc
.include $ROOT/benches/include/efficiency.inc
.include $ROOT/benches/include/power_up.inc

.param vrf=0.6
.param levelled=1 rload=20k range_level=0 trst={power_up ? 2u : 5n}
.param drift_limit_pct=0.05

* settled rising history, typical
* Refit these whenever the core or the control changes, from rect20k windows:
* the amplitudes at which the rising history enters S_M and S_H (runs from
* zero, from_zero=1), VOUT and TAP in each state as formulas of vrf (VOUT in
* S_L bends at low amplitude, so it is a parabola), V2's share of VOUT, and
* the source gain in each state. TAP starts at least 20 mV above the last
* rising threshold passed, so the triggers come up in the state of the rising
* history. The rail constants come from settled core-bench points at typical:
* 450, 500 and 600 mV (S_L), 500 to 600 mV (S_M) and 600 to 900 mV (S_H), with
* the state boundaries where TAP meets the rising thresholds. The gains come
* from the rect20k windows at typical.
.param vrf_mid=0.485 vrf_high=0.587
.param vout_low_a=-4.867 vout_low_b=7.883 vout_low_c=-1.486
.param vout_mid_slope=3.05 vout_mid_offset=-0.370
.param vout_high_slope=3.027 vout_high_offset=-0.648
.param tap_low_slope=1.10 tap_low_offset=-0.134
.param tap_mid_slope=1.01 tap_mid_offset=-0.113
.param tap_high_slope=0.960 tap_high_offset=-0.1405
.param share_v2=0.67
.param gain_low=2.87 gain_mid=2.40 gain_high=2.16
* The slow nodes come from 4 us runs at typical (rect20k at 450, 550 and
* 800 mV, rect5k at 700 mV), at their last 1 ns means, or where still moving
* extrapolated from their last three: a gate or enable that is in
* gate_in_drop below VDD, the port's DC level at
* share_port of TAP (where the line of a bank that is out also settles, over
* about 5 us), and the stage nodes of a bank that is out latched latch_low
* above and latch_high below their rails. Refit them from such runs with
* start_slow=0 and the nodes saved. The wells and WB start at WB's own
* divider value, half of VDD.
.param gate_in_drop=0.035 share_port=0.52 latch_low=0.01 latch_high=0.015
.param tap_mid=0.40 tap_high=0.48

* Power-up run
* At 450 mV, slow_cold, the thinnest point of the class, the settled start's
* estimates (fitted at typical) leave slow nodes that still move under the
* quiet rule, so that run starts from zero as a tag powers up: VDD ramps over
* 1 us, RST_N is released at 2 us and the port is levelled from 3 us on.
* Phase 1 ends once the efficiency moves by less than 0.1 point per us
* (benches/include/power_up.inc, scripts/start_measure.tcl). Phases 2 and 3
* follow as in every run, but phase 2 ends as soon as S_H is decided, since
* this falling history is read by the decisions alone.
.param power_up={abs(vrf - 0.45) < 1e-3 && corner == 1 ? 1 : 0}
.param trf=3u tvdd={power_up ? 1u : 0} tblank={power_up ? trf + 20n : 20n}
.param tstop_run={power_up ? tmax + tphase2max + tphase3max + tend : tstop}

* The stretch row rise_time needs the 600 mV run from zero at typical, so
* that run alone starts from zero with every bank in; every other run, 600 mV
* at slow_cold and fast_hot among them, starts at the estimate. from_zero=1
* starts a run at any amplitude from zero, as a refit needs.
.param from_zero={power_up || (abs(vrf - 0.6) < 1e-3 && corner == 0) ? 1 : 0}
.param state0={vrf < vrf_mid ? 1 : (vrf < vrf_high ? 2 : 3)}
.param vout0={state0 == 1 ? (vout_low_a*vrf + vout_low_b)*vrf + vout_low_c : (state0 == 2 ? vout_mid_slope*vrf + vout_mid_offset : vout_high_slope*vrf + vout_high_offset)}
.param start_settled={1 - from_zero}
.param ic_vout={vout0}
.param ic_tap={state0 == 1 ? tap_low_slope*vrf + tap_low_offset : (state0 == 2 ? max(tap_mid_slope*vrf + tap_mid_offset, tap_mid + 0.02) : max(tap_high_slope*vrf + tap_high_offset, tap_high + 0.02))}
.param ic_v2={share_v2*vout0}
.param ic_gate2={state0 < 3 ? vdd - gate_in_drop : 0} ic_gate3={state0 < 2 ? vdd - gate_in_drop : 0}
.param start_slow={start_settled}
.param ic_gate_in={vdd - gate_in_drop} ic_out2={state0 > 2.5 ? 1 : 0} ic_out3={state0 > 1.5 ? 1 : 0}
.param ic_well={0.5*vdd} ic_port={share_port*ic_tap} ic_latch_low={latch_low} ic_latch_high={latch_high}
.param gain0={from_zero ? 1.1 : (state0 == 1 ? gain_low : (state0 == 2 ? gain_mid : gain_high))}


xdut rfp rfn vout vdd 0 range rst_n state1 state0 plural_harvest

* quiet output and servo
* VOUT is averaged by two 1 ns and two 2 ns poles, and VOUT and the servo
* gain are compared with their own 10 ns lag, which reads the drift of 20 1 ns
* means at a quarter of the measurement's limits. quiet holds while the gates
* are settled as well. The 2 ns poles are there because in S_H the 2 GHz
* ripple on VOUT (1.8% peak to peak at 800 mV, typical) leaked through the
* 1 ns poles at twice the limit, so those runs never went quiet.
Bvoutcopy voutcopy 0 V = v(vout)
Rvout1 voutcopy vout1 1k
Cvout1 vout1 0 1p
Rvout2 vout1 vout2 1k
Cvout2 vout2 0 1p
Rvout3 vout2 vout3 2k
Cvout3 vout3 0 1p
Rvout4 vout3 vout4 2k
Cvout4 vout4 0 1p
Rvoutlag vout4 voutlag 10k
Cvoutlag voutlag 0 1p
Bgaincopy gaincopy 0 V = v(gain)
Rgainlag gaincopy gainlag 10k
Cgainlag gainlag 0 1p
Bquiet quiet 0 V = v(gates_settled) > 0.5 && abs(v(vout4) - v(voutlag)) < {0.25e-2*drift_limit_pct}*abs(v(vout4))
+ && abs(v(gaincopy) - v(gainlag)) < 0.25e-3*abs(v(gaincopy)) ? 1 : 0
Rquiet quiet 0 1meg

* schedule
* Phase 1 counts its quiet spell only once every start clamp has let go, so
* that no window lies under a clamp.
* Every timer is held at zero in the operating point, where a constant
* current would charge it to its current times 1e15. Phase 1 holds vrf until quiet for tquiet. Phase 2 holds 900 mV until S_H is
* reached with its gates settled. Phase 3 holds vrf until quiet for tquiet, or
* until the control is back in its rising state, whose settled point phase 1
* has already measured. Each phase also ends at its limit, which the
* measurement then refuses.
Brising2 0 rising2 I = 1p*1e10*(v(phase) < 1.5 ? (v(sel2) > 0.5*v(vdd) ? 1 : 0) - v(rising2) : 0)
Crising2 rising2 0 1p
Rrising2 rising2 0 1e15
Brising3 0 rising3 I = 1p*1e10*(v(phase) < 1.5 ? (v(sel3) > 0.5*v(vdd) ? 1 : 0) - v(rising3) : 0)
Crising3 rising3 0 1p
Rrising3 rising3 0 1e15
Bquiet1 0 quiet1 I = 1p*(time > {tclamp} && v(start_held) < 0.5 && v(phase) < 1.5 && v(quiet) > 0.5 ? 1/{tquiet} : -1e10*v(quiet1))
Cquiet1 quiet1 0 1p
Rquiet1 quiet1 0 1e15
Bdone1 0 done1 I = 1p*1e10*(({power_up} > 0.5 ? v(start_done) > 0.5 : v(quiet1) > 1 || time > {tphase1max}) ? 1 - v(done1) : 0)
Cdone1 done1 0 1p
Rdone1 done1 0 1e15
Btime2 0 time2 I = 1p*(time > 0 && v(done1) > 0.5 ? 1/{tphase2max} : 0)
Ctime2 time2 0 1p
Rtime2 time2 0 1e15
Bdone2 0 done2 I = 1p*1e10*(v(done1) > 0.5 && (v(sel2) < 0.5*v(vdd) && v(sel3) < 0.5*v(vdd) && (v(gates_settled) > 0.5 || {power_up} > 0.5) || v(time2) > 1) ? 1 - v(done2) : 0)
Cdone2 done2 0 1p
Rdone2 done2 0 1e15
Btime3 0 time3 I = 1p*(time > 0 && v(done2) > 0.5 ? 1/{tphase3max} : 0)
Ctime3 time3 0 1p
Rtime3 time3 0 1e15
Bquiet3 0 quiet3 I = 1p*(time > 0 && v(phase) > 2.5 && v(quiet) > 0.5 ? 1/{tquiet} : -1e10*v(quiet3))
Cquiet3 quiet3 0 1p
Rquiet3 quiet3 0 1e15
Breturned returned 0 V = v(phase) > 2.5 && (v(sel2) > 0.5*v(vdd)) == (v(rising2) > 0.5) && (v(sel3) > 0.5*v(vdd)) == (v(rising3) > 0.5) ? 1 : 0
Rreturned returned 0 1meg
Bdone3 0 done3 I = 1p*1e10*(v(done2) > 0.5 && (v(quiet3) > 1 || v(returned) > 0.5 || v(time3) > 1) ? 1 - v(done3) : 0)
Cdone3 done3 0 1p
Rdone3 done3 0 1e15
Bphase phase 0 V = 1 + (v(done1) > 0.5 ? 1 : 0) + (v(done2) > 0.5 ? 1 : 0) + (v(done3) > 0.5 ? 1 : 0)
Rphase phase 0 1meg
Bhigh high 0 V = v(phase) > 1.5 && v(phase) < 2.5 ? 1 : 0
Rhigh high highsmooth 1k
Chigh highsmooth 0 0.3p
Btarget target 0 V = ({power_up} > 0.5 ? {vrf}*v(rf_on) : {vrf}) + (0.9 - {vrf})*v(highsmooth)
Btimeend 0 timeend I = 1p*(time > 0 && v(done3) > 0.5 ? 1/{tend} : 0)
Ctimeend timeend 0 1p
Rtimeend timeend 0 1e15
Bdone done 0 V = v(timeend) > 1 ? 1 : 0
Rdone done 0 1meg
Blimit drift_limit 0 V = {drift_limit_pct}
Rlimit drift_limit 0 1meg

.csparam power_up={power_up}
.csparam tstop_run={tstop_run}
.csparam tout=1n

.control
set num_threads=1
if power_up > 0.5
  option interp
  save v(port_energy) v(load_energy) v(vout_area) v(port_square) v(target) v(sel2) v(sel3) v(vdd) v(phase) v(done)
  stop when v(done) > 0.5
  tran $&tout $&tstop_run 0 $&tstep
  set wr_singlescale
  set wr_vecnames
  set numdgt=12
  wrdata start.txt v(port_energy) v(load_energy) v(vout_area) v(port_square) v(target) v(sel2) v(sel3) v(vdd) v(phase)
else
  save v(rfp) v(rfn) i(vsensep) i(vsensen) v(vout) v(tap) v(sel2) v(sel3) v(gate2p) v(gate2n) v(gate3p) v(gate3n) v(vdd) v(phase) v(target) v(gain) v(drift_limit) v(done)
  stop when v(done) > 0.5
  tran $&tstep $&tstop 0 $&tstep

  let vd = v(rfp) - v(rfn)
  let pport = v(rfp)*i(vsensep) + v(rfn)*i(vsensen)
  let pload = v(vout)*v(vout)/@rload[resistance]
  set wr_singlescale
  set wr_vecnames
  wrdata rect.txt vd pport pload v(vout) v(tap) v(sel2) v(sel3) v(gate2p) v(gate2n) v(gate3p) v(gate3n) v(vdd) v(phase) v(target) v(gain) v(drift_limit)
end
.endc
