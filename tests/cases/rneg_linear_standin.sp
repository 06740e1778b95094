Negative resistance of a linear stand-in for the core, with C0, the pin loads and an AC current from XOUT to XIN

* The test writes a .param line for gm, gds, cgs, cds, cgd, cload and c0 after the title.
.subckt standin XIN XOUT
gmain XOUT 0 XIN 0 {gm}
rds XOUT 0 {1/gds}
cgs XIN 0 {cgs}
cds XOUT 0 {cds}
cgd XIN XOUT {cgd}
rf XIN XOUT 1e12
.ends standin

.option gmin=1e-18 num_threads=1

xcore xin xout standin

* CRYSTAL SHUNT AND PIN LOADS
c0 xin xout {c0}
cin xin 0 {cload}
cout xout 0 {cload}

* MOTIONAL BRANCH TERMINALS
idrive xout xin dc 0 ac 1

.control
ac lin 1 32768 32768
let zin_real = real(v(xin) - v(xout))
let zin_imag = imag(v(xin) - v(xout))
print zin_real
print zin_imag
.endc

.end
