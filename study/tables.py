"""The sizing study's tables for the chosen xo_core, written to doc/study_tables.md."""

import math
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from dromo import corners, design, sizing, spice
from study import core

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "study_tables.md"
RUNS = ROOT / "build" / "study" / "tables"
COMMAND = "python -m study.tables"
CRYSTAL = sizing.Crystal.from_case(ROOT / "tests" / "cases" / "crystal_ecs2x6x.toml")

PULL = 1e8              # bulk pulls, the settling test's value
HEADER_DROP = 5e-3      # across the header at ss_cold start-up
LOAD_RATIO = 3.0        # MIM at XOUT over MIM at XIN
STEADY_VCORE = 0.15     # tt steady point for the load
FILTER_CAPACITANCE = 4e-12
ENVELOPE = 2 * (1 / ((2 * math.pi * 32761.3) ** 2 * CRYSTAL.cm)) / CRYSTAL.rm
VCORES = (0.12, 0.15, 0.2, 0.25, 0.3)
CANDIDATES = ((2000, 300, 1.0), (2200, 300, 1.0), (2400, 300, 1.0), (2600, 300, 1.0),
              (2200, 300, 0.75), (2000, 300, 1.25), (2200, 300, 1.25), (2400, 300, 1.25), (2200, 300, 1.5))


def chosen():
    return design.core()


def ratio(point, c_in, c_out):
    return sizing.rneg_ratio(point.y, c_in, c_out, CRYSTAL.c0, CRYSTAL.rm)


# LOADS
def mim_scale(corner):
    """cap_mim_m3_1 at the corner over its tt value, from one 30 x 30 um unit."""
    text = "\n".join([f"* mim at {corner}", corners.header(corner),
                      "xc a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30", "ia 0 a dc 0 ac 1", "ra a 0 1e15",
                      ".control", "ac lin 1 32768 32768", "let cap = mag(imag(1/v(a)))/(2*pi*32768)",
                      "print cap", ".endc", ".end"])
    return spice.figures(spice.run(text, RUNS / f"mim_{corner}"), ["cap"])["cap"]


def solve_loads(table, folder):
    """MIM at XIN and XOUT, in LOAD_RATIO, that give the crystal 6 pF at the tt steady point."""
    with core.CoreBench(table, "tt", folder, plain=False) as bench:
        point = bench.point(STEADY_VCORE, 0.0, pull=PULL)

    def seen(mim_in):
        return sizing.load_seen(point.y, CRYSTAL.cpin + mim_in, CRYSTAL.cpin + LOAD_RATIO * mim_in, CRYSTAL.c0)

    mim_in = sizing.bisect(lambda value: seen(value) - CRYSTAL.cl, 0.0, 40e-12)
    return mim_in, LOAD_RATIO * mim_in


def pins(loads, scale):
    return CRYSTAL.cpin + loads[0] * scale, CRYSTAL.cpin + loads[1] * scale


# ONE CORNER
def corner_rows(corner, table, loads, scale, fixed):
    """Every figure that one corner contributes, from one ngspice process."""
    vdd = corners.CORNERS[corner].vdd
    load = pins(loads, scale)
    rows = {"corner": corner}
    with core.CoreBench(table, corner, RUNS / corner, plain=True) as bench:
        # FIXED BULKS AND SERVO
        rows["fixed"] = [(vcore, bench.point(vcore, fixed[1], fixed[0], pull=PULL)) for vcore in (0.3, 0.15, 0.12)]
        rows["servo"] = [(vcore, bench.point(vcore, vdd, pull=PULL)) for vcore in VCORES]
        rows["servo_steady"] = [(vcore, bench.point(vcore, 0.0, pull=PULL)) for vcore in VCORES]
        rows["high"] = [(vcore, bench.point(vcore, vdd, pull=PULL)) for vcore in (0.4, 0.5)]
        rows["startup"] = bench.point(vdd - HEADER_DROP, vdd, pull=PULL)
        rows["no_vdd18"] = bench.point(vdd, 0.0, vdd, pull=PULL)
    rows["load"] = load
    rows["rf"] = core.pseudo_resistance(corner, rows["startup"].xin, RUNS / f"rf_{corner}")
    return rows


def candidate_rows(candidate, scales):
    wn, wp, length = candidate
    table = core.sizes(wn, wp, length, length_p=design.MP["length"])
    loads = solve_loads(table, RUNS / f"candidate_{wn}_{wp}_{length}_tt")
    with core.CoreBench(table, "ss_cold", RUNS / f"candidate_{wn}_{wp}_{length}_ss", plain=False) as bench:
        cold = ratio(bench.point(0.3 - HEADER_DROP, 0.3, pull=PULL), *pins(loads, scales["ss_cold"]))
    hot = []
    with core.CoreBench(table, "ff_hot", RUNS / f"candidate_{wn}_{wp}_{length}_ff", plain=False) as bench:
        for vcore in (0.15, 0.175, 0.2, 0.225, 0.25):
            point = bench.point(vcore, 0.3, pull=PULL)
            hot.append((ratio(point, *pins(loads, scales["ff_hot"])), vcore, point.icore))
    best = max(hot)
    return {"wn": wn, "wp": wp, "length": length, "mim": loads, "cold": cold, "hot": best,
            "gate_um2": wn * length + wp * design.MP["length"]}


# FIXED LEVELS
def fixed_levels(table):
    """Pull sources where the servo puts them at the tt start-up point, for the fixed scheme."""
    with core.CoreBench(table, "tt", RUNS / "fixed", plain=False) as bench:
        point = bench.point(0.3, 0.3, pull=PULL)
    return point.source_bp, point.source_bn


def _corner_job(arguments):
    return corner_rows(*arguments)


# FORMATTING
def nano(value):
    return f"{value * 1e9:.3g}"


def micro(value):
    return f"{value * 1e6:.3g}"


def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def operating_row(corner, vcore, point, load):
    return [corner, f"{vcore:.3f}", f"{point.bp:.3f}", f"{point.bn:.3f}", f"{point.xout:.3f}",
            f"{point.trip_error * 1e3:.1f}", nano(point.icore), micro(point.gmeq), f"{point.gm_over_gds:.2f}",
            f"{ratio(point, *load):.2f}"]


OPERATING = ["Corner", "VCORE (V)", "BP (V)", "BN (V)", "XOUT (V)", "off VCORE/2 (mV)", "I (nA)", "Gm,eq (uS)",
             "gm/gds", "rneg_ratio"]


def boost_rows(results):
    """gmb/gds over every point, the Af that keeps L below 1 at all of them, and the boost it gives."""
    points = []
    for result in results:
        for key in ("servo", "servo_steady", "high"):
            points += [(result["corner"], key, vcore, point) for vcore, point in result[key]]
    worst, af_limit = feedback_limit([gmb_over_gds(point) for *_, point in points])
    rows = []
    for corner, key, vcore, point in points:
        if key == "high":
            continue
        ratio_gm = point.gm_over_gds
        needed = 0.2 * (ratio_gm - 1) / gmb_over_gds(point)
        reachable = 1 + af_limit * gmb_over_gds(point) / (ratio_gm - 1)
        rows.append([corner, "start-up" if key == "servo" else "throttled", f"{vcore:.2f}", f"{ratio_gm:.2f}",
                     f"{gmb_over_gds(point):.2f}", f"{point.boost:.3f}", f"{needed:.2f}", f"{reachable:.3f}"])
    return rows, worst, af_limit


def feedback_limit(ratios):
    """The largest gmb/gds and the fixed Af that keeps L = Af gmb/gds below 1 at all of them."""
    if not ratios or not all(value > 0 and math.isfinite(value) for value in ratios):
        raise ValueError(f"gmb/gds must be positive and finite, got {ratios!r}")
    worst = max(ratios)
    return worst, 1 / worst


def gmb_over_gds(point):
    mos = point.devices
    return (mos["MN"]["gmbs"] + mos["MP"]["gmbs"]) / (mos["MN"]["gds"] + mos["MP"]["gds"])


def provenance():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "study", "dromo"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"no git commit to record: {error}") from None
    return f"{COMMAND} on {commit}" + (" with study/ or dromo/ modified" if changed else "")


def main():
    table = chosen()
    scales = {corner: mim_scale(corner) / mim_scale("tt") for corner in corners.CORNERS}
    loads = solve_loads(table, RUNS / "loads")
    fixed = fixed_levels(table)
    jobs = [(corner, table, loads, scales[corner], fixed) for corner in corners.CORNERS]
    with ProcessPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(_corner_job, jobs))
        candidates = list(pool.map(candidate_rows, CANDIDATES, [scales] * len(CANDIDATES)))
    by_corner = {result["corner"]: result for result in results}

    lines = [f"# Sizing study tables", "",
             f"Generated by `{provenance()}`; doc/study.md explains them. Do not edit by hand.", ""]

    # LOADS
    lines += ["## Loads", ""]
    lines += table_lines(["Item", "Value"], [
        ["MIM at XIN, tt", f"{loads[0] * 1e12:.2f} pF"], ["MIM at XOUT, tt", f"{loads[1] * 1e12:.2f} pF"],
        *[[f"MIM at {corner} over tt", f"{scales[corner]:.3f}"] for corner in corners.CORNERS],
        ["Bulk pulls", f"{PULL / 1e6:.0f} Mohm"]])

    # FIXED AND SERVO
    lines += ["## Fixed bulk levels", "",
              f"BP's source at {fixed[0]:.3f} V and BN's at {fixed[1]:.3f} V, the servo's levels at the tt start-up "
              f"point, held at every corner.", ""]
    lines += table_lines(OPERATING, [operating_row(result["corner"], vcore, point, result["load"])
                                     for result in results for vcore, point in result["fixed"]])
    lines += ["## Balance servo on BP", "", "BN's source at VDD (start-up) and at VSS (throttled).", ""]
    rows = []
    for result in results:
        for key, label in (("servo", "VDD"), ("servo_steady", "VSS")):
            rows += [operating_row(result["corner"], vcore, point, result["load"]) + [label]
                     for vcore, point in result[key]]
    lines += table_lines(OPERATING + ["BN source"], rows)

    # START-UP POINT AND HEADER
    lines += ["## Start-up point", "", f"VCORE is VDD less {HEADER_DROP * 1e3:.0f} mV of header drop, BN's source "
              "at VDD.", ""]
    rows = []
    for result in results:
        point, corner = result["startup"], result["corner"]
        thermal = 8.617e-5 * (corners.CORNERS[corner].temp + 273.15)
        header = point.icore / (1 - math.exp(-HEADER_DROP / thermal))
        rows.append(operating_row(corner, point.vcore, point, result["load"]) +
                    [f"{point.c_xin * 1e12:.2f}", f"{point.c_bridge * 1e12:.2f}", nano(header)])
    lines += table_lines(OPERATING + ["C at XIN (pF)", "bridging (pF)", "header I_sat for the drop (nA)"], rows)

    # CANDIDATES
    lines += ["## Widths and lengths", "",
              f"MP at L = {design.MP['length']} um; MIM in the ratio {LOAD_RATIO:g} sized for each candidate at tt.", ""]
    lines += table_lines(["Wn (um)", "Wp (um)", "Ln (um)", "MIM XIN, XOUT (pF)", "rneg_ratio ss_cold",
                          "best rneg_ratio ff_hot", "at VCORE (V)", "I there (nA)", "gate area (um2)"],
                         [[f"{row['wn']}", f"{row['wp']}", f"{row['length']}",
                           f"{row['mim'][0] * 1e12:.2f}, {row['mim'][1] * 1e12:.2f}", f"{row['cold']:.2f}",
                           f"{row['hot'][0]:.2f}", f"{row['hot'][1]:.3f}", nano(row['hot'][2]),
                           f"{row['gate_um2']:.0f}"] for row in candidates])

    # BOOST
    rows, worst, af_limit = boost_rows(results)
    lines += ["## Boost and loop gain", "",
              f"The largest gmb/gds over every point here, VCORE 0.4 and 0.5 V included, is {worst:.2f}, so a fixed "
              f"Af keeps L below 1 everywhere only up to {af_limit:.3f}. Measured boost is the gm bench's ratio "
              "with this design's feedback inverter.", ""]
    lines += table_lines(["Corner", "Point", "VCORE (V)", "gm/gds", "gmb/gds", "boost measured",
                          "Af for 1.2", "boost at the Af limit"], rows)

    # SUPPLY SWEEP AT SS_COLD
    cold = by_corner["ss_cold"]
    sweep = [(vcore, ratio(point, *cold["load"])) for vcore, point in cold["servo"] + cold["high"]]
    lines += ["## ss_cold against VCORE", ""]
    lines += table_lines(["VCORE (V)", "rneg_ratio"], [[f"{vcore:.2f}", f"{value:.2f}"] for vcore, value in sweep])
    for target in (1.0, 5.0):
        lines.append(f"rneg_ratio {target:g} at ss_cold needs VCORE {crossing(sweep, target)}, so VDD "
                     f"{HEADER_DROP * 1e3:.0f} mV higher.")
    lines.append("")

    # SLOW LOOPS
    lines += ["## Slow loops", "",
              f"Rf's two pfets and a filter pseudo-resistor of the same device against {FILTER_CAPACITANCE * 1e12:.0f} "
              f"pF; the bulk pulls against the bulk's own capacitance and its coupling capacitor; the envelope is "
              f"2 Lm / Rm = {ENVELOPE:.2f} s.", ""]
    rows = []
    for result in results:
        point = result["startup"]
        c_xin = point.c_xin + result["load"][0]
        held = slow_bulk(point)
        rows.append([result["corner"], f"{result['rf']:.3g}", f"{c_xin * 1e12:.1f}", seconds(result["rf"] * c_xin),
                     seconds(held[0]), seconds(held[1]), seconds(result["rf"] * FILTER_CAPACITANCE),
                     seconds(10 * max(held)), seconds(result["rf"] * FILTER_CAPACITANCE / 10)])
    lines += table_lines(["Corner", "Rf (ohm)", "C at XIN (pF)", "Rf lag", "BP pull", "BN pull", "filter",
                          "servo slower than", "servo faster than"], rows)

    # WITHOUT VDD18
    lines += ["## Without VDD18", "", "BP's source can reach VDD at most, BN's is at VSS, VCORE at VDD.", ""]
    lines += table_lines(OPERATING, [operating_row(result["corner"], corners.CORNERS[result["corner"]].vdd,
                                                   result["no_vdd18"], result["load"]) for result in results])

    OUT.write_text("\n".join(lines))
    print(f"wrote {OUT}")


def slow_bulk(point):
    """Time constants of BP and BN: the pull and the junctions against the bulk's capacitance."""
    coupling = {name: core_capacitance(design.core()[name]) for name in ("C1", "C2")}
    found = []
    for device, cap in (("MP", "C1"), ("MN", "C2")):
        mos = point.devices[device]
        conductance = 1 / PULL + mos["gbs"] + mos["gbd"]
        found.append((mos["cbb"] + coupling[cap]) / conductance)
    return found


def core_capacitance(size):
    return 2.0e-15 * (size["width"] + 0.15) * (size["length"] + 0.15) * size["units"]


def seconds(value):
    if value >= 1:
        return f"{value:.3g} s"
    if value >= 1e-3:
        return f"{value * 1e3:.3g} ms"
    return f"{value * 1e6:.3g} us"


def crossing(sweep, target):
    """VCORE at which rneg_ratio first reaches target, by linear interpolation of the sweep."""
    if len(sweep) < 2:
        raise ValueError("a crossing needs two points or more")
    ordered = sorted(sweep)
    for (v0, r0), (v1, r1) in zip(ordered, ordered[1:]):
        if r0 < target <= r1:
            return f"{v0 + (target - r0) * (v1 - v0) / (r1 - r0):.3f} V"
    if ordered[0][1] >= target:
        return f"below {ordered[0][0]:.2f} V"
    return f"above {ordered[-1][0]:.2f} V"


if __name__ == "__main__":
    sys.exit(main())
