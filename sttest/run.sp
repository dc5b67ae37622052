* stress test netlist
.include stress_stubs.spice
.include cells.spice
Vp rfp 0 0.3
Vn rfn 0 -0.4
Vout vout 0 2.0
Vdd vdd 0 1.2
Vstate state1 0 -0.5
Rrange range 0 1k
Rreset rst_n 0 1k
Rstate state0 0 1k
Vhigh highseen 0 1.2
Vkept middlekept 0 1.2
xdut rfp rfn vout vdd 0 range rst_n state1 state0 plural_harvest
.control
set filetype=binary
tran 10p 3n
write stress.raw
.endc
.end
