* A stand-in for xo_top whose Rf settles within 300 cycles at tt, written for
* tests/test_steady_bench.py: the pin capacitors of steady_linear_standin.spice, XOUT held at
* 150 mV by a divider from VDD, and Rf as two pFETs of unequal width, so that the swing across
* them is rectified and XIN rests away from XOUT's mean.
.subckt xo_top XIN XOUT VDD VDD18 VSS
CIN XIN VSS 10p
COUT XOUT VSS 20p
RTOP VDD XOUT 1meg
RBOTTOM XOUT VSS 1meg
XRF_0 RFMID RFMID XIN RFMID sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35
XRF_1 XOUT RFMID RFMID RFMID sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends
