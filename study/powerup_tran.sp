xo32k power-up transient of xo_top with the crystal at rest, outside CI

.option num_threads=1 gmin=1e-18 klu
.param period=30.51757813u before=2 ramp=8
vdd vdd 0 {vdd}
vdd18 vdd18 0 pwl(0 0 {before * period} 0 {(before + ramp) * period} {vdd18})
x1 xin xout vdd vdd18 0 xo_top
c0 xin xout {xtal_c0}
cpin_in xin 0 {xtal_cpin}
cpin_out xout 0 {xtal_cpin}

.control
tran 10u 80m uic
meas tran t_pg when v(x1.pg)=0.9 rise=1
meas tran t_open when v(x1.pgs)=0.9 fall=1
let n = length(time) - 1
let xin_end = v(xin)[n]
let xout_end = v(xout)[n]
let vcore_end = v(x1.vcore)[n]
let bp_end = v(x1.bp)[n]
let bn_end = v(x1.bn)[n]
let vctrl_end = v(x1.vctrl)[n]
let da_end = v(x1.rda)[n]
let vh_end = v(x1.vh)[n]
print xin_end xout_end vcore_end bp_end bn_end vctrl_end da_end vh_end
wrdata powerup_tran.txt v(xin) v(xout) v(x1.vcore) v(x1.bp) v(x1.bn) v(x1.vctrl) v(x1.rda) v(x1.vh) v(x1.pg) v(x1.pgs)
.endc
.end
