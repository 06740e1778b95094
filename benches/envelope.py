"""xo32k envelope run: the slow state of xo_top integrated from Im of 1 nA to rest, outside CI.

    .venv/bin/python benches/envelope.py CORNER FOLDER

Each backward-Euler step solves x1 = x0 + h f(x1) by Newton's method, with f the rates of the
steady search (the envelope and the unknown nodes) and a finite-difference Jacobian at the start
of the step. It prints settle_ms, overshoot_pct and min_swing_after_start_mvpp.
"""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dromo import newton, search, steady  # noqa: E402

START_IM = 1e-9
NEED = 0.100          # V of swing counted as enough for the squarer, the swing row's least
STEP_LNIM = 0.3       # largest change of ln Im a step
LONGEST = 0.1         # s, the longest step
STEPS = 40            # steps at most
SETTLED = 0.02        # within this of the final swing counts as settled


def rates(finder, point, crystal, inverse_c):
    """The slow state's rates at an evaluated point: ln Im per second and mV per second."""
    residual = finder.currents(point)
    envelope = -crystal.rm / (2 * crystal.lm) * residual[0]
    nodes = inverse_c @ (residual[1:] * 1e-12) * 1e3 if len(residual) > 1 else numpy.zeros(0)
    return numpy.concatenate([[envelope], nodes])


def integrate(finder, crystal, x, inverse_c, log=print):
    """Backward Euler from x; returns (time in s, swing in V, Im in A) at every step."""
    time, history = 0.0, []
    point = finder.evaluate(x)
    finder.accept(point)
    history.append((time, point.extra["figures"].swing, point.extra["im"]))
    for _ in range(STEPS):
        slope = rates(finder, point, crystal, inverse_c)
        step = min(LONGEST, STEP_LNIM / max(abs(slope[0]), 1e-12))
        matrix, _ = newton.jacobian(finder.evaluate, point, finder.arrays(search.STEP), least=0.0)
        matrix = finder.currents(point, matrix)
        scale = numpy.ones(len(x))
        scale[0] = -crystal.rm / (2 * crystal.lm)
        jacobian = numpy.vstack([scale[0] * matrix[0], inverse_c @ (matrix[1:] * 1e-12) * 1e3]) \
            if len(x) > 1 else scale[0] * matrix[:1]
        guess = point.x + step * slope
        for _ in range(3):
            trial = finder.evaluate(guess)
            error = guess - point.x - step * rates(finder, trial, crystal, inverse_c)
            if numpy.all(numpy.abs(error) < numpy.array(finder.arrays(search.TOLERANCE))):
                break
            guess = guess - numpy.linalg.solve(numpy.eye(len(x)) - step * jacobian, error)
        point = trial
        finder.accept(point)
        time += step
        swing = point.extra["figures"].swing
        history.append((time, swing, point.extra["im"]))
        if log:
            log(f"t {time * 1e3:.1f} ms, step {step * 1e3:.2f} ms, Im {point.extra['im'] * 1e9:.4g} nA, "
                f"swing {swing * 1e3:.1f} mV, Rnet/Rm {point.residual[0]:+.4f}")
        if abs(point.residual[0]) < 0.01 and step >= LONGEST:
            break
    return history


def figures(history):
    """settle_ms, overshoot_pct and min_swing_after_start_mvpp of an envelope's history."""
    time = numpy.array([entry[0] for entry in history])
    swing = numpy.array([entry[1] for entry in history])
    final = swing[-1]
    outside = numpy.nonzero(numpy.abs(swing - final) > SETTLED * final)[0]
    settle = time[outside[-1] + 1] if len(outside) and outside[-1] + 1 < len(time) else time[0]
    overshoot = max(0.0, (swing.max() - final) / final * 100)
    reached = numpy.nonzero(swing >= NEED)[0]
    least = swing[reached[0]:].min() if len(reached) else float("nan")
    return settle * 1e3, overshoot, least * 1e3


def main():
    corner, folder = sys.argv[1], Path(sys.argv[2]).resolve()
    netlist = Path(__file__).resolve().parent.parent / "build" / "spice" / "xo_top.spice"
    bench = steady.Bench.at_corner(corner, netlist, folder)
    crystal = bench.crystal
    plan = search.start(bench)
    finder = search.Search(bench, plan)
    x = finder.sort(finder.warm_up(im=START_IM))
    print(f"unknowns: Im {' '.join(plan.slow)}")
    base = finder.evaluate(x)
    finder.accept(base)
    matrix, _ = newton.jacobian(finder.evaluate, base, finder.arrays(search.STEP), least=0.0)
    matrix = finder.currents(base, matrix)
    inverse_c = search.inverse_capacitance(finder, base, matrix)
    history = integrate(finder, crystal, x, inverse_c)
    settle, overshoot, least = figures(history)
    print(f"settle_ms = {settle:.4g}")
    print(f"overshoot_pct = {overshoot:.4g}")
    print(f"min_swing_after_start_mvpp = {least:.4g}")
    print(f"evaluations = {bench.runs}")


if __name__ == "__main__":
    main()
