# Steady search

The steady bench finds the slow state at which the regulated oscillator neither grows nor drifts,
and reads the swing, the supply current, the frequency and the regulation loop's damping there.
The motional branch is replaced by a current Im at 32.768 kHz between the pins, with C0 and the
pin capacitance in place. The unknowns are ln Im and the mean of every node that is much slower
than one evaluation at the corner. The residual of Im is the net resistance Rnet = Rm + Re Z1
that the branch sees, over Rm. The residual of XIN, and of Rf's inner net where it is slow, is
the offset at which Rf would carry no DC current, from a side run of Rf's devices. The residual
of every other slow node is the current in its DC paths averaged over whole measured cycles.
Newton's method with a finite-difference Jacobian and Broyden updates drives them to zero.

`benches/steady.py` and `benches/line.py` are command benches in `signoff/xo32k.toml`. The
search is in `dromo/search.py`, the evaluation deck and its figures in `dromo/steady.py`, the
side run in `dromo/side.py`, the DC-path currents in `dromo/dcpath.py`, the solver and the
damping in `dromo/newton.py`, the cycle arithmetic in `dromo/periodic.py` and the kept starts in
`dromo/kept.py`. One ngspice process serves a whole search through its shared library
(`dromo/ngspice.py`), so the models are read once a corner.

## Evaluation

| Step | What is done |
|---|---|
| start | the zero-amplitude operating point, the impedance across the pins, every net's admittance at 522 Hz read as a parallel RC, and the inverter's gain from XIN to XOUT there |
| plan | a net whose time constant times 4 exceeds 24 cycles is a candidate unknown; the others set the settling cycles (4 time constants, at least 16) |
| kept start | the state, unknowns and Jacobian kept for the corner in `tests/cases/steady_start_CORNER.json` |
| sort | where the kept start's candidates differ from the plan's, each candidate is started 5 mV off in turn (XIN 5 mV over the inverter's gain), and it stays an unknown if it keeps at least half of that over the measured cycles |
| error | the first point run again from a sine start; the change of each residual is its absolute error |
| bracket | a run at 20 times the first point's Im where Rnet is negative, or a twentieth where it is positive; Rnet of one sign at both stops the search without a figure |
| evaluation | settling cycles and 6 measured cycles, 64 time steps a cycle, reltol 1e-4 (1e-3 at ss_cold) |
| tolerance | at the root, one Newton step from a sine start's residuals and a sine-start run there; each figure's change to that run is its tolerance |
| damping | a fresh Jacobian at the root and one run per slow node with a known current injected |

Every evaluation starts each net where the point that the search stands on ended, at a whole
cycle of Im, so only the change of the unknowns has to settle. A slow node starts at its new mean
plus where its waveform stood against its mean then. The starting values are set by a hold on
every net, a 1 mS conductance to its own source that fades within nanoseconds of the start of
the transient, set with `alter` so that no reset reads the kit's models again (review case 55).
The 299 inner nodes of the bias resistor are not held, since they sit at DC, and neither are the
bias and the power-good, which see nothing of the oscillation. A search without a kept start
(`python -m dromo.kept CORNER --fresh`) warms up for 32 cycles from the operating point with Im in
sine phase, aimed at 100 mV across the pins, and always sorts.

### Side run of Rf

Rf is one pair of 0.42/1 um lvt pFETs with gates and well on their inner net. With its drawn
diffusion areas it measures 3.3e10 ohm at tt, 9.3e13 ohm at ss_cold and 7.3e7 ohm at ff_hot
(`python -m study.tables` on e6cca9c, table Slow loops), so near the steady point the DC current
into XIN at ss_cold is a few femtoamperes, and a step of XIN changes it by less than the
run's own error (review finding R33). The bench finds Rf's devices from the netlist as every
device that carries DC current from XIN, through nets of its own, to XOUT. Three copies of them
run in the same transient. Each copy's nets are driven through 1 kohm by B sources that follow
XIN, XOUT and the inner net, one copy as they are and one each with XIN or the inner net 1 mV
up. From their DC pin currents in each measured cycle the offsets of XIN and the inner net at
which both would carry no current are solved as one linear step. XIN's offset, in mV, is its
residual. Near the root the offset is small and the step exact. Started 3 mV off on a stand-in
whose Rf settles within 300 cycles, one step fell 16 to 20 % short of the rest that the long
run found (`tests/test_steady_bench.py`).

For the damping and the envelope, a side residual is turned back into a current with the
copies' conductance, with the other solved net at rest.

A node's DC-path current is the sum of the pin currents of the devices on it. ngspice gives a
MOSFET's id as the channel's magnitude whatever the pins' order, its vds with the polarity's
sign, and its ibd and ibs as positive when forward-biased, for either polarity, so the sign of
each pin's current is taken from vds (`dcpath.pin_current`). At the zero-amplitude point these
currents cancel at every node that the search reads to within 1e-3 of the largest
(`tests/test_steady_bench.py`).

### Noise, error and convergence

The noise of a residual is its scatter about a straight line through the measured cycles, so a
node that relaxes during the run is not taken for noise. A Jacobian column is judged against
the noise of the cycle-by-cycle difference between the base run and its stepped run, in which
the errors that both share (the start phase, the tolerances) cancel, and it fails the search
where its largest change is below three times that noise. XIN's step is 3 mV over the
inverter's gain, so that XOUT moves by about 3 mV and the step is still a derivative (R38).
A residual counts as zero within twice its noise plus its absolute error, and the search also
stops where every step is within its tolerance (0.3 mV, XIN's over the gain). A search stops
without a root when Im falls below 0.02 nA with Rnet still positive, runs past 5 uA, alternates
from cycle to cycle by more than 5 % (a period-2 state), brackets no root on Rnet, or reaches its
limit of 24 evaluations after the sort. It then prints the residuals that were not yet zero,
each with its noise and error.

### Kept starts

`tests/cases/steady_start_CORNER.json` holds the root of the last search at the corner, with its
unknowns, Jacobian and every held net's state, or where a search found none, the first point
that it stood on. `make -j2 kept` (`python -m dromo.kept CORNER`) searches again from it and
writes it anew, and each steady and line run leaves the same record in its folder. A kept start
is a start, never a result. A net that it lacks starts at its operating-point level, and a kept
start whose candidates differ from the plan's is sorted again.

## Loop damping

At the root the rates of the slow state are

    d ln(Im)/dt = -Rnet / (2 Lm),    dV/dt = C^-1 I

with the Jacobian giving the changes of Rnet and I, and a side residual turned into its current.
C^-1 comes from one run a slow node with a known current injected, each against a run from the
same start without it. The injected node and
the nodes coupled to it drift as dV/dt = C^-1 (G dV + dI), with G the conductance block of the
Jacobian, and C^-1 is fitted over every cycle of the runs. On a stand-in node of 100 pF the fit
gives 1e10 per farad within 3 %. loop_damping is the least damping ratio among the eigenvalues
slower than one over the evaluation window.

## Results on the schematic

The regulator was repaired on adfe166 (doc/regulator.md): MP at 900 um, the balance servo one
stage onto BP, the detector referred to VH and integrating on DA, and BN throttled with the
header. The search has no root on that circuit at any corner. These are the outcomes of
`python -m dromo.kept NAME --fresh` on adfe166, which wrote the kept starts that CI starts from.

| Corner | Outcome | Unknowns | Runs | Last state |
|---|---|---|---|---|
| tt | no step along Newton's direction lowers the residuals | Im, XIN, BP, DA | 24 | Im 174 nA, 171 mV, Rnet -2.41 Rm, DA 1.79 V |
| ss_cold | no root within 24 evaluations | Im, XIN, FB, DA, VH | 40 | Im 530 nA, 212 mV, Rnet -0.10 Rm |
| ff_hot | no root within 24 evaluations | Im, BP, DA | 39 | Im 172 nA, 198 mV, Rnet -3.81 Rm, DA 1.59 V |

At tt and ff_hot the search stands below the detector's threshold, where DA is at its rail and
the throttle has not begun, and its Newton steps do not carry it over within the limit. At tt
BP's residual is -568 pA against a noise of 0.07 pA, so BP itself is far from rest. At ss_cold
the side run puts XIN's rest 340 mV below its mean, far outside a linear step, as it did before
the repair. The four attempts that led here, with their figures, are in
doc/attempts/steady_root.md. In the `.ci/run` of bd33e85, pinned to two cores, the steady bench started each corner from its
kept start and ran its 24 evaluations without a root. tt ended at Im 214 nA with 190.2 mV of swing
and Rnet -1.76 Rm, DA at 1.76 V and BP at 290 mV. ss_cold ended at 996 nA, 293.6 mV and +0.43 Rm,
so Rnet changed sign between 530 and 996 nA, but with VCTRL at 31 mV the header was not throttled
there and the swing had passed the row. XOUT's mean sat at 91 mV against VH's 142 mV, which keeps
the detector from tripping. ff_hot ended at 167 nA, 194.9 mV and -3.88 Rm.

The balance servo's range cannot be judged at a root, since there is none. At the kept states
(the first point that each search stood on) BP sits at 447 mV at tt and 1648 mV at ff_hot,
inside its range, and at 7.8 mV at ss_cold, where XIN's mean of 191 mV against XOUT's 40 mV pulls
XOUT far below VH (122 mV) and the servo saturates at VSS. So at ss_cold the unsolved XIN, not
the servo's width, is what holds BP at its rail.

The root that ff_hot had on the first regulator (144.0 mV, 112.1 nA,
loop_damping 1, line 12.01 ppm/V in the `.ci/run` of bb3b05c) is not a root of this circuit.

## Envelope run

`benches/envelope.py` integrates the slow state from Im of 1 nA, outside CI. Its method, the
runs on the regulated circuit and the start-up times are in doc/startup.md. On the first
regulator (e038add and f4191e5) the run at ff_hot settled in 891 ms without overshoot at
143.9 mV, next to that circuit's root (144.4 mV at 264.5 nA) and its loop_damping of 1, which
was the one check of the damping against a second simulation. That root is gone, and no corner
of the present circuit has a root whose damping could be held against an envelope's overshoot.

## Findings

- At ff_hot with one MIM unit on VCTRL the oscillation held a period-2 state. The detector and
  the header followed each cycle's swing, so XOUT swung 167 and 88 mV and VCORE sat at 104 and
  63 mV on alternate cycles for all of a 128-cycle transient with Im of 140 nA, started from
  plain `.ic` presets without the holds. With 16 units on VCTRL the same transient settles at
  128 mV. With 8 units it rings for about ten cycles first. Those 16 units later moved to the
  detector's output DA, which integrates the amplitude's error (doc/regulator.md).
- At tt the balance servo runs out of range once the swing passes about 100 mV. BP sits at VSS
  and the servo's integrator (BLB) winds up, while XOUT's mean stays 14 to 40 mV below VCORE/2.
  The plain 96-cycle transient with Im of 100 nA shows the same, BP falling from 574 mV to 0
  within 60 cycles (design review, case 54). The servo is now one stage with no inner node to
  wind up, and MP is 900 um.
- The residual's scatter understates its error. From one state at tt, Rnet moved by 0.045 Rm
  between a cosine and a sine start and by 0.009 Rm under reltol 1e-5, against a scatter of
  0.0004 Rm, and XIN's current by 0.7 % under the tight tolerances. Those cases were a listed
  miss (`miss:steady_residual_noise`) until the regulator's repair, on whose circuit the same
  test from the same state passes all four cases. The search still measures the part that a
  sine start shows at its first point and counts it in the convergence test and the figures'
  tolerance. The part that the tolerances give is not measured.
- Each point that the search moves to is run again from its own end state, and at ff_hot at
  0.5 V that second run read Rnet up to 0.04 Rm away from the first, while the error from a sine
  start was 0.0008 Rm. That is the settling of the fast nodes after the unknowns' change, not
  noise. It shrinks as the steps do, and the root is judged on runs from its own state.
- At ss_cold VF's DC-path current near the point where the search stood was a few
  femtoamperes, as XIN's was. The filter is gone since the repair of the regulator, because its
  pseudo-resistor also rectified the swing (doc/attempts/steady_root.md).
- The admittance at 522 Hz misjudges nodes inside loops. The replica servo's RD and PD looked 17
  cycles slow at tt but lose a 5 mV preset within the settling cycles, so the sort decides.

## Not built

- The gm bench still reads the boost at the start-up point. Running it at the root needs a root
  at every corner first.
- The search's own tests hold the side run, the columns and the convergence on stand-ins. The
  circuit has no root at any corner, so the side run is not yet held against a root.
- The envelope runs on the present circuit stop short of rest (doc/startup.md). The 40-sample
  mismatch run of the search is not built.
- xo_top is a schematic, so nothing here is after extraction.
