"""xo32k line bench: the steady search at VDD of 0.25 V and 0.5 V, each started from the corner's kept start."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from steady import find, open_bench, start, tolerance, values  # noqa: E402

SUPPLIES = (0.25, 0.5)


def main():
    bench, crystal, corner = open_bench()
    plan = start(bench)
    found, spread = {}, {}
    for vdd in SUPPLIES:
        bench.alter(vdd=vdd)
        label = f"vdd {vdd:g} V"
        finder, root = find(bench, plan, corner, label)
        if root is None:
            print(f"{label}: no line figure")
            return 0
        found[vdd] = values(root.figures, crystal)
        spread[vdd] = tolerance(finder, root, crystal)
        suffix = f"{int(round(vdd * 100)):03d}"
        print(f"f_ppm_{suffix} = {found[vdd]['f_ppm']:.4g}")
        print(f"swing_mvpp_{suffix} = {found[vdd]['swing_mvpp']:.4g}")
        print(f"f_tol_ppm_{suffix} = {spread[vdd]['f_ppm']:.3g}")
    low, high = SUPPLIES
    change = (found[high]["f_ppm"] - found[low]["f_ppm"]) / (high - low)
    print(f"line_ppm_v = {abs(change):.4g}")
    print(f"line_tol_ppm_v = {(spread[low]['f_ppm'] + spread[high]['f_ppm']) / (high - low):.3g}")
    print(f"evaluations = {bench.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
