"""xo32k line bench: the steady search at VDD of 0.25 V and 0.5 V, each started from the root at the corner's VDD."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dromo import steady  # noqa: E402
from steady import find, open_bench, start  # noqa: E402

SUPPLIES = (0.25, 0.5)


def main():
    bench, crystal = open_bench()
    plan = start(bench)
    finder, root = find(bench, plan, "nominal")
    if root is None:
        print("line: no root at the corner's VDD, so no line figure")
        return 0
    frequencies = {}
    for vdd in SUPPLIES:
        bench.alter(vdd=vdd)
        finder.accept(root.point)
        outcome = finder.run(x0=root.point.x, matrix=root.jacobian)
        label = f"vdd {vdd:g} V"
        print(f"{label}: {outcome.evaluations} evaluations")
        if outcome.root is None:
            print(f"{label}: no root, so no line figure: {outcome.reason}")
            return 0
        frequencies[vdd] = crystal.frequency(outcome.root.figures.z1)
        ppm = (frequencies[vdd] / steady.FREQUENCY - 1) * 1e6
        print(f"f_ppm_{int(round(vdd * 100)):03d} = {ppm:.4g}")
        print(f"swing_mvpp_{int(round(vdd * 100)):03d} = {outcome.root.figures.swing * 1e3:.4g}")
    low, high = SUPPLIES
    change = (frequencies[high] - frequencies[low]) / steady.FREQUENCY * 1e6 / (high - low)
    print(f"line_ppm_v = {abs(change):.4g}")
    print(f"evaluations = {bench.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
