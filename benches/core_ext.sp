core alone from its extracted netlist: efficiency in S_L, enables driven from the bench

* The header sets vdd and the core's netlist. The run starts near the
* settled rails of S_L at 450 mV (the core bench's crossing runs), so 2.5 us
* reach the window at the end.
.param vrf=0.45 en2=1 en3=1 rload=20k tstop=2.5u window=20n
.param ic_vout=0.9 ic_tap=0.3 ic_v2=0.6
.csparam tstop={tstop}
.csparam window={window}
.csparam rload={rload}

* ideal floating differential sine, 1 GOhm only for the operating point
VPORT RFP RFN sin(0 {vrf} 1G)
RCMP RFP 0 1G
RCMN RFN 0 1G

* enables through the control's driver resistance, high level VDD
VEN2 DRV2 0 {vdd*en2}
REN2 DRV2 EN2 10k
VEN3 DRV3 0 {vdd*en3}
REN3 DRV3 EN3 10k

* well return, half of VDD from the control's divider (3.3 MOhm) with its
* 52 pF to the supply and ground
VWB WBDRV 0 {0.5*vdd}
RWB WBDRV WB 3.3Meg
CWB WB 0 52p

* line shunts' gates, high while the bank is out, as the control drives them
VSH2 SH2 0 {vdd*(1-en2)}
VSH3 SH3 0 {vdd*(1-en3)}

XDUT RFP RFN VOUT TAP EN2 EN3 SH2 SH3 WB 0 core
RLOAD VOUT 0 {rload}

.ic v(vout)={ic_vout} v(tap)={ic_tap} v(xdut.v2)={ic_v2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(rfp) v(rfn) i(vport)
* keep only the window and 2 ns before it
let tsave = tstop - window - 2n
tran 20p $&tstop $&tsave 20p
let pport = -(v(rfp) - v(rfn)) * i(vport)
let pload = v(vout) * v(vout) / rload
wrdata core.txt pport pload v(vout)
.endc
.end
