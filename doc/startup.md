# Start-up from power-up

The oscillator starts in two phases. While VDD18 ramps and for two delays after it, the
regulator holds the core at its zero-amplitude point: the power switch keeps VDD off the header
until PG, and the XIN preset keeps XIN tied to XOUT until PGS falls. Then the crystal's envelope
grows from its noise at the rate that the start-up margin gives, until the detector throttles the
core. The first phase takes tens of milliseconds and the second some hundreds.

## XIN preset

Rf is one pair of 0.42/1 um pFETs. With its drawn diffusion areas it measures 7.4e13 ohm at
ss_cold, so XIN's DC level settles with a time constant of about 13 minutes there (finding 41 of
the design review). Without help XIN starts wherever the power-up leaves it. The preset is an
nfet_01v8 of 0.42/1 um from XIN to XOUT in xo_top, driven by PGS from the regulator.

| Part | Where | Devices |
|---|---|---|
| switch | xo_top | nfet_01v8 0.42/1 um, XIN to XOUT, gate PGS |
| PG inverter | xo_regulator | 0.42/4 um pair, PG to PGI |
| delay | xo_regulator | two pfet_01v8_lvt 0.42/20 um in series on PB, an eighth of a bias unit, into 16 MIM units on PGE, reset by PGI |
| output | xo_regulator | 0.42/4 um inverter, PGE to PGS |
| DA hold | xo_regulator | pfet_01v8 0.42/4 um, VDD18 to DA, gate PGE |

While the switch is closed the inverter is diode-connected, XIN sits at its trip point and the
balance servo moves that point to VH. The DA hold keeps the detector from throttling the header
in the same interval (our case 67). With VDD18 absent PGS is at VSS and the switch is open. At
the steady point PGE sits at VDD18, so the delay and the hold draw nothing. The side run of the
steady search takes the open switch as part of XIN's DC path, its junctions leaking to VSS.

## Power-up transients

`study/powerup_tran.sp` ramps VDD18 from 0 over 8 cycles after 2 with VDD up from the start and
the crystal at rest (C0 and the pin capacitance only), and prints the slow nodes at its end. It
ran through `signoff sim` on a copy of `signoff/xo32k.toml` with one more `[[bench]]`, on the
schematic, at each corner. The runs before the preset were on 70eb993 for 40 ms, without the
`t_open` measure. The runs after it were on a531754 for 80 ms. The zero-amplitude point is the op
bench's on a051390.

| Corner | Run | PG (ms) | PGS falls (ms) | XIN (mV) | XOUT (mV) | VH (mV) | BP (V) | DA (V) |
|---|---|---|---|---|---|---|---|---|
| tt | before, 40 ms | 8.19 | | 123.7 | 63.1 | 133.6 | 0.983 | 0.641 |
| tt | after, 80 ms | 8.22 | 31.0 | 126.6 | 126.6 | 125.4 | 0.765 | 1.785 |
| tt | zero-amplitude point | | | 126.9 | 126.9 | 125.7 | 0.765 | |
| ss_cold | before, 40 ms | 10.21 | | 150.8 | 161.5 | 217.9 | 0.005 | 1.618 |
| ss_cold | after, 80 ms | 10.19 | 39.2 | 147.7 | 140.2 | 145.9 | 0.043 | 1.610 |
| ss_cold | zero-amplitude point | | | 143.2 | 143.4 | 146.1 | 0.080 | |
| ff_hot | before, 40 ms | 6.95 | | 83.9 | 83.9 | 79.1 | 1.808 | 1.956 |
| ff_hot | after, 80 ms | 6.95 | 24.3 | 82.7 | 82.7 | 78.0 | 1.805 | 1.956 |
| ff_hot | zero-amplitude point | | | 82.7 | 82.7 | 78.0 | 1.805 | |

Before the preset, three things held the start back.

- At tt the detector tripped as soon as PG let VCORE rise, because XOUT rose faster than VH.
  DA fell to 47 mV, the header throttled, VCORE fell back to about 1 mV, and with VCORE low the
  detector's reference side carried nothing, so DA stayed low. Leakage into DA restarted the
  core about 25 ms later, and it was still settling at 40 ms (case 67).
- Before PG, VDD18's ramp pumped VH through the servo pair's gate to 195 mV at ss_cold while
  VCORE sat at 13 mV. With the 2/20 um diodes VH then fell with a time constant of about 70 ms,
  so at 40 ms it stood at 218 mV against 146 mV (case 68).
- At ss_cold XIN was left 7.6 mV above its zero-amplitude level and BP at its VSS rail.

After the preset, tt and ff_hot end within 0.3 mV of the zero-amplitude point on every slow
node. At ss_cold the switch opens 29 ms after PG, while VH is still falling with about 16 ms and
BP rises slowly from its rail, so XIN is left 4.5 mV above its zero-amplitude level and BP at
43 mV instead of 80 mV (case 69, `miss:xin_preset_ss_cold`).

## Envelope runs

`benches/envelope.py CORNER FOLDER [--powerup]` integrates the slow state of xo_top from Im of
1 nA by backward-Euler steps, each solved by chord iterations on a finite-difference Jacobian
from 22-cycle evaluations of the steady search (doc/steady.md). A step changes ln Im by at most
0.3 and a node by at most 20 mV at the rates where it starts, and lasts at most 100 ms. A node is
solved to 2 mV or a fifth of its change over the step, ln Im to 0.005 or a twentieth of its
change. A step that does not converge in six iterations takes a fresh Jacobian and is halved, three
times at most, and then the run stops without a figure. With `--powerup` the run first simulates
60 ms from VDD18's ramp with the crystal at rest and starts every net where that leaves it, and the
start-up time counts from VDD18's ramp. Without it every net starts at the zero-amplitude point.
The figures that need the final swing (settle_ms, overshoot_pct, min_swing_after_start_mvpp and
the time to 90 % of the final swing) are printed only when Rnet has come within 0.01 Rm of zero.
need_ms, the time at which the swing first reaches 100 mV, the swing row's least, is printed
whenever it is reached.

`tests/test_envelope.py` holds the integration against the hand solution of a stand-in whose
ln Im relaxes at a known rate (the time to 90 % within 3 % of the hand figure), and the figures
against hand cases.

Every run on the present circuit stops short of rest, so settle_ms, overshoot_pct,
min_swing_after_start_mvpp and the time to 90 % of the final swing have no figure at any
corner, and loop_damping cannot be held against an overshoot. The table gives what the runs
reached. Times count from the start of the envelope, that is from the switch's opening with
`--powerup` and from the zero-amplitude point without it.

| Corner | Run | Commit | Growth at 1 nA (1/s) | need_ms | Peak swing (mV) | Where it stopped | Evaluations |
|---|---|---|---|---|---|---|---|
| tt | `--powerup` | ab19f26 | 24.2 | 357.0 | 226.8 at 586 ms, still rising | 585.8 ms, stopped by hand for time, 226.8 mV, Im 260 nA, Rnet -1.73 Rm | 368 |
| ss_cold | `--powerup` | 4e854d0 | 17.6 | 249.9 | 272.7 at 383 ms | 443.7 ms, 100 steps used, 220.8 mV, Im 430 nA, Rnet -0.94 Rm | 556 |
| ss_cold | zero-amplitude start | ab19f26 | 16.2 | 262.4 | 273.9 at 385 ms | 577.9 ms, stopped by hand for time while halving a step, 220.5 mV, Im 488 nA, Rnet -0.38 Rm | 458 |
| ff_hot | `--powerup` | e576727 | 17.3 | 248.9 | 175.2 at 344 ms | 365.9 ms, no step of 7.7 ms converged, 167.4 mV, Im 177 nA, Rnet -2.18 Rm | 147 |
| ff_hot | `--powerup` again | b886d0a | 17.3 | 248.9 | 175.2 at 344 ms | 389.0 ms, stopped by hand for time, 167.6 mV, Im 196 nA, Rnet -1.81 Rm | 146 |
| ff_hot | zero-amplitude start | e576727 | 17.3 | 248.8 | 175.2 at 344 ms | 365.9 ms, as the run above | 128 |
| ss_cold | `--powerup`, before the preset | 70eb993 | 18.4 | 243.8 | 277.9 | 450.6 ms, 100 steps used, 223.8 mV, Rnet -0.78 Rm | 549 |

The runs took one core each, eight at a time on the 8-core machine beside other work, about
9 s an evaluation, so 550 evaluations are some 80 minutes. The commit names the envelope code
of each run; the circuit is that of a531754 in every run but the last, which ran on 70eb993 with
the envelope code of 4e854d0 and the power-up's end taken at 60 ms, since that circuit has no PGS.
The earlier code solved each step more tightly and stalled more often, but a step that it took
met a tighter tolerance than the later code asks for.

What the runs show:

- The swing grows at the start-up margin's rate up to about 60 mV at every corner. At tt BP then
  runs from 745 mV to its VSS rail within about 15 ms, the balance servo saturates with XOUT's
  mean off VH, and Rnet rises from -10.8 to -1.8 Rm. The swing keeps growing at that lower rate
  and passes 100 mV 357 ms into the envelope. It was still rising at 226.8 mV when the run was
  stopped at 586 ms, with Rnet -1.73 Rm and the detector not yet throttling.
- At ss_cold the detector trips only once the swing has passed the swing row's 250 mV. The
  swing peaks at 272.7 mV, falls back to 221 mV, and Rnet is still -0.94 Rm when the run's 100
  steps are used. The run from the zero-amplitude point follows the same course 12 ms later,
  and so does the circuit before the preset.
- At ff_hot the swing peaks at 175.2 mV and falls back while BP moves down from 1.80 V. The run
  stops at 365.9 ms where BP's chord iterations alternate about its balance. With an overshot
  unknown's update halved (b886d0a) the same run passed that point and was stopped at 389 ms.
  The runs from the power-up and from the zero-amplitude point agree to 0.1 mV of swing, since
  the power-up ends within 0.3 mV of that point.
- At ss_cold XIN stays 5 to 7 mV above its zero-amplitude level through the run, with and without
  the preset. Rf moves it over minutes, which no run covers.

## Start-up time

The start-up time to the swing row's least (100 mV) is the envelope's need_ms plus the time
to the switch's opening. The envelope starts at 1 nA, as the plan fixes. The crystal's own thermal
motion is about sqrt(kT / Lm) = 0.7 pA, so a start from noise adds ln(1000) over the growth rate,
0.29 s at tt and 0.39 to 0.43 s at ss_cold and ff_hot, by hand from the rates in the table.

| Corner | Switch opens (ms) | 100 mV from 1 nA (ms) | 100 mV from thermal noise, estimate (s) |
|---|---|---|---|
| tt | 31.0 | 388 | 0.68 |
| ss_cold | 39.2 | 289 | 0.68 |
| ff_hot | 24.3 | 273 | 0.67 |
| ss_cold before the preset | 60, the transient's end | 304 | 0.68 |

So the swing reaches 100 mV within about 0.7 s at every corner, and it did so at ss_cold before
the preset as well. The oscillator does not wait for Rf to start. It does wait for Rf to reach its
steady point, because XIN's offset of 5 to 7 mV at ss_cold relaxes with Rf's 13-minute time
constant and the balance servo holds BP near its rail while it lasts. The time to 90 % of the
steady swing has no figure, because no run came to rest and the search has no root to name the
steady swing (doc/attempts/steady_root.md).

The preset stays in the design, since it removes the detector's lock-up at tt (case 67) and puts
XIN at the trip point at tt and ff_hot. The next attempt at ss_cold is a preset window that waits
for VH and BP (case 69). The next attempt at the envelope treats BP as a node that settles within
each step, solved to its balance as the search's side run solves XIN, since near its balance its
time constant is a few milliseconds and the backward-Euler steps then stall on it.

## Not run

- The envelope runs did not reach rest at any corner, and tt was not run from the zero-amplitude
  point; the power-up leaves tt within 0.3 mV of it.
- No run covers XIN's drift over minutes at ss_cold, and no run starts from the crystal's noise.
- The power-up transients and envelope runs are on the schematic only, without mismatch.
