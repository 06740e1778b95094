xo32k gm bench, Gm,eq of xo_core and xo_core_plain at the start-up point

* ngspice builds with OpenMP run BSIM4 on two threads unless told otherwise.
.option num_threads=1 gmin=1e-18
.csparam vhalf={vdd/2}
.csparam vbp_top={vdd18}

* SUPPLY
vdd vdd 0 {vdd}

* CELLS
xcore xin_core xout_core vdd vdd 0 bp_core bn_core xo_core
xplain xin_plain xout_plain vdd vdd 0 bp_plain bn_plain xo_core_plain

* BULK PULLS
* Both cells share the pull sources, so they sit at the same DC point. The plain cell's
* bulks are then held quiet by 1 F, so that it stands for a standard inverter and its bulks
* do not follow XIN through the gate-to-bulk capacitance.
vbp bp_source 0 {vdd}
vbn bn_source 0 {vdd}
rbp_core bp_core bp_source 100meg
rbn_core bn_core bn_source 100meg
rbp_plain bp_plain bp_source 100meg
rbn_plain bn_plain bn_source 100meg
cbp_plain bp_plain 0 1
cbn_plain bn_plain 0 1

* LOAD CAPACITORS
cin_core xin_core 0 {4p + xtal_cpin}
cout_core xout_core 0 {12p + xtal_cpin}
cin_plain xin_plain 0 {4p + xtal_cpin}
cout_plain xout_plain 0 {12p + xtal_cpin}

* AC CURRENT INJECTION
iin_core 0 xin_core dc 0 ac 1
iout_core 0 xout_core dc 0 ac 0
iin_plain 0 xin_plain dc 0 ac 1
iout_plain 0 xout_plain dc 0 ac 0

.control
* A failed operating point must stop the run. ngspice would otherwise fall back to a
* 10 us transient, far short of the time that Rf and the bulk pulls need to settle.
optran 1 1 1 0 10u 0

* BALANCE SERVO
* BP's source is bisected until XOUT sits at VDD/2, which the n-well servo holds in xo_top.
let low = 0
let high = vbp_top
repeat 24
  let middle = (low + high) / 2
  alter vbp dc = $&middle
  op
  if v(xout_core) > vhalf
    let low = middle
  else
    let high = middle
  end
end
let bp_mv = v(bp_core) * 1000
let trip_error_mv = (v(xout_core) - vhalf) * 1000
print bp_mv
print trip_error_mv
set balanced = 0
if abs(trip_error_mv) < 5
  set balanced = 1
end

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
* Without a balanced trip point the cell is not where xo_top would hold it, so no figure is printed.
let gm_boost = gmeq_core / gmeq_plain
let gmeq_ns = gmeq_core * 1e9
let gmeq_plain_ns = gmeq_plain * 1e9
if $balanced = 1
  print gm_boost
  print gmeq_ns
  print gmeq_plain_ns
else
  echo "no figure: the BP source range leaves XOUT off VDD/2"
end
.endc

.end
