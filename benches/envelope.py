"""xo32k envelope run: the slow state of xo_top integrated from Im of 1 nA to rest, outside CI.

    .venv/bin/python benches/envelope.py CORNER FOLDER [--powerup] [--netlist PATH]

Each backward-Euler step solves x1 = x0 + h f(x1) by Newton's method, with f the rates of the
steady search (the envelope and the unknown nodes) and a finite-difference Jacobian at the start
of the step. It prints settle_ms, overshoot_pct and min_swing_after_start_mvpp. The slow nodes
start at the zero-amplitude point or, with --powerup, where a transient from VDD18's ramp
leaves every net once the XIN preset switch has opened; startup_ms then adds that transient's
time to the time to 90 % of the final swing.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dromo import corners, newton, search, spice, steady  # noqa: E402

START_IM = 1e-9
NEED = 0.100          # V of swing counted as enough for the squarer, the swing row's least
STEP_LNIM = 0.3       # largest change of ln Im a step
LONGEST = 0.1         # s, the longest step
STEPS = 100           # steps at most
NODE_STEP = 20.0      # mV, the largest change of a node a step
ITERATIONS = 6        # chord iterations a step
RELATIVE = 0.05       # of ln Im's change over a step, the most error that a step may keep
# A node's residual moves with the state that its run starts from, so the chord iterations on BP
# converge by about a third an iteration at tt; its step is solved to a fifth of its change.
RELATIVE_NODE = 0.2
# The search's 0.3 mV holds a root; a step of the start-up needs less, and BP's iterations at
# tt stalled near 0.4 mV of error at every step length.
NODE_TOLERANCE = {"im": 0.0, "node": 2.0}   # mV, XIN's over the inverter's gain
FRESH = 5             # steps between Jacobians
HALVINGS = 3
SETTLED = 0.02        # within this of the final swing counts as settled
REACHED = 0.9         # the fraction of the final swing that ends the start-up

# POWER-UP
# VDD is up from the start and VDD18 ramps as in the power-up bench; the run lasts until the
# preset switch has opened and BP has followed, with no motional current.
BEFORE, RAMP = 2 * steady.PERIOD, 8 * steady.PERIOD
POWERUP_STOP = 60e-3
POWERUP_STEP = 10e-6
DRIFT_WINDOW = 2e-3   # s before the end over which each net's drift is reported


def rates(finder, point, crystal, inverse_c):
    """The slow state's rates at an evaluated point: ln Im per second and mV per second."""
    residual = finder.currents(point)
    envelope = -crystal.rm / (2 * crystal.lm) * residual[0]
    nodes = inverse_c @ (residual[1:] * 1e-12) * 1e3 if len(residual) > 1 else numpy.zeros(0)
    return numpy.concatenate([[envelope], nodes])


def jacobian_rates(finder, point, crystal, inverse_c):
    """The Jacobian of the rates at point, from a finite-difference Jacobian of the residuals."""
    matrix, _ = newton.jacobian(finder.evaluate, point, finder.arrays(search.STEP), least=0.0)
    matrix = finder.currents(point, matrix)
    envelope = -crystal.rm / (2 * crystal.lm) * matrix[:1]
    if len(point.x) == 1:
        return envelope
    return numpy.vstack([envelope, inverse_c @ (matrix[1:] * 1e-12) * 1e3])


def implicit_step(finder, point, step, jacobian, rate):
    """One backward-Euler step of step seconds from point by chord iterations on jacobian, or None
    where they do not meet the tolerance within ITERATIONS evaluations. The tolerance of each
    unknown is the search's or RELATIVE (RELATIVE_NODE for a node) of its change over the step,
    whichever is larger, since the step's own error is of that order. Each update is scaled down to the search's largest step
    of any unknown."""
    largest = numpy.array(finder.arrays(search.LARGEST))
    own = [NODE_TOLERANCE["im"]] + [NODE_TOLERANCE["node"] / finder.plan.scale(node) for node in finder.plan.slow]
    least = numpy.maximum(finder.arrays(search.TOLERANCE), own)
    guess = point.x + step * rate(point)
    damping, last = numpy.ones(len(guess)), None
    for _ in range(ITERATIONS):
        trial = finder.evaluate(guess)
        error = guess - point.x - step * rate(trial)
        # An unknown whose error changes sign has been overshot, as BP was near its balance at
        # ff_hot, so its later updates are halved.
        if last is not None:
            damping[numpy.sign(error) != numpy.sign(last)] *= 0.5
        last = error
        relative = numpy.full(len(guess), RELATIVE_NODE)
        relative[0] = RELATIVE
        tolerance = numpy.maximum(least, relative * numpy.abs(guess - point.x))
        if numpy.all(numpy.abs(error) < tolerance):
            return trial
        update = damping * numpy.linalg.solve(numpy.eye(len(guess)) - step * jacobian, error)
        update *= min(1.0, float(numpy.min(largest / numpy.maximum(numpy.abs(update), 1e-300))))
        guess = guess - update
    return None


def integrate(finder, crystal, x, inverse_c, log=print):
    """Backward Euler from x. Returns (time in s, swing in V, Im in A, Rnet over Rm) at every step,
    and the reason where the run stopped before rest or before its steps ran out. A step is at
    most LONGEST and changes ln Im by at most STEP_LNIM and a node by at most NODE_STEP (XIN that
    over the inverter's gain) at the rates where it starts. The Jacobian is taken again every
    FRESH steps, or when a step fails; a step that still fails is halved, HALVINGS times at most."""
    def rate(point):
        return rates(finder, point, crystal, inverse_c)

    limits = numpy.array([STEP_LNIM] + [NODE_STEP / finder.plan.scale(node) for node in finder.plan.slow])
    time, history = 0.0, []
    point = finder.evaluate(x)
    finder.accept(point)
    history.append((time, point.extra["figures"].swing, point.extra["im"], point.residual[0]))
    jacobian, age = None, FRESH
    for _ in range(STEPS):
        slope = rate(point)
        step = min(LONGEST, float(numpy.min(limits / numpy.maximum(numpy.abs(slope), 1e-12))))
        trial = None
        for halving in range(HALVINGS + 1):
            if jacobian is None or age >= FRESH or halving:
                jacobian, age = jacobian_rates(finder, point, crystal, inverse_c), 0
            trial = implicit_step(finder, point, step, jacobian, rate)
            if trial is not None:
                break
            step /= 2
        if trial is None:
            return history, f"no step of {step * 2e3:.3g} ms or longer converged at {time * 1e3:.1f} ms"
        point, age = trial, age + 1
        finder.accept(point)
        time += step
        swing = point.extra["figures"].swing
        history.append((time, swing, point.extra["im"], point.residual[0]))
        if log:
            nodes = ", ".join(f"{node} {value:.1f} mV" for node, value in zip(finder.plan.slow, point.x[1:]))
            log(f"t {time * 1e3:.1f} ms, step {step * 1e3:.2f} ms, Im {point.extra['im'] * 1e9:.4g} nA, "
                f"swing {swing * 1e3:.1f} mV, Rnet/Rm {point.residual[0]:+.4f}; {nodes}")
        if abs(point.residual[0]) < 0.01 and step >= LONGEST:
            break
    return history, None


def series(history):
    """Times and swings of a history; fewer than two steps, a swing that is not a positive number
    or times that do not rise fail."""
    if len(history) < 2:
        raise ValueError("an envelope needs two steps at least")
    time = numpy.array([entry[0] for entry in history], dtype=float)
    swing = numpy.array([entry[1] for entry in history], dtype=float)
    if not numpy.all(numpy.isfinite(swing) & (swing > 0)) or numpy.any(numpy.diff(time) <= 0):
        raise ValueError("an envelope's swings must be positive numbers and its times rising")
    return time, swing


def figures(history):
    """settle_ms, overshoot_pct and min_swing_after_start_mvpp (None where the swing never reached
    NEED) of an envelope's history."""
    time, swing = series(history)
    final = swing[-1]
    outside = numpy.nonzero(numpy.abs(swing - final) > SETTLED * final)[0]
    settle = time[outside[-1] + 1] if len(outside) and outside[-1] + 1 < len(time) else time[0]
    overshoot = max(0.0, (swing.max() - final) / final * 100)
    reached = numpy.nonzero(swing >= NEED)[0]
    least = swing[reached[0]:].min() * 1e3 if len(reached) else None
    return settle * 1e3, overshoot, least


def crossing(history, target):
    """The time at which the swing first reaches target, interpolated linearly between the two
    steps around it, or None where it never does."""
    time, swing = series(history)
    above = numpy.nonzero(swing >= target)[0]
    if not len(above):
        return None
    first = above[0]
    if first == 0:
        return time[0]
    before, after = swing[first - 1], swing[first]
    return time[first - 1] + (target - before) / (after - before) * (time[first] - time[first - 1])


def reached(history, fraction=REACHED):
    """The time at which the swing first reaches fraction of its final value."""
    return crossing(history, fraction * series(history)[1][-1])


def powerup_deck(header, netlist, held, stop=POWERUP_STOP):
    """A transient from VDD18's ramp with the crystal at rest, printing every held net at the end
    and DRIFT_WINDOW before it, and the times at which PG rises and the preset switch opens."""
    lines = [
        "xo32k power-up to the preset switch's opening",
        f".include {header}",
        f".include {netlist}",
        ".option klu",
        "vdd vdd 0 {vdd}",
        f"vdd18 vdd18 0 pwl(0 0 {BEFORE:.9g} 0 {BEFORE + RAMP:.9g} {{vdd18}})",
        "x1 xin xout vdd vdd18 0 xo_top",
        "c0 xin xout {xtal_c0}",
        "cpin_in xin 0 {xtal_cpin}",
        "cpin_out xout 0 {xtal_cpin}",
        ".control",
        f"tran {POWERUP_STEP:.9g} {stop:.9g} uic",
        "meas tran t_pg when v(x1.pg)=0.9 rise=1",
        "meas tran t_open when v(x1.pgs)=0.9 fall=1",
    ]
    for index, node in enumerate(held):
        lines.append(f"meas tran end_{index} find v({node}) at={stop:.9g}")
        lines.append(f"meas tran early_{index} find v({node}) at={stop - DRIFT_WINDOW:.9g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def powerup(corner, netlist, held, folder):
    """Each held net's level where the power-up leaves it, its drift over DRIFT_WINDOW, and the
    times of PG and of the switch's opening."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    header = Path(folder) / "powerup_header.spice"
    header.write_text(corners.header(corner))
    output = spice.run(powerup_deck(header.resolve(), Path(netlist).resolve(), held), folder, "powerup.sp")
    names = ["t_pg", "t_open"] + [f"{kind}_{index}" for index in range(len(held)) for kind in ("end", "early")]
    found = spice.figures(output, names)
    levels = {node: found[f"end_{index}"] for index, node in enumerate(held)}
    drift = {node: found[f"end_{index}"] - found[f"early_{index}"] for index, node in enumerate(held)}
    return levels, drift, found["t_pg"], found["t_open"]


def main():
    parser = argparse.ArgumentParser(description="xo32k envelope run, outside CI")
    parser.add_argument("corner")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--powerup", action="store_true", help="start where the power-up leaves the slow nodes")
    parser.add_argument("--netlist", type=Path,
                        default=Path(__file__).resolve().parent.parent / "build" / "spice" / "xo_top.spice")
    options = parser.parse_args()
    corner, folder, from_powerup = options.corner, options.folder.resolve(), options.powerup
    netlist = options.netlist.resolve()
    bench = steady.Bench.at_corner(corner, netlist, folder)
    crystal = bench.crystal
    plan = search.start(bench)
    finder = search.Search(bench, plan)
    x = finder.sort(finder.warm_up(im=START_IM))
    print(f"unknowns: Im {' '.join(plan.slow)}")
    opened = 0.0
    if from_powerup:
        levels, drift, t_pg, opened = powerup(corner, netlist, bench.held, folder / "powerup")
        print(f"power-up: PG at {t_pg * 1e3:.3g} ms, switch open at {opened * 1e3:.3g} ms")
        for node in bench.held:
            if node in plan.slow or node in ("xin", "xout", "x1.vcore", "x1.vctrl", "x1.bp", "x1.bn", "x1.vh"):
                print(f"power-up {node}: {levels[node] * 1e3:.2f} mV, zero-amplitude point "
                      f"{plan.levels[node] * 1e3:.2f} mV, drift {drift[node] * 1e6:+.1f} uV over the last "
                      f"{DRIFT_WINDOW * 1e3:.3g} ms")
        finder.base = search.State(dict(levels), dict(levels))
        x = numpy.array([math.log(START_IM * 1e9)] + [levels[node] * 1e3 for node in plan.slow])
    base = finder.evaluate(x)
    finder.accept(base)
    matrix, _ = newton.jacobian(finder.evaluate, base, finder.arrays(search.STEP), least=0.0)
    matrix = finder.currents(base, matrix)
    inverse_c = search.inverse_capacitance(finder, base, matrix)
    history, stopped = integrate(finder, crystal, x, inverse_c)
    growth = -crystal.rm / (2 * crystal.lm) * base.residual[0]
    rested = stopped is None and abs(history[-1][3]) < 0.01
    print(f"growth_per_s = {growth:.4g}")
    print(f"at_rest = {int(rested)}")
    print(f"final_time_ms = {history[-1][0] * 1e3:.4g}")
    print(f"final_swing_mvpp = {history[-1][1] * 1e3:.4g}")
    need = crossing(history, NEED)
    if need is None:
        print(f"no need_ms: the swing never reached {NEED * 1e3:.0f} mV")
    else:
        print(f"need_ms = {need * 1e3:.4g}")
    if not rested:
        print(f"no settle_ms, overshoot_pct, min_swing_after_start_mvpp, reach_ms or startup_ms: "
              f"{stopped or 'the run used its steps before Rnet came within 0.01 Rm of zero'}")
    else:
        settle, overshoot, least = figures(history)
        print(f"settle_ms = {settle:.4g}")
        print(f"overshoot_pct = {overshoot:.4g}")
        if least is None:
            print(f"no min_swing_after_start_mvpp: the swing never reached {NEED * 1e3:.0f} mV")
        else:
            print(f"min_swing_after_start_mvpp = {least:.4g}")
        print(f"reach_ms = {reached(history) * 1e3:.4g}")
        if from_powerup:
            print(f"startup_ms = {(opened + reached(history)) * 1e3:.4g}")
    if from_powerup:
        print(f"open_ms = {opened * 1e3:.4g}")
    print(f"evaluations = {bench.runs}")


if __name__ == "__main__":
    main()
