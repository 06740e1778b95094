"""Each consumer's mean current from VDD and VDD18 at a kept steady state of xo_top.

    .venv/bin/python -m study.consumers CORNER [KEPT]

KEPT is a kept start (tests/cases/steady_start_CORNER.json by default); its end state and Im
are the state that the run starts from. Every device of xo_top with a pin on a rail is given a
rail of its own by group, each fed by its own source, and each source's current is averaged
over the last MEASURED cycles of one transient. The same transient on the netlist as it is gives
each rail's whole current, which the consumers must add up to.
"""

import json
import math
import re
import sys
import tempfile
from pathlib import Path

from dromo import corners, dcpath, kept, spice, steady

ROOT = Path(__file__).resolve().parent.parent
MEASURED = 6

# CONSUMERS
# The switch carries the header, the core behind it and the replica; the wells of the header
# and replica sit on VDD as well.
GROUPS = (
    ("core", "VDD", r"^XRM(SW|H|HR)_"),
    ("bias", "VDD18", r"^XRB"),
    ("power_good", "VDD18", r"^XRMG"),
    ("replica_servo", "VDD18", r"^XRMP[DM]_"),
    ("detector", "VDD18", r"^XRMD[CD]_"),
    ("bn_pull", "VDD18", r"^XRMNP"),
    ("balance_servo", "VDD18", r"^XM(BT|OU|OP)_"),
)


class SplitError(ValueError):
    pass


def group_of(name, rail):
    for group, group_rail, pattern in GROUPS:
        if group_rail == rail and re.match(pattern, name, re.IGNORECASE):
            return group
    raise SplitError(f"{name}: a pin on {rail} that no consumer group claims")


def split(netlist, cell="xo_top"):
    """The netlist with each rail pin of the cell's devices on a port named RAIL_GROUP, and the
    ports added, in GROUPS order. A rail pin of a device that no group claims fails."""
    lines = []
    for line in dcpath.subckt_body(netlist, cell):
        name, model, pins, parameters = next(dcpath.devices(f".subckt {cell}\n{line}\n.ends", cell))
        if model is None:
            if any(pin.upper() in ("VDD", "VDD18") for pin in pins):
                raise SplitError(f"{name}: a rail pin on a device that is not a transistor")
            lines.append(line)
            continue
        nets = [f"{pin}_{group_of(name, pin.upper())}".upper() if pin.upper() in ("VDD", "VDD18") else pin
                for pin in pins]
        lines.append(" ".join([name] + nets + [model] + parameters))
    header = next(line for line in netlist.splitlines() if re.match(rf"\.subckt\s+{cell}\b", line, re.IGNORECASE))
    ports = header.split()[2:] + [f"{rail}_{group}".upper() for group, rail, _ in GROUPS]
    return "\n".join([f".subckt {cell} " + " ".join(ports)] + lines + [f".ends {cell}"]) + "\n"


def deck(header, netlist, start, settle, groups=GROUPS):
    """A transient from the kept state at its Im, with a source for every consumer of groups."""
    cycles = settle + MEASURED
    period = 1 / steady.FREQUENCY
    sources = [f"v_{group} {rail.lower()}_{group} 0 dc {{{rail.lower()}}}" for group, rail, _ in groups]
    extra = "".join(f" {rail.lower()}_{group}" for group, rail, _ in groups)
    conditions = " ".join(f"v({node})={value:.9g}" for node, value in sorted(start["end"].items()))
    begin, end = settle * period, cycles * period
    window = f"from={begin:.9g} to={end:.9g}"
    measured = {f"i_{group}": f"avg i(v_{group}) {window}" for group, _, _ in groups}
    measured.update(i_vdd=f"avg i(vdd) {window}", i_vdd18=f"avg i(vdd18) {window}",
                    swing=f"pp v(xout) from={end - period:.9g} to={end:.9g}")
    # meas prints its window after the value, so each figure is printed again on a line of its own
    measures = [line for name, what in measured.items()
                for line in (f"meas tran mean_{name} {what}", f"let {name} = mean_{name}")]
    return "\n".join([
        "xo32k current by consumer",
        header,
        netlist,
        ".option num_threads=1 gmin=1e-18 klu itl1=10000",
        "vdd vdd 0 dc {vdd}",
        "vdd18 vdd18 0 dc {vdd18}",
        *sources,
        f"x1 xin xout vdd vdd18 0{extra} xo_top",
        "c0 xin xout {xtal_c0}",
        "cpin_in xin 0 {xtal_cpin}",
        "cpin_out xout 0 {xtal_cpin}",
        f"bim xout xin i={start['im']:.9g}*cos({2 * math.pi * steady.FREQUENCY:.10g}*time)",
        f".ic {conditions}",
        ".control",
        f"option reltol={steady.RELTOL_CORNER.get(start['corner'], steady.RELTOL):g}",
        f"tran {period / steady.STEPS:.9g} {end:.9g} 0 {period / steady.STEPS:.9g}",
        *measures,
        "print " + " ".join(measured),
        ".endc",
        ".end",
    ]) + "\n"


def parse(text, groups=GROUPS):
    """Each printed figure by name; a missing, repeated or garbled one fails."""
    return spice.figures(text, [f"i_{group}" for group, _, _ in groups] + ["i_vdd", "i_vdd18", "swing"])


def table(found, whole):
    """Current in nA by consumer and rail, drawn from the rail positive. The consumers of each
    rail must add up to that rail's current in the run on the netlist as it is."""
    rows = [(group, rail, -found[f"i_{group}"] * 1e9) for group, rail, _ in GROUPS]
    for rail in ("VDD", "VDD18"):
        parts = sum(value for _, group_rail, value in rows if group_rail == rail)
        total = -whole[f"i_{rail.lower()}"] * 1e9
        if not math.isclose(parts, total, rel_tol=1e-3, abs_tol=1e-3):
            raise SplitError(f"{rail}: the consumers add to {parts:.4g} nA against {total:.4g} nA on the rail")
    return rows


def simulate(text):
    with tempfile.TemporaryDirectory() as folder:
        return spice.run(text, folder, "consumers.sp")


def main(arguments):
    if not arguments or arguments[0] not in corners.CORNERS:
        raise SystemExit(f"usage: python -m study.consumers CORNER [KEPT], CORNER one of {', '.join(corners.CORNERS)}")
    corner = arguments[0]
    start = json.loads(Path(arguments[1]).read_text()) if len(arguments) > 1 else kept.read(corner)
    netlist = (ROOT / "build" / "spice" / "xo_top.spice").read_text()
    header = corners.header(corner)
    found = parse(simulate(deck(header, split(netlist), start, start["settle"])))
    whole = parse(simulate(deck(header, netlist, start, start["settle"], groups=())), groups=())
    print(f"{corner}: Im {start['im'] * 1e9:.4g} nA, swing {found['swing'] * 1e3:.1f} mV, "
          f"{'root' if start.get('root') else 'no root'}, {start.get('generator', '')}")
    print("| Consumer | Rail | Current (nA) |")
    print("|---|---|---|")
    for group, rail, value in table(found, whole):
        print(f"| {group.replace('_', ' ')} | {rail} | {value:.3f} |")
    print(f"| total | VDD and VDD18 | {-(whole['i_vdd'] + whole['i_vdd18']) * 1e9:.3f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
