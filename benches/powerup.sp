xo32k power-up bench, the current from VDD while VDD18 is absent and while it ramps

* ngspice builds with OpenMP run BSIM4 on two threads unless told otherwise.
.option num_threads=1 gmin=1e-18
* RUN LENGTH
* cycles of 32.768 kHz with VDD18 at 0, then ramping
.param period=30.51757813u before=8 ramp=32
.csparam period={period}
.csparam before={before}
.csparam ramp={ramp}

* SUPPLIES
* VDD is up from the start; VDD18 stays at 0 for the first cycles and then ramps.
vdd vdd 0 {vdd}
vdd18 vdd18 0 pwl(0 0 {before * period} 0 {(before + ramp) * period} {vdd18})

* OSCILLATOR
x1 xin xout vdd vdd18 0 xo_top
c0 xin xout {xtal_c0}
cpin_in xin 0 {xtal_cpin}
cpin_out xout 0 {xtal_cpin}

.control
let step = period / 32
let up = before * period
let stop = (before + ramp) * period
tran $&step $&stop
let i_vdd = -i(vdd)
meas tran i_absent avg i_vdd from=0 to=$&up
meas tran i_ramping avg i_vdd from=$&up to=$&stop
let i_vdd_absent_na = i_absent * 1e9
let i_vdd_ramp_na = i_ramping * 1e9
let i_vdd_na = i_vdd_absent_na
if i_vdd_ramp_na > i_vdd_na
  let i_vdd_na = i_vdd_ramp_na
end
let vctrl_end = v(x1.vctrl)[length(v(x1.vctrl)) - 1]
let pg_end = v(x1.pg)[length(v(x1.pg)) - 1]
print i_vdd_absent_na i_vdd_ramp_na i_vdd_na pg_end
.endc

.end
