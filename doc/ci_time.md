# CI time

We timed `.ci/run` on a clean clone of commit 52a24b4 with an empty HOME and no standard
input, pinned to two cores with `taskset -c 0,1` to stand for a 2-core CI machine. The
machine has 8 cores and the clone had no `.venv`, so the run includes creating it and
installing gdstk, klayout and pytest from PyPI.

| Step | Wall time, 2 cores |
|---|---|
| Tool checks | under 1 s |
| `make test` (venv, install, 463 tests) | 3 min 56 s |
| `make build` (twelve GDS files, fourteen schematics) | 1 s |
| `make rules` (twelve GDS files) | 1 s |
| `signoff run signoff/xo32k.toml` | 13 min 34 s |
| Total | 17 min 32 s |

Within the sign-off run, signoff reported lock 0 s, drc 33 s, pex 33 s, lvs 33 s, spec 782 s
and faults 32 s (three planted faults, each rebuilt in a copy). These overlap, so they add up
to more than the run. pytest itself took 227 s of `make test`, of which the bias ramp test and
the settling test take most.

## Benches

Each run below is one ngspice process on one core of this machine, timed by rerunning the
deck that the sign-off run wrote (`ngspice -b run.sp` in its folder under
`build/signoff/xo32k/spec/`, on 52a24b4's build). The op bench was timed as a whole `signoff sim` call instead.

| Bench | tt | ss_cold | ff_hot | Runs in CI |
|---|---|---|---|---|
| gm (xo_core) | 5.0 s | not timed | not timed | one a corner |
| zin (xo_top schematic) | 7.9 s | 17.5 s | 7.9 s | one a corner, 40 mismatch samples at tt, and the 0.15 V stretch at each corner |
| powerup (xo_top schematic, 40 cycles) | 471 s | not run | 155 s | tt and ff_hot |
| op (xo_top schematic) | under 3 s | under 3 s | under 3 s | not run, since no row uses it |

The steady and line benches were timed from their run folders in `signoff sim ... --schematic`
on commit 7242450, all six side by side on one core each.

| Bench | tt | ss_cold | ff_hot | Evaluations (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| steady (xo_top schematic) | 474 s | 661 s | 384 s | 24, 31, 18 |
| line (xo_top schematic) | 466 s | 640 s | 561 s | 24, 31, 28 |

An evaluation is 22 cycles at tt and ff_hot and 28 at ss_cold, about 11 s and 14 s, and each run
spends about 60 s more on the admittance of every net at the start. The two benches add 53
minutes of one core, so about 27 minutes to the spec step on two cores, which brings a 2-core CI
to about 45 minutes by this estimate. It was not measured pinned. Searches without a root run to
their limit, which is why tt and ss_cold cost the most. The line bench repeats the nominal
search, about half its time. Once xo_top is extracted it will hold several times its devices.
Taking three to four times the cost an evaluation, which is an assumption since no extracted
xo_top exists yet, the two benches would take 80 to 105 minutes on two cores and the whole CI
100 to 125 minutes, 40 to 65 minutes past the limit.

The power-up run at tt is the longest single job of the spec step, so that step cannot take
less than about 8 minutes on any number of cores. The 40 zin samples add about 5 minutes of
one core.

The envelope run (`benches/envelope.py`, outside CI) took 23 minutes and 83 evaluations at ff_hot,
where Im is the only unknown, so it does not fit the budget. With four unknowns, as at tt, each
step would need four more evaluations for its Jacobian.

## Budget

The plan's budget against what was measured or estimated above, on two cores.

| CI step | Plan | Now |
|---|---|---|
| Install and unit tests | 5 min | 6 min unpinned (`make test`, 367 s of pytest), not timed on two cores |
| Build GDS and SPICE | 1 min | under 1 min |
| drc, lvs, pex | 10 min | under 1 min each, side by side |
| spec | 25 min | about 40 min, of which the steady and line benches take 27 |
| faults (3 planted so far) | 15 min | 1 min |
| Total | 56 min | about 45 min, estimated |

The plan's spec step counted 15 steady searches at 40 evaluations. A search with a root takes 16
to 20 evaluations, one without a root its limit of 24 after the sort, and each costs 11 to 14 s
on the schematic, so today's steady and line searches fit, but the crystal bench, gm at
the root and the extracted netlist do not.
