# Steady search

The steady bench finds the slow state at which the regulated oscillator neither grows nor drifts,
and reads the swing, the supply current, the frequency and the regulation loop's damping there.
The motional branch is replaced by a current Im at 32.768 kHz between the pins, with C0 and the
pin capacitance in place. The unknowns are ln Im and the mean of every node that is much slower
than one evaluation at the corner. Their residuals are the net resistance Rnet = Rm + Re Z1 that
the branch sees, over Rm, and the current in each slow node's DC paths averaged over whole
measured cycles. Newton's method with a finite-difference Jacobian and Broyden updates drives
them to zero.

`benches/steady.py` and `benches/line.py` are command benches in `signoff/xo32k.toml`. The
search is in `dromo/search.py`, the evaluation deck and its figures in `dromo/steady.py`, the
solver and the damping in `dromo/newton.py`, and the cycle arithmetic in `dromo/periodic.py`.
One ngspice process serves a whole search through its shared library (`dromo/ngspice.py`), so
the models are read once a corner.

## Evaluation

| Step | What is done |
|---|---|
| start | the zero-amplitude operating point, the impedance across the pins, and every net's admittance at 522 Hz read as a parallel RC |
| plan | a net whose time constant times 4 exceeds 24 cycles is a candidate unknown; the others set the settling cycles (4 time constants, at least 16) |
| warm-up | 32 cycles from the zero-amplitude point with Im in sine phase, aimed at 100 mV across the pins |
| sort | each candidate is started 5 mV off in turn; it stays an unknown if it keeps at least half of that over the measured cycles |
| evaluation | settling cycles and 6 measured cycles, 64 time steps a cycle, reltol 1e-4 |
| damping | a fresh Jacobian at the root and one run per slow node with a known current injected |

Every evaluation starts each net where the point that the search stands on ended, at a whole
cycle of Im, so only the change of the unknowns has to settle. A slow node starts at its new mean
plus where its waveform stood against its mean then. The starting values are set by a hold on
every net, a 1 mS conductance to its own source that fades within nanoseconds of the start of
the transient. The plan named `.ic` on labelled nets for this. We did not use it because a new
`.ic` value needs a reset, which reads the kit's models again and took 7 to 9 s, as long as an
evaluation. The holds are set with `alter`, which needs no reset. The 299 inner nodes of the
bias resistor are not held, since they sit at DC, and neither are the bias and the power-good,
which see nothing of the oscillation.

A node's DC-path current is the sum of the pin currents of the devices on it. ngspice gives a
MOSFET's id as the channel's magnitude whatever the pins' order, its vds with the polarity's
sign, and its ibd and ibs as positive when forward-biased, for either polarity, so the sign of
each pin's current is taken from vds (`steady.pin_current`). At the zero-amplitude point these
currents cancel at every node that the search reads to within 1e-3 of the largest
(`tests/test_steady_bench.py`).

The noise of a residual is its scatter about a straight line through the measured cycles, so a
node that relaxes during the run is not taken for noise. A Jacobian column whose largest change
is below three times that noise fails the search. A search also stops without a root when Im
falls below 0.02 nA with Rnet still positive, runs past 5 uA, alternates from cycle to cycle by
more than 5 % (a period-2 state), or reaches its limit of 24 evaluations after the sort.

## Loop damping

At the root the rates of the slow state are

    d ln(Im)/dt = -Rnet / (2 Lm),    dV/dt = C^-1 I

with the Jacobian giving the changes of Rnet and I. C^-1 comes from one run a slow node with a
known current injected, each against a run from the same start without it. The injected node and
the nodes coupled to it drift as dV/dt = C^-1 (G dV + dI), with G the conductance block of the
Jacobian, and C^-1 is fitted over every cycle of the runs. On a stand-in node of 100 pF the fit
gives 1e10 per farad within 3 %. loop_damping is the least damping ratio among the eigenvalues
slower than one over the evaluation window.

## Results on the schematic

From `signoff sim signoff/xo32k.toml steady --schematic` and the same for `line` on commit
7242450, the six runs side by side on one core each.

| Corner | Outcome | Unknowns after the sort | Evaluations | Time |
|---|---|---|---|---|
| tt | no root: the Jacobian's column for XIN is below the noise, with BP pinned at VSS | Im, XIN, VF, VH | 24 | 474 s |
| ss_cold | no root: no Newton step lowers the residuals, with BP pinned at VSS | Im, XIN, BN, VF, VH | 31 | 661 s |
| ff_hot | root | Im | 16 | 384 s |

At the ff_hot root the swing at XOUT is 144.4 mV, the current from VDD 96.7 nA and from VDD18
14.7 nA, the frequency 22.5 ppm low, VCORE 0.117 V and VCTRL 0.619 V, with Im of 264.5 nA. Its
one slow mode is the envelope's, at -5.34 per second (a time constant of 0.19 s), so
loop_damping is 1. That rate is -Rm / (2 Lm) times the change of Rnet with ln Im, 2.4 Rm by the
search's own points (Rnet 0.018 Rm at 264.5 nA and 0.378 Rm at 307.3 nA). The line bench,
started from that root, finds 21.1 ppm low at 0.25 V and 24.0 ppm low at 0.5 V (swing 141.4 and
149.2 mV), so line_ppm_v is 11.8.

At tt the last run had Im of 385 nA, a swing of 175 mV, Rnet of -0.07 Rm, VCORE 158 mV and XOUT's
mean 70.5 mV, against VH of 109 mV. At ss_cold it had Im of 74 nA, a swing of 47 mV, Rnet of
-2.1 Rm, VCORE 295 mV and XOUT's mean 33.7 mV, against VH of 134 mV. In both, BP sat at VSS and
BLB was wound up.

## Envelope run

`benches/envelope.py` integrates the slow state from Im of 1 nA, with every other net at the
zero-amplitude point, by backward-Euler steps. Each step solves x1 = x0 + h f(x1) by Newton's
method with a finite-difference Jacobian taken at the start of the step, and a step may change
ln Im by at most 0.3 and last at most 100 ms. It is not in CI and runs as
`.venv/bin/python benches/envelope.py CORNER FOLDER` on a built tree.

| Corner | settle_ms | overshoot_pct | min_swing_after_start_mvpp | Evaluations | Time |
|---|---|---|---|---|---|
| ff_hot | 891 | 0 | 104.7 | 83 | 23 min |
| tt, ss_cold | not run, since the steady search has no root there | | | | |

The ff_hot run is from the tree of commit e038add, on one core beside a CI run. Its swing
rises without a dip from 2.5 mV and ends at 143.9 mV with Im of 261 nA after 1.49 s, close to the
steady root (144.4 mV at 264.5 nA). The least swing after it first passed 100 mV is counted from
there, and 100 mV stands in for the squarer's need, which is not known until the squarer is
built. No overshoot agrees with loop_damping of 1 at the same corner, which is the one check of
the damping against a second simulation so far. The growth at 1 nA, Rnet of -6.27 Rm, is a rate
of 13.9 per second, and the run's first steps grow ln Im by 0.30 in 21.5 ms, which is the same.

## Findings

- At ff_hot with one MIM unit on VCTRL the oscillation held a period-2 state. The detector and
  the header followed each cycle's swing, so XOUT swung 167 and 88 mV and VCORE sat at 104 and
  63 mV on alternate cycles for all of a 128-cycle transient with Im of 140 nA, started from
  plain `.ic` presets without the holds. With 16 units on VCTRL the same transient settles at
  128 mV. With 8 units it rings for about ten cycles first. VCTRL now has 16 units, which grows
  the regulator to 34,503 um2 (design review, case 53).
- At tt the balance servo runs out of range once the swing passes about 100 mV. BP sits at VSS
  and the servo's integrator (BLB) winds up, while XOUT's mean stays 14 to 40 mV below VCORE/2.
  The plain 96-cycle transient with Im of 100 nA shows the same, BP falling from 574 mV to 0
  within 60 cycles (design review, case 54).
- The residual's scatter understates its error. From one state at tt, Rnet moved by 0.045 Rm
  between a cosine and a sine start and by 0.009 Rm under reltol 1e-5, against a scatter of
  0.0004 Rm, and XIN's current by 0.7 % under the tight tolerances. These cases stay in the tests
  as a listed miss (`miss:steady_residual_noise`).
- The admittance at 522 Hz misjudges nodes inside loops. The replica servo's RD and PD looked 17
  cycles slow at tt but lose a 5 mV preset within the settling cycles, so the sort decides.

## Not built

- The gm bench still reads the boost at the start-up point. Running it at the root needs a root
  at every corner first.
- The envelope run has been made at ff_hot only, and the 40-sample mismatch run of the search is
  not built.
- xo_top is a schematic, so nothing here is after extraction.
