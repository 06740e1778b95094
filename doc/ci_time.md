# CI time

We timed `.ci/run` on a clean clone of commit d95e3dd with an empty HOME and no standard
input, pinned to two cores with `taskset -c 0,1` to stand for a 2-core CI machine. The
machine has 8 cores and the clone had no `.venv`, so the run includes creating it and
installing gdstk and pytest from PyPI.

| Step | Wall time, 2 cores |
|---|---|
| Tool checks | under 1 s |
| `make test` (venv, install, 106 tests) | 26 s |
| `make build` (two GDS files, two schematics) | under 1 s |
| `signoff run signoff/xo32k.toml` | 17 s |
| Total | 42.6 s |

Within the sign-off run, signoff reported lock 0 s, pex 1 s, lvs 1 s, spec 4 s, drc 6 s and
faults 10 s (two planted faults, each rebuilt in a copy). pytest itself took 15.8 s of
`make test`, nearly all of it in the three settling cases of `tests/test_settle.py`, each of
which loads the kit's models. The rest is creating the environment and installing.

## gm bench

We timed `signoff sim signoff/xo32k.toml gm --corner CORNER` on one core (`taskset -c 0`),
on the extracted netlists of commit 1d7b1fc. Its bench is the same as above, and its two
layouts hold the same polygons (compared shape by shape after building both commits).

| Corner | Wall time |
|---|---|
| tt | 2.7 s |
| ss_cold | 3.6 s |
| ff_hot | 3.1 s |

The deck itself is two one-point `.ac` runs, so most of this time is spent loading the kit's
models and the extracted netlists.

CI is far inside the 60-minute limit today. The plan budgets 56 minutes once the steady
searches, the 40 mismatch samples and all five faults are in, and that budget is to be
checked against a measurement when those benches land.
