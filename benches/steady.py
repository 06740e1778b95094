"""xo32k steady bench: the slow state of xo_top in steady oscillation, its figures and the loop's damping."""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dromo import kept, newton, search, steady  # noqa: E402

LEVELS = ("xin", "xout", "x1.vh", "x1.vcore", "x1.vctrl", "x1.rda", "x1.bp", "x1.bn")


def open_bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise SystemExit(f"steady: no {missing} in the environment; run it from signoff")
    crystal = steady.Crystal.from_environment()
    reltol = steady.RELTOL_CORNER.get(corner, steady.RELTOL)
    print(f"transients under reltol {reltol:g}")
    return steady.Bench(header, netlist, crystal, folder, reltol), crystal, corner


def start(bench):
    plan = search.start(bench)
    for node, point in plan.points.items():
        role = "candidate" if node in plan.slow else "settles"
        print(f"node {node}: {role}, time constant {point.tau / steady.PERIOD:.3g} cycles, "
              f"{point.resistance:.3g} ohm, {point.capacitance * 1e12:.3g} pF at the start-up point")
    print(f"settling cycles {plan.settle}, measured cycles {steady.MEASURED}, inverter gain {plan.gain:.3g}")
    print(f"Rf's side run solves {', '.join(bench.side.solved)}")
    return plan


def find(bench, plan, corner, label="steady"):
    """The root, or None after saying why there is none and which residuals were left."""
    finder = search.Search(bench, plan)
    outcome = finder.run(start=kept.read(corner))
    print(f"{label}: {outcome.evaluations} evaluations")
    if outcome.last is not None:
        record = kept.record(corner, finder, outcome)
        (Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{label.replace(' ', '_')}_start.json").write_text(
            json.dumps(record, indent=1, sort_keys=True) + "\n")
    if outcome.root is None:
        print(f"{label}: no root, so no figure: {outcome.reason}")
        if outcome.last is not None:
            last = outcome.last.extra["figures"]
            levels = ", ".join(f"{node} {last.means[node] * 1e3:.1f} mV" for node in LEVELS if node in last.means)
            print(f"{label}: last run at Im {outcome.last.extra['im'] * 1e9:.3g} nA, "
                  f"swing {last.swing * 1e3:.1f} mV, Rnet/Rm {last.rnet_ratio:.3g}; means {levels}")
            print(f"{label}: {newton.standing(outcome.last, finder.residuals)}")
        return finder, None
    return finder, outcome.root


def values(figures, crystal):
    """The printed figures of one run, by name."""
    frequency = crystal.frequency(figures.z1)
    return {"swing_mvpp": figures.swing * 1e3, "i_total_na": figures.i_total * 1e9,
            "i_vdd_na": figures.i_vdd * 1e9, "i_vdd18_na": figures.i_vdd18 * 1e9,
            "f_ppm": (frequency / steady.FREQUENCY - 1) * 1e6, "vcore": figures.means["x1.vcore"]}


def tolerance(finder, root, crystal):
    """Each figure's change from the root to the root found again from a sine start."""
    sine = finder.from_sine(root)
    own, other = values(root.figures, crystal), values(sine.extra["figures"], crystal)
    print("absolute error of the residuals: " + ", ".join(
        f"{name} {value:.3g}" for name, value in zip(finder.residuals, finder.error)))
    return {name: abs(other[name] - own[name]) for name in own}


def report(root, crystal, plan, spread):
    figures = root.figures
    found = values(figures, crystal)
    for name in ("swing_mvpp", "i_total_na", "i_vdd_na", "i_vdd18_na", "f_ppm", "vcore"):
        print(f"{name} = {found[name]:.4g}")
    for name in ("swing_mvpp", "i_total_na", "f_ppm"):
        stem, unit = name.rsplit("_", 1)
        print(f"{stem}_tol_{unit} = {spread[name]:.3g}")
    print(f"vctrl = {figures.means['x1.vctrl']:.4g}")
    print(f"bp = {figures.means['x1.bp']:.4g}")
    print(f"bn = {figures.means['x1.bn']:.4g}")
    print(f"xout_offset_mv = {(figures.means['xout'] - figures.means['x1.vcore'] / 2) * 1e3:.3g}")
    print(f"im_na = {root.point.extra['im'] * 1e9:.4g}")
    print(f"rnet_ratio = {figures.rnet_ratio:.3g}")
    for node in plan.slow + ["xout"]:
        name = node.split(".")[-1]
        print(f"{name}_preset_mv = {root.presets[node] * 1e3:.4g}")
        print(f"{name}_seen_mv = {figures.means[node] * 1e3:.4g}")
        if node in figures.side:
            print(f"{name}_rest_offset_mv = {figures.side[node] * 1e3:.3g}")


def damping(finder, root, crystal, plan):
    """A fresh Jacobian and the inverse capacitances at the root, from the root's own end state."""
    finder.accept(root.point)
    base = finder.evaluate(root.point.x)
    finder.accept(base)
    matrix, _ = newton.jacobian(finder.evaluate, base, finder.arrays(search.STEP), names=finder.names,
                                residuals=finder.residuals)
    matrix = finder.currents(base, matrix)
    inverse_c = search.inverse_capacitance(finder, base, matrix)
    rates = search.rate_matrix(matrix, inverse_c, crystal.rm, crystal.lm)
    ratio, modes = newton.damping(rates, 1 / plan.window)
    for mode in sorted(modes, key=abs):
        print(f"slow mode {mode.real:.4g} {mode.imag:+.4g}j per second, damping {-mode.real / abs(mode):.3g}")
    print(f"loop_damping = {ratio:.4g}")


def main():
    bench, crystal, corner = open_bench()
    plan = start(bench)
    finder, root = find(bench, plan, corner)
    if root is None:
        return 0
    spread = tolerance(finder, root, crystal)
    report(root, crystal, plan, spread)
    try:
        damping(finder, root, crystal, plan)
    except newton.SearchError as error:
        print(f"no loop_damping: {error}")
    print(f"evaluations = {bench.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
