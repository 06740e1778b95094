# CI time

We timed `.ci/run` on a clean clone of commit bd33e85 with an empty HOME and no standard
input, pinned to two cores with `taskset -c 0,1` to stand for a 2-core CI machine. The machine
has 8 cores, other jobs ran on the other six, and the clone had no `.venv`, so the run includes
creating it and installing gdstk, klayout, pytest and numpy from PyPI.

| Step | Wall time, 2 cores |
|---|---|
| Tool checks | under 1 s |
| `make test` (venv, install, 545 tests) | 6 min 57 s |
| `make build` (twelve GDS files, fourteen schematics) | 1 s |
| `make rules` (twelve GDS files) | 2 s |
| `signoff run signoff/xo32k.toml` | 23 min 7 s |
| Total | 30 min 7 s |

Within the sign-off run, signoff reported lock 0 s, drc 49 s, pex 59 s, lvs 59 s, spec 1342 s
and faults 44 s (three planted faults, each rebuilt in a copy). These overlap, so they add up
to more than the run. The run of bb3b05c, on the first regulator, took 22 min 38 s with spec at
1003 s, and the third review measured 34.7 minutes on 59bd11b, pinned the same way.

## Benches

Each bench's cost is the span from its run folder's command file to the last file written in
it, in the pinned run of bd33e85. The benches ran two at a time on the two cores, so each is
about the time on one core.

| Bench | tt | ss_cold | ff_hot | Runs in CI |
|---|---|---|---|---|
| gm (xo_core) | 5 s | 6 s | 6 s | one a corner |
| zin (xo_top schematic) | 25 s | 14 s | 23 s | one a corner, and the 0.15 V stretch |
| zin, 40 mismatch samples at tt | 169 s in all | | | |
| powerup (xo_top schematic) | 1 s | not run | 147 s | tt and ff_hot |
| steady (xo_top schematic) | 418 s | 446 s | 381 s | one a corner |
| line (xo_top schematic) | 396 s | 138 s | 295 s | one a corner |
| op (xo_top schematic) | not run, since no row uses it | | | |

No steady search has a root on this commit, so each runs to its limit of 24 evaluations, and
each line bench stops after its search at 0.25 V finds none. The zin decks now run their
operating point with KLU (design review, case 64). The steady searches cost about 1.3 times
those of bb3b05c because none of them stops early.

The envelope run (`benches/envelope.py`, outside CI) took 83 evaluations and about 20 minutes at
ff_hot on the tree of f4191e5, on one core beside other runs, on the first regulator. On the
circuit with the XIN preset its runs took 130 to 560 evaluations at about 9 s each, up to 80
minutes a run with eight runs on the 8-core machine, and none came to rest (doc/startup.md), so
it stays out of CI.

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

The plan's budget against the pinned run of bd33e85.

| CI step | Plan | Now |
|---|---|---|
| Install and unit tests | 5 min | 6 min 57 s |
| Build GDS and SPICE | 1 min | under 1 min |
| drc, lvs, pex | 10 min | under 1 min each, side by side |
| spec | 25 min | 22 min 22 s |
| faults (3 planted so far) | 15 min | 44 s |
| Total | 56 min | 30 min 7 s |

The spec step does not yet hold gm at the root, the crystal bench, ripple or two of the faults,
and no corner has a root, so every search runs to its limit and the line bench stops at its
first supply.
