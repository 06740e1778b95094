xo32k zin bench, the impedance that the motional branch sees at the start-up point

* ngspice builds with OpenMP run BSIM4 on two threads unless told otherwise. KLU, because the
* default sparse solver spent 50 s factoring the ss_cold operating point against 0.1 s for KLU.
* itl1, because with the XIN preset switch Newton needs over 1000 iterations in some ss_cold samples.
.option num_threads=1 gmin=1e-18 klu itl1=10000
.csparam rm={xtal_rm}
.csparam cm={xtal_cm}
* 2 pi 32768
.csparam omega=205887.4161

* SUPPLIES
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}

* OSCILLATOR
* The motional branch is left out, so the operating point is the one at zero amplitude.
x1 xin xout vdd vdd18 0 xo_top
c0 xin xout {xtal_c0}
cpin_in xin 0 {xtal_cpin}
cpin_out xout 0 {xtal_cpin}

* AC CURRENT ACROSS THE PINS AND INTO EACH PIN
iacross xout xin dc 0 ac 1
iin 0 xin dc 0 ac 0
iout 0 xout dc 0 ac 0

.control
* A failed operating point must stop the run, not fall back to a short transient.
optran 1 1 1 0 10u 0
op
let vcore = v(x1.vcore)
let vctrl = v(x1.vctrl)
print vcore vctrl

* IMPEDANCE ACROSS THE PINS
ac lin 1 32768 32768
let z = v(xin) - v(xout)
let rneg_ratio = -real(z) / rm
let c_seen = -1 / (omega * imag(z))
let c_seen_pf = c_seen * 1e12
let pull_ppm = cm / (2 * c_seen * c_seen) * 1e-6
print rneg_ratio pull_ppm c_seen_pf

* PIN ADMITTANCES
* Two more columns of the impedance matrix, with the bench's C0 and pins in place, give the
* figures that the Pierce formula of the tests takes.
alter iacross acmag=0
alter iin acmag=1
ac lin 1 32768 32768
set first = $curplot
alter iin acmag=0
alter iout acmag=1
ac lin 1 32768 32768
let z11 = {$first}.v(xin)
let z21 = {$first}.v(xout)
let z12 = v(xin)
let z22 = v(xout)
let det = z11 * z22 - z12 * z21
let y11 = z22 / det
let y12 = -z12 / det
let y21 = -z21 / det
let y22 = z11 / det
* Port currents flow into the network, so an inverting stage has y21 = +gm.
let gmeq_us = (real(y21) - real(y22)) * 1e6
let c_in_pf = imag(y11 + y12) / omega * 1e12
let c_out_pf = imag(y22 + y21) / omega * 1e12
let c_bridge_pf = -imag(y12) / omega * 1e12
print gmeq_us c_in_pf c_out_pf c_bridge_pf
.endc

.end
