"""xo32k steady bench: the slow state of xo_top in steady oscillation, its figures and the loop's damping."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dromo import newton, search, steady  # noqa: E402


def open_bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SystemExit(f"steady: no {missing} in the environment; run it from signoff")
    crystal = steady.Crystal.from_environment()
    reltol = steady.RELTOL_CORNER.get(os.environ.get("SIGNOFF_CORNER", ""), steady.RELTOL)
    print(f"transients under reltol {reltol:g}")
    return steady.Bench(header, netlist, crystal, folder, reltol), crystal


def start(bench):
    levels, across, points = bench.start()
    plan = search.plan(levels, across, points)
    for node, point in points.items():
        role = "candidate" if node in plan.slow else "settles"
        print(f"node {node}: {role}, time constant {point.tau / steady.PERIOD:.3g} cycles, "
              f"{point.resistance:.3g} ohm, {point.capacitance * 1e12:.3g} pF at the start-up point")
    print(f"settling cycles {plan.settle}, measured cycles {steady.MEASURED}")
    return plan


def find(bench, plan, label="steady"):
    """The root, or None after saying why there is none."""
    finder = search.Search(bench, plan)
    outcome = finder.run()
    print(f"{label}: {outcome.evaluations} evaluations")
    if outcome.root is None:
        print(f"{label}: no root, so no figure: {outcome.reason}")
        if outcome.history:
            last = outcome.history[-1].extra["figures"]
            levels = ", ".join(f"{node} {last.means[node] * 1e3:.1f} mV"
                               for node in ("xin", "xout", "x1.vh", "x1.vcore", "x1.vctrl", "x1.vf", "x1.bp",
                                            "x1.blb", "x1.bn"))
            print(f"{label}: last run at Im {outcome.history[-1].extra['im'] * 1e9:.3g} nA, "
                  f"swing {last.swing * 1e3:.1f} mV, Rnet/Rm {last.rnet_ratio:.3g}; means {levels}")
        return finder, None
    return finder, outcome.root


def report(root, crystal, plan):
    figures = root.figures
    frequency = crystal.frequency(figures.z1)
    print(f"swing_mvpp = {figures.swing * 1e3:.4g}")
    print(f"i_total_na = {figures.i_vdd * 1e9:.4g}")
    print(f"i_vdd18_na = {figures.i_vdd18 * 1e9:.4g}")
    print(f"f_ppm = {(frequency / steady.FREQUENCY - 1) * 1e6:.4g}")
    print(f"vcore = {figures.means['x1.vcore']:.4g}")
    print(f"vctrl = {figures.means['x1.vctrl']:.4g}")
    print(f"im_na = {root.point.extra['im'] * 1e9:.4g}")
    print(f"rnet_ratio = {figures.rnet_ratio:.3g}")
    for node in plan.slow + ["xout"]:
        name = node.split(".")[-1]
        print(f"{name}_preset_mv = {root.presets[node] * 1e3:.4g}")
        print(f"{name}_seen_mv = {figures.means[node] * 1e3:.4g}")
    return frequency


def damping(finder, root, crystal, plan):
    """A fresh Jacobian and the inverse capacitances at the root, from the root's own end state."""
    finder.accept(root.point)
    base = finder.evaluate(root.point.x)
    finder.accept(base)
    matrix, _ = newton.jacobian(finder.evaluate, base, finder.arrays(search.STEP))
    inverse_c = search.inverse_capacitance(finder, base, matrix)
    rates = search.rate_matrix(matrix, inverse_c, crystal.rm, crystal.lm)
    ratio, modes = newton.damping(rates, 1 / plan.window)
    for mode in sorted(modes, key=abs):
        print(f"slow mode {mode.real:.4g} {mode.imag:+.4g}j per second, damping {-mode.real / abs(mode):.3g}")
    print(f"loop_damping = {ratio:.4g}")


def main():
    bench, crystal = open_bench()
    plan = start(bench)
    finder, root = find(bench, plan)
    if root is None:
        return 0
    report(root, crystal, plan)
    try:
        damping(finder, root, crystal, plan)
    except newton.SearchError as error:
        print(f"no loop_damping: {error}")
    print(f"evaluations = {bench.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
