"""Cost of one steady evaluation with xo_core and xo_regulator extracted, against their schematics.

    .venv/bin/python -m study.extracted CORNER NETLISTS FOLDER

NETLISTS is the folder where signoff's pex step leaves the extracted cells
(build/signoff/xo32k/netlists after `signoff run signoff/xo32k.toml --only pex`). Each netlist
runs in a process of its own, since ngspice's library holds one circuit a process.
"""

import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from dromo import corners, dcpath, design, regulator, schematics, steady, top
from dromo.netlist import write

ROOT = Path(__file__).resolve().parent.parent
WARM = 32        # cycles from the zero-amplitude point before the timed evaluation
# The cells as xo_top merges them: instance prefix and ports.
CELLS = {"xo_core": ("C", design.PORTS), "xo_regulator": ("R", design.REGULATOR_PORTS)}


def flatten(text, cell, prefix, ports):
    """A cell's device and parasitic lines with its inner nets and names under prefix, as
    Subckt.merge names them, and its ports on the nets of the same name."""
    lines = []
    for name, model, pins, parameters in dcpath.devices(text, cell):
        nets = [pin if pin.upper() in ports else prefix + re.sub(r"[^A-Za-z0-9_]", "_", pin) for pin in pins]
        lines.append(" ".join([name[0] + prefix + name[1:]] + nets + ([model] if model else []) + parameters))
    return lines


def extracted_top(netlists):
    """xo_top with the extracted xo_core and xo_regulator and the schematic's own servo and loads."""
    dropped = {f"C{instance.name}".upper() for instance in schematics.xo_core().instances}
    dropped |= {f"R{instance.name}".upper() for instance in regulator.xo_regulator().instances}
    kept = [line for line in write(top.xo_top()).splitlines()
            if not (line[:1].upper() == "X" and line.split()[0][1:].upper() in dropped)]
    body = []
    for cell, (prefix, ports) in CELLS.items():
        body += flatten((Path(netlists) / f"{cell}.spice").read_text(), cell, prefix, {port.upper() for port in ports})
    closing = next(index for index, line in enumerate(kept) if line.startswith(".ends"))
    return "\n".join(kept[:closing] + body + kept[closing:]) + "\n"


def measure(corner, netlist, folder):
    """Seconds for the zero-amplitude start, the warm-up and one evaluation, with the deck's size."""
    began = time.perf_counter()
    bench = steady.Bench.at_corner(corner, netlist, folder)
    loaded = time.perf_counter()
    levels, across, points, gain = bench.start()
    started = time.perf_counter()
    im = 0.10 / abs(across)
    warm = bench.run(im, None, WARM, WARM - steady.MEASURED, phase=-math.pi / 2)
    warmed = time.perf_counter()
    cycles = steady.SETTLE_LEAST + steady.MEASURED
    figures = bench.run(im, warm.end, cycles, steady.SETTLE_LEAST)
    done = time.perf_counter()
    devices = sum(1 for _, model, _, _ in dcpath.devices(Path(netlist).read_text(), "xo_top") if model)
    return {"devices": devices, "lines": len(dcpath.subckt_body(Path(netlist).read_text(), "xo_top")),
            "held": len(bench.held), "load_s": loaded - began, "start_s": started - loaded,
            "warm_s": warmed - started, "evaluation_s": done - warmed, "cycles": cycles,
            "swing_mv": figures.swing * 1e3, "rnet_ratio": figures.rnet_ratio}


def main(arguments):
    if len(arguments) == 4 and arguments[0] == "--one":
        corner, netlist, folder = arguments[1:]
        print(json.dumps(measure(corner, netlist, folder)))
        return
    if len(arguments) != 3 or arguments[0] not in corners.CORNERS:
        raise SystemExit("usage: python -m study.extracted CORNER NETLISTS FOLDER")
    corner, netlists, folder = arguments
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    extracted = folder / "xo_top_extracted.spice"
    extracted.write_text(extracted_top(netlists))
    schematic = folder / "xo_top_schematic.spice"
    schematic.write_text(write(top.xo_top()))
    found = {}
    for label, netlist in (("schematic", schematic), ("extracted", extracted)):
        done = subprocess.run([sys.executable, "-m", "study.extracted", "--one", corner, str(netlist),
                               str(folder / label)], capture_output=True, text=True, cwd=ROOT)
        if done.returncode != 0:
            raise SystemExit(f"{label}: {done.stderr[-2000:]}")
        found[label] = json.loads(done.stdout.strip().splitlines()[-1])
    print(f"| Netlist | Devices | Lines | Held nets | Models (s) | Start (s) | {WARM} warm cycles (s) | "
          f"Evaluation of {found['schematic']['cycles']} cycles (s) | Swing (mV) | Rnet/Rm |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for label, row in found.items():
        print(f"| {label} | {row['devices']} | {row['lines']} | {row['held']} | {row['load_s']:.1f} | "
              f"{row['start_s']:.1f} | {row['warm_s']:.1f} | {row['evaluation_s']:.1f} | {row['swing_mv']:.1f} | "
              f"{row['rnet_ratio']:.3g} |")


if __name__ == "__main__":
    main(sys.argv[1:])
