xo32k gm bench, Gm,eq of xo_core and xo_core_plain at the start-up point

* ngspice builds with OpenMP run BSIM4 on two threads unless told otherwise.
.option num_threads=1

* SUPPLY
vdd vdd 0 {vdd}

* CELLS
xcore xin_core xout_core vdd vdd 0 bp_core bn_core xo_core
xplain xin_plain xout_plain vdd vdd 0 bp_plain bn_plain xo_core_plain

* BULK BIAS
* The same 1 GOhm pulls set the bulk DC of both cells. The plain cell's bulks are then held
* quiet by 1 F, so that it stands for a standard inverter and its bulks do not follow XIN
* through the gate-to-bulk capacitance.
rbp_core bp_core 0 1g
rbn_core bn_core vdd 1g
rbp_plain bp_plain 0 1g
rbn_plain bn_plain vdd 1g
cbp_plain bp_plain 0 1
cbn_plain bn_plain vdd 1

* LOAD CAPACITORS
cin_core xin_core 0 {10.5p + xtal_cpin}
cout_core xout_core 0 {10.5p + xtal_cpin}
cin_plain xin_plain 0 {10.5p + xtal_cpin}
cout_plain xout_plain 0 {10.5p + xtal_cpin}

* AC CURRENT INJECTION
iin_core 0 xin_core dc 0 ac 1
iout_core 0 xout_core dc 0 ac 0
iin_plain 0 xin_plain dc 0 ac 1
iout_plain 0 xout_plain dc 0 ac 0

.control
* A failed operating point must stop the run. ngspice would otherwise fall back to a
* 10 us transient, far short of the time that Rf and the 1 GOhm bulk pulls need to settle.
optran 1 1 1 0 10u 0

* Z MATRIX COLUMNS
ac lin 1 32768 32768
set first = $curplot
alter iin_core acmag=0
alter iin_plain acmag=0
alter iout_core acmag=1
alter iout_plain acmag=1
ac lin 1 32768 32768

* ADMITTANCES
* Port currents flow into the cell, so an inverting stage has y21 = +gm and
* its Gm,eq (gm - gds) is Re(y21) - Re(y22).
let det_core = {$first}.v(xin_core) * v(xout_core) - v(xin_core) * {$first}.v(xout_core)
let y21_core = -{$first}.v(xout_core) / det_core
let y22_core = {$first}.v(xin_core) / det_core
let gmeq_core = real(y21_core) - real(y22_core)

let det_plain = {$first}.v(xin_plain) * v(xout_plain) - v(xin_plain) * {$first}.v(xout_plain)
let y21_plain = -{$first}.v(xout_plain) / det_plain
let y22_plain = {$first}.v(xin_plain) / det_plain
let gmeq_plain = real(y21_plain) - real(y22_plain)

* FIGURES
let gm_boost = gmeq_core / gmeq_plain
let gmeq_ns = gmeq_core * 1e9
let gmeq_plain_ns = gmeq_plain * 1e9
print gm_boost
print gmeq_ns
print gmeq_plain_ns
.endc

.end
