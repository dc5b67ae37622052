control: sensed node ramped slowly up and down, with the switch gates as load

.include $ROOT/spice/ctrl_logic.spice
.include $ROOT/spice/control.spice

* default for runs by hand, overridden by the row's own value
.param range_5k=0

* Switch width of one leg in each bank. Each enable drives the gates of its
* two legs through 207 kOhm of rhigh, with 150 fF at the driver end for each
* leg, as the switch cells draw them. The gates are kit NMOS at 5 um a finger.
.param wswitch2=2000u wswitch3=3000u
.param fingers2={wswitch2/5u} fingers3={wswitch3/5u}

* Gate load of one enable. The channel sits at the bench's DC level and the
* bulk returns to WB through 207 kOhm, as the switch wells will. The isolated
* well of the switch cell is left to the core's benches.
.subckt enable_load EN WB CH w=1500u nf=300
XCP EN 0 cap_cmim w=10.0e-6 l=10.0e-6 m=1
XCN EN 0 cap_cmim w=10.0e-6 l=10.0e-6 m=1
XRGP EN GP 0 rhigh w=0.5e-6 l=70e-6 m=1 b=0
XRGN EN GN 0 rhigh w=0.5e-6 l=70e-6 m=1 b=0
XMP CH GP CH WP sg13_lv_nmos w={w} l=0.13u ng={nf} m=1
XMN CH GN CH WN sg13_lv_nmos w={w} l=0.13u ng={nf} m=1
XRBP WP WB 0 rhigh w=0.5e-6 l=70e-6 m=1 b=0
XRBN WN WB 0 rhigh w=0.5e-6 l=70e-6 m=1 b=0
.ends enable_load

* supplies and the switches' DC level
VDD VDD 0 {vdd}
VRF RF 0 0.3

* static pins, with real edges through 1 kOhm
VRANGE RANGE_DRIVE 0 pwl(0 0 0.2u 0 0.202u {range_5k*vdd})
RRANGE RANGE_DRIVE RANGE 1k
VRESET RESET_DRIVE 0 pwl(0 0 1u 0 1.002u {vdd})
RRESET RESET_DRIVE RST_N 1k

* Sensed node: 0.15 V until 4 us, up to 0.75 V over 25 us, held for 4 us,
* down over 50 us and held to the end. The slower fall keeps the two bank
* returns apart, so each one's charge can be read. A seeded uniform 5 mV
* disturbance changes every 50 ns. The rectifier's first-stage output is
* estimated at 5 kOhm with 0.5 pF, from the stage's conduction resistance and
* the wells and junctions on the node. The disturbance steps start at 13 ns so
* that none lands on a PWL corner, where ngspice stopped on a timestep too small.
VRAMP RAMP 0 pwl(0 0.15 4u 0.15 29u 0.75 33u 0.75 83u 0.15 93u 0.15)
VDISTURB TAP_DRIVE RAMP dc 0 trrandom(1 50n 13n 5m 0)
RSOURCE TAP_DRIVE TAP 5k
CSOURCE TAP 0 0.5p

XDUT TAP EN2 EN3 SH2 SH3 WB VDD 0 RANGE RST_N control

* The line shunts' gates: kit NMOS of 300 and 500 um across lines at the
* switches' DC level, bulk on ground, as in the core
XSHL2 RF SH2 RF 0 sg13_lv_nmos w=300u l=0.13u ng=60 m=1
XSHL3 RF SH3 RF 0 sg13_lv_nmos w=500u l=0.13u ng=100 m=1
XLOAD2 EN2 WB RF enable_load w={wswitch2} nf={fingers2}
XLOAD3 EN3 WB RF enable_load w={wswitch3} nf={fingers3}

* rshunt gives every node 1 TOhm to ground. Without it the kit's resistor model
* leaves a singular matrix at the operating point, and a slow-cold run stopped on
* a timestep too small while a trigger switched. Under gear integration ngspice
* also stopped on a timestep too small at node range in some runs (typical,
* 20 kOhm class, 69.8 us, and two 5 kOhm samples), with the pin capacitance
* raised to 1 pF as well; trapezoidal integration runs.
.options method=trap reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(tap) v(en2) v(en3) v(sh2) v(sh3) v(rst_n) v(vdd) i(vdd) v(xdut.sel2) v(xdut.sel3) v(wb)
tran 10n 93u 0 20n

* table for scripts/control_measure.tcl
set wr_singlescale
set wr_vecnames
wrdata control.txt v(tap) v(en2) v(en3) v(rst_n) v(vdd) i(vdd) v(xdut.sel2) v(xdut.sel3) v(wb)
.endc
