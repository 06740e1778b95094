* xo_core settling after a small kick at the start-up point, a deck body for tests/test_settle.py, which puts the corner's models and the cell before it and fills in the gm bench's servo
.csparam vhalf={vdd/2}
.csparam vbp_top={vdd18}

* START-UP POINT, SAME BULK PULLS AND LOADS AS THE GM BENCH
vdd vdd 0 {vdd}
xcell xin xout vdd vdd 0 bp bn {CELL}
vbp bp_source 0 {vdd}
vbn bn_source 0 {vdd}
rbp bp bp_source 100meg
rbn bn bn_source 100meg
cin xin 0 5p
cout xout 0 13p

* 20 fC into XOUT, about 1.5 mV
ikick 0 xout pulse(0 1n 1u 1u 1u 20u 1)

.control
optran 1 1 1 0 10u 0
{SERVO}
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
