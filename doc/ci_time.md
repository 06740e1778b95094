# CI time

We timed `.ci/run` on a clean clone of commit bb3b05c with an empty HOME and no standard
input, pinned to two cores with `taskset -c 0,1` to stand for a 2-core CI machine. The machine
has 8 cores, other jobs ran on the other six, and the clone had no `.venv`, so the run includes
creating it and installing gdstk, klayout, pytest and numpy from PyPI.

| Step | Wall time, 2 cores |
|---|---|
| Tool checks | under 1 s |
| `make test` (venv, install, 537 tests) | 5 min 7 s |
| `make build` (twelve GDS files, fourteen schematics) | 2 s |
| `make rules` (twelve GDS files) | 1 s |
| `signoff run signoff/xo32k.toml` | 17 min 28 s |
| Total | 22 min 38 s |

Within the sign-off run, signoff reported lock 1 s, drc 32 s, pex 42 s, lvs 43 s, spec 1003 s
and faults 44 s (three planted faults, each rebuilt in a copy). These overlap, so they add up
to more than the run. The same run on f4191e5, one commit earlier, took 19 min 23 s with spec
at 832 s, because its tt search stopped after 22 evaluations. The third review measured 34.7
minutes on 59bd11b, pinned the same way.

## Benches

Each bench's cost is the span from its run folder's command file to the last file written in
it, in the pinned run of bb3b05c. The benches ran two at a time on the two cores, so each is
about the time on one core.

| Bench | tt | ss_cold | ff_hot | Runs in CI |
|---|---|---|---|---|
| gm (xo_core) | 4 s | 4 s | 4 s | one a corner |
| zin (xo_top schematic) | 12 s | 6 s | 26 s | one a corner, and the 0.15 V stretch (7, 27 and 3 s) |
| zin, 40 mismatch samples at tt | 313 s in all | | | |
| powerup (xo_top schematic) | 2 s | not run | 225 s | tt and ff_hot |
| steady (xo_top schematic) | 336 s | 90 s | 137 s | one a corner |
| line (xo_top schematic) | 360 s | 112 s | 304 s | one a corner |
| op (xo_top schematic) | not run, since no row uses it | | | |

A steady run spends about 30 s on the admittance of every net before its first evaluation. An
evaluation is 22 cycles at tt and ff_hot and 28 at ss_cold. Searches without a root cost the
most: the tt searches run to their limit of 24 evaluations, while at ss_cold the bracket stops
them after 2, and the line bench stops at its first supply. At ff_hot, where Im is the only
unknown, the steady search from its kept start reached its root in 3 runs, the sine start among
them, and the figures' tolerance and the fresh Jacobian took 4 more. The bench's count of 10
includes the three quarter-cycle runs that set up the sine starts, and the line bench's 26 the
same for both supplies. On 7242450, before the kept starts, the steady bench took 474, 661 and 384 s and the
line bench 466, 640 and 561 s. The power-up bench was 471 s at tt and 155 s at ff_hot with its
40-cycle transient at both.

The envelope run (`benches/envelope.py`, outside CI) took 83 evaluations and about 20 minutes at
ff_hot on the tree of f4191e5, on one core beside other runs.

## Extracted evaluation

`python -m study.extracted CORNER build/signoff/xo32k/netlists FOLDER` builds xo_top with the
extracted xo_core and xo_regulator of `signoff run --only pex` on e6cca9c in place of their
schematics, and times the bench's start, a 32-cycle warm-up and one 22-cycle evaluation against
the schematic, each netlist in its own process on one core of the 8-core machine while other
jobs ran.

| Corner | Netlist | Lines | Start | Warm-up | Evaluation |
|---|---|---|---|---|---|
| tt | schematic | 953 | 27.7 s | 12.8 s | 8.7 s |
| tt | extracted | 1707 | 36.9 s | 18.4 s | 11.3 s |
| ss_cold | schematic | 953 | 38.7 s | 14.2 s | 7.9 s |
| ss_cold | extracted | 1707 | 38.2 s | 12.5 s | 7.9 s |
| ff_hot | schematic | 953 | 29.1 s | 13.9 s | 9.4 s |
| ff_hot | extracted | 1707 | 28.4 s | 12.8 s | 8.6 s |

The extracted cells add 722 parasitic capacitors and 32 devices, 20 dummy MIM units and 12 end
dummies of mirrors that the schematic leaves out (review case 51). They cost 0.9 to 1.3 times the
schematic's evaluation, not the three to four times that the last note assumed. The servo, CIN and COUT are still schematics, and xo_top has no routing
between its cells yet, so the whole extracted xo_top will cost more than this.

## Budget

The plan's budget against the pinned run of bb3b05c.

| CI step | Plan | Now |
|---|---|---|
| Install and unit tests | 5 min | 5 min 7 s |
| Build GDS and SPICE | 1 min | under 1 min |
| drc, lvs, pex | 10 min | under 1 min each, side by side |
| spec | 25 min | 16 min 43 s |
| faults (3 planted so far) | 15 min | 44 s |
| Total | 56 min | 22 min 38 s |

The spec step does not yet hold gm at the root, the crystal bench, ripple or two of the faults,
and tt and ss_cold have no root, so the searches that will find one there cost evaluations that
today's do not.
