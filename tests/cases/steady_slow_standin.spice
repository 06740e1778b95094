* A stand-in for xo_top with one slow node, written for tests/test_steady_bench.py: the pins as in
* steady_linear_standin.spice, and node SLOW with 100 pF and 1 Gohm to VSS, a time constant of 0.1 s.
.subckt xo_top XIN XOUT VDD VDD18 VSS
CIN XIN VSS 10p
COUT XOUT VSS 20p
RACROSS XIN XOUT 200k
RGROUND XOUT VSS 1g
CSLOW SLOW VSS 100p
RSLOW SLOW VSS 1g
RFEED VDD SLOW 1g
.ends
