"""Per-um figures of the header and of a VDD18-gated footer, to size them against the corners."""

import sys
from pathlib import Path

from dromo import corners, spice
from dromo.tech import DEVICES

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "study" / "header"
COMMAND = "python -m study.header"

WIDTH = 10.0
HEADER = ("pfet_01v8_lvt", 0.35)
FOOTER = ("nfet_01v8", 0.5)
DROP = 0.005          # the header drop budgeted at ss_cold
CORE_SS = 31e-9       # the core's current at ss_cold at the start-up point (doc/study.md)


def deck(corner):
    header, footer = DEVICES[HEADER[0]], DEVICES[FOOTER[0]]
    return "\n".join([
        "header and footer per um",
        corners.header(corner),
        "vdd vdd 0 {vdd}",
        "vgate gate 0 0",
        "vdrain drain 0 {vdd - %g}" % DROP,
        f"xheader drain gate vdd vdd {header} w={WIDTH} l={HEADER[1]}",
        "vfgate fgate 0 {vdd18}",
        "vfdrain fdrain 0 0.01",
        f"xfooter fdrain fgate 0 0 {footer} w={WIDTH} l={FOOTER[1]}",
        ".control",
        "op",
        f"let header_on = i(vdrain) / {WIDTH}",
        f"let footer_ohm_um = 0.01 / (-i(vfdrain)) * {WIDTH}",
        "print header_on footer_ohm_um",
        "alter vgate dc = {vdd}".replace("{vdd}", "%g" % corners.CORNERS[corner].vdd),
        "alter vdrain dc = 0",
        "alter vfgate dc = 0",
        "alter vfdrain dc = %g" % corners.CORNERS[corner].vdd,
        "op",
        f"let header_off = i(vdrain) / {WIDTH}",
        f"let footer_off = -i(vfdrain) / {WIDTH}",
        "print header_off footer_off",
        ".endc",
        ".end",
    ]) + "\n"


def main(argv=None):
    names = (argv if argv else sys.argv[1:]) or list(corners.CORNERS)
    print("| Corner | header at full drive, 5 mV (nA/um) | header off, gate at VDD (nA/um) | "
          "footer on (kohm um) | footer off, gate at 0 (pA/um) |")
    print("|---|---|---|---|---|")
    results = {}
    for name in names:
        output = spice.run(deck(name), RUNS / name)
        found = results[name] = spice.figures(output, ["header_on", "footer_ohm_um", "header_off", "footer_off"])
        print(f"| {name} | {abs(found['header_on']) * 1e9:.4g} | {abs(found['header_off']) * 1e9:.4g} | "
              f"{found['footer_ohm_um'] / 1e3:.3g} | {abs(found['footer_off']) * 1e12:.3g} |")
    if "ss_cold" in results and "ff_hot" in results:
        width = CORE_SS / abs(results["ss_cold"]["header_on"])
        leak = width * abs(results["ff_hot"]["header_off"])
        print(f"\nheader_width_um = {width:.4g}")
        print(f"header_leak_ff_hot_ua = {leak * 1e6:.4g}")


if __name__ == "__main__":
    main()
