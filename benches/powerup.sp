xo32k power-up bench, the current from VDD while VDD18 is absent and, at the hot corner, while it ramps

* ngspice builds with OpenMP run BSIM4 on two threads unless told otherwise. KLU, because the
* default sparse solver spent 50 s factoring the ss_cold operating point against 0.1 s for KLU.
* itl1, because with the XIN preset switch Newton needs over 1000 iterations in some ss_cold samples.
.option num_threads=1 gmin=1e-18 klu itl1=10000
* RUN LENGTH
* cycles of 32.768 kHz with VDD18 at 0, then ramping; the ramp runs above hot (C) only, where the
* devices are strongest and the drain is largest
.param period=30.51757813u before=2 ramp=8 hot=50
.csparam period={period}
.csparam before={before}
.csparam ramp={ramp}
.csparam hot={hot}

* SUPPLIES
* VDD is up from the start; VDD18 is at 0 at the operating point and ramps in the transient.
vdd vdd 0 {vdd}
vdd18 vdd18 0 pwl(0 0 {before * period} 0 {(before + ramp) * period} {vdd18})
btemp celsius 0 v=temper

* OSCILLATOR
x1 xin xout vdd vdd18 0 xo_top
c0 xin xout {xtal_c0}
cpin_in xin 0 {xtal_cpin}
cpin_out xout 0 {xtal_cpin}

.control
* before any analysis, so that these stay in the const plot that every later plot sees
let step = period / 32
let up = before * period
let stop = (before + ramp) * period
op
let i_vdd_absent_na = -i(vdd) * 1e9
let celsius = v(celsius)
print i_vdd_absent_na celsius
if celsius > hot
  tran $&step $&stop
  let i_vdd = -i(vdd)
  meas tran i_ramping avg i_vdd from=$&up to=$&stop
  let i_vdd_ramp_na = i_ramping * 1e9
  let i_vdd_na = i_vdd_ramp_na
  if op1.i_vdd_absent_na > i_vdd_na
    let i_vdd_na = op1.i_vdd_absent_na
  end
  let pg_end = v(x1.pg)[length(v(x1.pg)) - 1]
  print i_vdd_ramp_na pg_end i_vdd_na
else
  let i_vdd_na = i_vdd_absent_na
  print i_vdd_na
end
.endc

.end
