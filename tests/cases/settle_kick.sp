* xo_core settling after a small kick, a deck written for tests/test_settle.py; {CORNER}, {TEMP}, {NETLIST} and {CELL} are filled in by the test
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {CORNER}
.temp {TEMP}
.include {NETLIST}
.option num_threads=1
.param vdd=0.3

* START-UP POINT, SAME BULK PULLS AS THE GM BENCH
vdd vdd 0 {vdd}
xcell xin xout vdd vdd 0 bp bn {CELL}
rbp bp 0 1g
rbn bn vdd 1g
cin xin 0 11.5p
cout xout 0 11.5p

* 20 fC into XOUT, about 1.7 mV
ikick 0 xout pulse(0 1n 1u 1u 1u 20u 1)

.control
optran 1 1 1 0 10u 0
op
let xout_op = v(xout)
print xout_op
tran 20u 40m 0 20u
meas tran highest max v(xout) from=1m to=40m
meas tran lowest min v(xout) from=1m to=40m
let xout_max = highest
let xout_min = lowest
print xout_max xout_min
.endc
.end
