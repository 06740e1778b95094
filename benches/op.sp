xo32k op bench, the operating point of xo_top at zero amplitude

* ngspice builds with OpenMP run BSIM4 on two threads unless told otherwise. KLU, because the
* default sparse solver spent 50 s factoring the ss_cold operating point against 0.1 s for KLU.
* itl1, because with the XIN preset switch Newton needs over 1000 iterations in some ss_cold samples.
.option num_threads=1 gmin=1e-18 klu itl1=10000

* SUPPLIES
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}

* OSCILLATOR
* No motional branch, so the point is the one at zero amplitude.
x1 xin xout vdd vdd18 0 xo_top
c0 xin xout {xtal_c0}
cpin_in xin 0 {xtal_cpin}
cpin_out xout 0 {xtal_cpin}

.control
* A failed operating point must stop the run, not fall back to a short transient.
optran 1 1 1 0 10u 0
op

* LEVELS
let vcore = v(x1.vcore)
let vctrl = v(x1.vctrl)
let vh = v(x1.vh)
let xin = v(xin)
let xout = v(xout)
let bp = v(x1.bp)
let bn = v(x1.bn)
let trip_error_mv = (v(xout) - v(x1.vcore) / 2) * 1000
print vcore vctrl vh xin xout bp bn trip_error_mv

* CURRENTS
* The header and its replica reach VDD through the power switch, so the core current is what
* its two fingers carry less the replica's. The BN pull comes from VDD18.
let i_vdd_na = -i(vdd) * 1e9
let i_vdd18_na = -i(vdd18) * 1e9
let i_switch = @m.x1.xrmsw_0.msky130_fd_pr__nfet_01v8[id] + @m.x1.xrmsw_1.msky130_fd_pr__nfet_01v8[id]
let i_replica = @m.x1.xrmhr_0.msky130_fd_pr__pfet_01v8_lvt[id]
let i_pull = @m.x1.xrmnpmout_0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x1.xrmnpmout_1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_pull = i_pull + @m.x1.xrmnpmout_2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x1.xrmnpmout_3.msky130_fd_pr__pfet_01v8_lvt[id]
let i_core_na = (i_switch - i_replica) * 1e9
let i_pull_na = i_pull * 1e9
let i_replica_na = i_replica * 1e9
let i_bias_na = (@m.x1.xrbmn1_0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.x1.xrbmn1_1.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9
print i_vdd_na i_vdd18_na i_core_na i_replica_na i_pull_na i_bias_na

* BULK LOOP GAIN
* Every finger of a device sits at the same bias, so one finger's figures times the count
* give the device's. The bound takes C1 and C2 as ideal couplers, so the loop gain proper is
* this times the coupling of each capacitor against its bulk's own capacitance.
let gmb = 90 * @m.x1.xcmp_0.msky130_fd_pr__pfet_01v8_lvt[gmbs] + 220 * @m.x1.xcmn_0.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gds = 90 * @m.x1.xcmp_0.msky130_fd_pr__pfet_01v8_lvt[gds] + 220 * @m.x1.xcmn_0.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm_fb = 2 * @m.x1.xcmfn_0.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.x1.xcmfp_0.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_fb = 2 * @m.x1.xcmfn_0.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.x1.xcmfp_0.msky130_fd_pr__pfet_01v8_lvt[gds]
let feedback_gain = gm_fb / gds_fb
let loop_gain_bound = feedback_gain * gmb / gds
print feedback_gain loop_gain_bound
.endc

.end
