# CI time

We timed `.ci/run` on a clean clone of commit c583aa4 with an empty HOME and no standard
input, pinned to two cores with `taskset -c 0,1` to stand for a 2-core CI machine. The
machine has 8 cores and the clone had no `.venv`, so the run includes creating it and
installing gdstk, klayout and pytest from PyPI.

| Step | Wall time, 2 cores |
|---|---|
| Tool checks | under 1 s |
| `make test` (venv, install, 382 tests) | 39 s |
| `make build` (ten GDS files, ten schematics) | under 1 s |
| `make rules` (ten GDS files) | 1 s |
| `signoff run signoff/xo32k.toml` | 38 s |
| Total | 79 s |

Within the sign-off run, signoff reported lock 0 s, drc 13 s, pex 15 s, lvs 15 s, spec 18 s
and faults 20 s (three planted faults, each rebuilt in a copy). These overlap, so they add up
to more than the run. pytest itself took 31.4 s of `make test`. The settling test
(`tests/test_settle.py`, five transients of 2,000 points with a 24-step servo bisection each)
and the gm bench tests take most of it, and each loads the kit's models.

## gm bench

The first landing timed `signoff sim signoff/xo32k.toml gm` at 2.7 to 3.6 s a corner on one
core. The bench now bisects BP's source over 24 operating points before its two `.ac` runs,
and xo_core has 271 devices instead of 65. That timing was not repeated on its own; the whole
spec group, three gm runs, took 18 s above.

CI is far inside the 60-minute limit today. The plan budgets 56 minutes once the steady
searches, the 40 mismatch samples and all five faults are in, and that budget is to be
checked against a measurement when those benches land.
