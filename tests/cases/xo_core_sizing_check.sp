xo_core schematic at the start-up point, operating point and admittances at 32.768 kHz for the sizing check

* The test fills in the model header, the netlist path, the gm bench's servo and the device
* figures, each of them a sum over the fingers of one device.
{MODELS}
.include {NETLIST}
.csparam vhalf={vdd/2}
.csparam vbp_top={vdd18}

* SUPPLY AND CELL
vdd vdd 0 {vdd}
xcell xin xout vdd vdd 0 bp bn xo_core

* BULK PULLS AND LOADS AS IN THE GM BENCH
vbp bp_source 0 {vdd}
vbn bn_source 0 {vdd}
rbp bp bp_source 100meg
rbn bn bn_source 100meg
cin xin 0 {4p + xtal_cpin}
cout xout 0 {12p + xtal_cpin}

* AC CURRENT INJECTION
iin 0 xin dc 0 ac 1
iout 0 xout dc 0 ac 0

.control
* A failed operating point must stop the run rather than fall back to a short transient.
optran 1 1 1 0 10u 0

{SERVO}
{DEVICE_FIGURES}

* Z MATRIX COLUMNS
ac lin 1 32768 32768
set first = $curplot
alter iin acmag=0
alter iout acmag=1
ac lin 1 32768 32768

* ADMITTANCES
let det = {$first}.v(xin) * v(xout) - v(xin) * {$first}.v(xout)
let y11 = v(xout) / det
let y12 = -v(xin) / det
let y21 = -{$first}.v(xout) / det
let y22 = {$first}.v(xin) / det
let y11_real = real(y11)
let y11_imag = imag(y11)
let y12_real = real(y12)
let y12_imag = imag(y12)
let y21_real = real(y21)
let y21_imag = imag(y21)
let y22_real = real(y22)
let y22_imag = imag(y22)
print y11_real y11_imag y12_real y12_imag y21_real y21_imag y22_real y22_imag

* BULK GAIN FROM XOUT
* Taken from the column with the current into XOUT, where XIN moves by about 1 % of XOUT.
let afp = v(bp) / v(xout)
let afn = v(bn) / v(xout)
let afp_mag = mag(afp)
let afn_mag = mag(afn)
let afp_real = real(afp)
let afn_real = real(afn)
print afp_mag afn_mag afp_real afn_real
.endc

.end
