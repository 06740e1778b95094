* A linear stand-in for xo_top, written for tests/test_steady_bench.py: load capacitors at each pin,
* a resistor across the pins, a weak resistor that gives the pins a DC level and a resistor on each
* rail that draws a known current, 100 nA from VDD and 30 nA from VDD18. The hand calculation of
* the figures is in the test.
.subckt xo_top XIN XOUT VDD VDD18 VSS
CIN XIN VSS 10p
COUT XOUT VSS 20p
RACROSS XIN XOUT 200k
RGROUND XOUT VSS 1g
RLOAD VDD VSS 3meg
RLOAD18 VDD18 VSS 60meg
.ends
