"""The regulator's bias at every corner: its branch current, levels, supply current and start-up."""

import sys
from pathlib import Path

from dromo import corners, design, regulator, spice
from dromo.netlist import Subckt, write
from dromo.schematics import add_chain

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "study" / "bias"
COMMAND = "python -m study.bias"

RAMP = 100e-6        # VDD18 rise time
STEP = 5e-6          # transient step, and so 2,000 points for the run below
RUN = 10e-3
CHAIN_DROP = 0.01    # across the resistor alone, for its resistance


def probe():
    """One unit of the diode side, as every NB mirror in the regulator takes its current."""
    unit = design.BIAS_N
    return (f"xprobe probe nb 0 0 {regulator.DEVICE[unit['device']]} w={unit['width']} l={unit['length']} "
            f"m={unit['fingers']}")


def bias_deck(corner, supply, analysis):
    return "\n".join([
        "xo_bias at one corner",
        corners.header(corner),
        write(regulator.bias(), grid=None),
        f"vdd18 vdd18 0 {supply}",
        "vprobe probe 0 0.3",
        "xbias vdd18 0 nb pb xo_bias",
        probe(),
        ".control",
        analysis,
        ".endc",
        ".end",
    ]) + "\n"


OPERATING = "\n".join([
    "op",
    "let v_nb = v(nb)",
    "let v_pb = v(pb)",
    "let v_rs = v(xbias.rs)",
    "let v_rg = v(xbias.rg)",
    "let v_y = v(xbias.y)",
    "print v_nb v_pb v_rs v_rg v_y",
    "let i_branch = -i(vprobe)",
    "let i_vdd18 = -i(vdd18)",
    "print i_branch i_vdd18",
])

RAMPED = "\n".join([
    f"tran {STEP:g} {RUN:g} 0 {STEP:g}",
    f"meas tran i_into_probe find i(vprobe) at={RUN:g}",
    "let i_final = -i_into_probe",
    "let target = 0.9 * i_into_probe",
    "meas tran t_start when i(vprobe)=target cross=last",
    f"meas tran y_final find v(xbias.y) at={RUN:g}",
    "print i_final",
])


def chain_deck(corner):
    subckt = Subckt("chain", ("A", "B", "G", "SUB"))
    add_chain(subckt, "MR", design.BIAS_R, "A", "B", "G", "SUB")
    return "\n".join([
        "bias resistor alone",
        corners.header(corner),
        write(subckt),
        "vg g 0 {vdd18}",
        f"va a 0 {CHAIN_DROP}",
        "xr a 0 g 0 chain",
        ".control",
        "op",
        f"let r_chain = {CHAIN_DROP} / (-i(va))",
        "print r_chain",
        ".endc",
        ".end",
    ]) + "\n"


def measure(name):
    corner = corners.CORNERS[name]
    folder = RUNS / name
    found = {}
    output = spice.run(bias_deck(corner, "{vdd18}", OPERATING), folder, "op.sp")
    found.update(spice.figures(output, ["v_nb", "v_pb", "v_rs", "v_rg", "v_y", "i_branch",
                                        "i_vdd18"]))
    output = spice.run(bias_deck(corner, f"pwl(0 0 {RAMP:g} {{vdd18}})", RAMPED), folder, "ramp.sp")
    found.update(spice.figures(output, ["i_final", "t_start", "y_final"]))
    output = spice.run(chain_deck(corner), folder, "chain.sp")
    found.update(spice.figures(output, ["r_chain"]))
    return found


def table(results):
    lines = [
        "| Corner | Branch current (nA) | Drop across R (mV) | R alone (Mohm) | I(VDD18) (nA) | NB (V) | PB (V) | "
        "resistor gate (V) | start-up to 90 % (ms) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, found in results.items():
        lines.append(f"| {name} | {found['i_branch'] * 1e9:.3f} | {found['v_rs'] * 1e3:.1f} | "
                     f"{found['r_chain'] / 1e6:.1f} | {found['i_vdd18'] * 1e9:.2f} | {found['v_nb']:.3f} | "
                     f"{found['v_pb']:.3f} | {found['v_rg']:.3f} | {found['t_start'] * 1e3:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    names = (argv if argv else sys.argv[1:]) or list(corners.CORNERS)
    print(table({name: measure(name) for name in names}), end="")


if __name__ == "__main__":
    main()
