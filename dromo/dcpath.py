"""Device pins with a DC path on the nets of a flat netlist, and the DC current that each carries."""

import re

import numpy

SUPPLIES = ("VSS", "VDD", "VDD18", "0")


def bench_name(net, instance="x1"):
    """A net of xo_top as the bench's vectors name it: the pins by their own name, the rest inside x1."""
    if net.upper() in ("XIN", "XOUT"):
        return net.lower()
    return f"{instance}.{net.lower()}" if instance else net.lower()


def probes(netlist, cell, nodes, instance="x1"):
    """For each node, the device pins on it with a DC path: (instance path, pin, polarity).

    A MOSFET gives pin d, s or b with polarity 1 for an nFET and -1 for a pFET; a resistor gives
    pin r+ or r- with polarity 0. Capacitors carry no DC; any other device on one of the nodes fails.
    """
    wanted = {node.split(".")[-1].upper(): node for node in nodes}
    found = {node: [] for node in nodes}
    for name, model, pins, _ in devices(netlist, cell):
        if not any(pin.upper() in wanted for pin in pins):
            continue
        for net, path, role, polarity in dc_pins(name, model, pins, instance):
            if net.upper() in wanted:
                found[wanted[net.upper()]].append((path, role, polarity))
    return found


def dc_pins(name, model, pins, instance="x1"):
    """(net, instance path, pin, polarity) of each pin of a device that carries DC current."""
    kind = name[0].upper()
    if kind == "C" or (model and "cap_mim" in model):
        return []
    if kind == "R":
        return [(net, device_path("r", name, None, instance), role, 0) for net, role in zip(pins, ("r+", "r-"))]
    if kind != "X" or not model or not re.search(r"__[np]fet_", model) or len(pins) != 4:
        raise ValueError(f"{name}: a device on a slow node with no DC path that the search can read")
    path = device_path("m", name, model, instance)
    polarity = 1 if "__nfet_" in model else -1
    return [(net, path, role, polarity) for net, role in zip(pins, "dgsb") if role != "g"]


def device_path(kind, name, model, instance="x1"):
    """ngspice's name of a device: a kit MOSFET is the M device inside the kit's subcircuit."""
    prefix = f"@{kind}.{instance}." if instance else f"@{kind}."
    if model:
        return f"{prefix}{name.lower()}.m{model.lower()}"
    return f"{prefix}{name.lower()}"


def devices(netlist, cell):
    """(name, kit model or None, pins, parameters) of each device line of the cell."""
    for line in subckt_body(netlist, cell):
        fields = line.split()
        name = fields[0]
        if name[0].upper() == "X":
            model = next((f for f in fields[1:] if f.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise ValueError(f"{name}: an instance of a cell that is not the kit's, so xo_top is not flat")
            at = fields.index(model)
            yield name, model, fields[1:at], fields[at + 1:]
        elif name[0].upper() in "RCLVID":
            yield name, None, fields[1:3], fields[3:]
        else:
            raise ValueError(f"{name}: a device line that the search cannot read")


def probe_vectors(entries):
    """The device vectors that pin_current needs."""
    vectors = set()
    for path, role, _ in entries:
        names = ("i",) if role.startswith("r") else ("id", "vds", "ibd", "ibs")
        vectors |= {f"{path}[{name}]" for name in names}
    return sorted(vectors)


def pin_current(vectors, path, role, polarity):
    """The DC current from a device's pin into its node. For either polarity ngspice gives id as
    the channel's magnitude whatever the pins' order, vds with the polarity's sign, and ibd and
    ibs as positive when their junction is forward-biased. A resistor's i flows from r+ to r-."""
    if role == "r+":
        return -vectors[f"{path}[i]"]
    if role == "r-":
        return vectors[f"{path}[i]"]
    channel = vectors[f"{path}[id]"] * polarity * numpy.sign(vectors[f"{path}[vds]"])
    drain, source = vectors[f"{path}[ibd]"], vectors[f"{path}[ibs]"]
    if role == "d":
        return -channel + polarity * drain
    if role == "s":
        return channel + polarity * source
    return -polarity * (drain + source)


def subckt_body(netlist, cell):
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:]
            continue
        word = line.split()[0].lower()
        if word == ".subckt" and line.split()[1] == cell:
            inside = True
        elif word == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise ValueError(f"no subcircuit {cell} in the netlist")
