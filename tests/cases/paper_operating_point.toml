# An 80 mV 0.54 nW, 32 kHz Crystal Oscillator Using Capacitive Positive Feedback in 180 nm CMOS
# for Real-Time Clock Applications, section III.A, at its 80 mV supply.
# The paper gives no gm. Its gmb sum is printed as 83 nS, although 31 nS and 53 nS add to 84 nS.
gds = 137e-9           # S
gmbp = 31e-9           # S
gmbn = 53e-9           # S
feedback_gain = 0.25   # Af, "approximately 0.25"
loop_gain = 0.15
gmeq = 517e-9          # S, from the paper's simulation
enhancement = 0.306    # Gm,eq over that of a standard inverter, less 1
