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

The power-up run at tt is the longest single job of the spec step, so that step cannot take
less than about 8 minutes on any number of cores. The 40 zin samples add about 5 minutes of
one core. CI is inside the 60-minute limit with 42 minutes to spare. The plan's budget of 56
minutes holds the steady searches and the crystal bench, which are not built yet.
