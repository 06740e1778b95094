import math

import gdstk

from .geometry import cut_centres, cut_fill, pad, rect, via_stack
from .primitives import BUS, TAP_WIDTH, THRESHOLD, Device, _bbox, _grow, _ring, _to_origin, check_size
from .tech import DEVICES, GRID, RULES, SD_INNER, SD_OUTER, snap

POLARITY = {device: kind for device, (kind, _) in THRESHOLD.items()}  # the kit devices that a row can hold

# BUSES
GAP = RULES["m2.2"]  # between buses, and from the poly to the nearest bus
STUB = snap(RULES["via.1a"] + 2 * RULES["via.4a"])  # met1 riser from a region or gate contact
PAD_HALF = snap(RULES["via.1a"] / 2 + RULES["m2.5"])  # a bus reaches this far past its end risers
INSET = 0.06  # mcon strip inside a region's li, as primitives draws it


# CHECKS
def check_device(device):
    if not isinstance(device, str) or device not in DEVICES:
        raise ValueError(f"device {device!r} is not a kit device, choose one of {sorted(POLARITY)}")
    if device not in POLARITY:
        raise ValueError(f"device {device!r} cannot be drawn in a matched row, choose one of {sorted(POLARITY)}")
    return POLARITY[device]


def check_count(what, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{what} must be a positive integer, got {value!r}")


def check_pattern(pattern, counts):
    """Refuse a pattern that is not a string of exactly counts[symbol] units of each symbol."""
    if not isinstance(pattern, str):
        raise ValueError(f"pattern must be a string of unit symbols, got {pattern!r}")
    unknown = sorted(set(pattern) - set(counts))
    if unknown:
        raise ValueError(f"pattern {pattern!r} holds {', '.join(unknown)}, use only {', '.join(counts)}")
    for symbol, count in counts.items():
        if pattern.count(symbol) != count:
            raise ValueError(f"pattern {pattern!r} has {pattern.count(symbol)} units of {symbol}, not {count}")


# PATTERNS
def pair_pattern(units, pattern=None):
    """Common-centroid (ABBA repeated) for an even number of units a side, else ABAB."""
    check_count("units", units)
    if pattern is None:
        pattern = "ABBA" * (units // 2) if units % 2 == 0 else "AB" * units
    check_pattern(pattern, {"A": units, "B": units})
    return pattern


def mirror_pattern(units, ratio, pattern=None):
    """The reference (R) in the middle with the output units (O) split around it.

    When both counts are odd no arrangement is symmetric, and the extra output unit goes to
    the right.
    """
    check_count("units", units)
    check_count("ratio", ratio)
    outputs = units * ratio
    if pattern is None:
        pattern = "O" * (outputs // 2) + "R" * units + "O" * (outputs - outputs // 2)
    check_pattern(pattern, {"R": units, "O": outputs})
    return pattern


def _region_nets(pattern, drains):
    """Net of every diffusion region from the left, with a dummy finger at each end.

    A unit is two fingers around its drain, so the regions between units and the dummies'
    regions are all on S.
    """
    nets = ["S"] * (2 * len(pattern) + 3)
    for index, symbol in enumerate(pattern):
        nets[2 * index + 2] = drains[symbol]
    return nets


# ROW
def _row(name, device, width, length, pattern, nets):
    """Draw the matched row of pattern, nets mapping each symbol to its unit's (drain, gate).

    Gates of a unit share a poly strap above the diffusion, contacted over their drain, and
    rise on met1 to their gate bus. Sources rise to the S bus just above the strap and drains
    drop to their buses below. A unit whose drain net is its gate net is joined on met1 in its
    drain column and has no drain bus. The dummies' gates are contacted below the diffusion
    and reach the bulk ring on li.
    """
    polarity = POLARITY[device]
    width, length = snap(width), snap(length)
    drains = {symbol: drain for symbol, (drain, _) in nets.items()}
    regions = _region_nets(pattern, drains)
    fingers = len(regions) - 1
    cell = gdstk.Cell(name)
    cut = RULES["licon.1"]
    pitch = snap(length + SD_INNER)

    # DIFFUSION AND IMPLANTS
    diff_x1 = snap(2 * SD_OUTER + fingers * length + (fingers - 1) * SD_INNER)
    rect(cell, "diff", 0, 0, diff_x1, width)
    grow = RULES["nsd.5a"]
    rect(cell, "nsdm" if polarity == "n" else "psdm", -grow, -grow, diff_x1 + grow, width + grow)
    if THRESHOLD[device][1]:
        lvt = RULES["lvtn.4b"]
        rect(cell, "lvtn", -lvt, -lvt, diff_x1 + lvt, width + lvt)

    # REGION CONTACTS
    licon_y = cut_centres(0, width, cut, RULES["licon.2"], RULES["licon.5c"])
    li_y0 = snap(licon_y[0] - cut / 2 - RULES["li.5"])
    li_y1 = snap(licon_y[-1] + cut / 2 + RULES["li.5"])
    strip_y0, strip_y1 = snap(li_y0 + INSET), snap(li_y1 - INSET)
    columns = [snap(SD_OUTER - RULES["licon.11"] - cut / 2 + index * pitch) for index in range(fingers + 1)]
    for x in columns:
        for y in licon_y:
            rect(cell, "licon", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        rect(cell, "li", x - cut / 2, li_y0, x + cut / 2, li_y1)
        box = (x - cut / 2, strip_y0, x + cut / 2, strip_y1)
        cut_fill(cell, "mcon", *box)
        pad(cell, "li", *box)
        pad(cell, "met1", box[0] - RULES["m1.5"], box[1] - RULES["m1.4"],
            box[2] + RULES["m1.5"], box[3] + RULES["m1.4"])

    # GATES
    gate_x = [snap(SD_OUTER + index * pitch) for index in range(fingers)]
    clear = max(RULES["licon.14"], RULES["licon.9"])
    contact_y0 = snap(width + clear)
    contact_y1 = snap(contact_y0 + cut)
    strap_y0, strap_y1 = snap(contact_y0 - RULES["licon.8a"]), snap(contact_y1 + RULES["licon.8a"])
    tie_y1 = -snap(clear)
    tie_y0 = snap(tie_y1 - cut)
    poly_y0 = snap(tie_y0 - RULES["licon.8a"])
    npc = RULES["licon.15"]
    gate_pads = []  # (drain region, met1 pad, gate net, diode)
    for index, symbol in enumerate(pattern):
        drain_net, gate_net = nets[symbol]
        left, right = gate_x[2 * index + 1], gate_x[2 * index + 2]
        for x in (left, right):
            rect(cell, "poly", x, -RULES["poly.8"], x + length, strap_y1)
        rect(cell, "poly", left, strap_y0, right + length, strap_y1)
        region = 2 * index + 2
        x = columns[region]
        rect(cell, "licon", x - cut / 2, contact_y0, x + cut / 2, contact_y1)
        rect(cell, "npc", x - cut / 2 - npc, contact_y0 - npc, x + cut / 2 + npc, contact_y1 + npc)
        pads = via_stack(cell, x - cut / 2, contact_y0, x + cut / 2, contact_y1, "li", "met1")
        gate_pads.append((region, pads["met1"], gate_net, drain_net == gate_net))

    # DUMMY GATES
    # A gate an odd number of grid steps long has its centre off the grid. Its contact is moved left onto the grid.
    ties = []
    for x in (gate_x[0], gate_x[-1]):
        rect(cell, "poly", x, poly_y0, x + length, width + RULES["poly.8"])
        centre = math.floor((x + length / 2) / GRID + 1e-6) * GRID
        rect(cell, "licon", centre - cut / 2, tie_y0, centre + cut / 2, tie_y1)
        rect(cell, "npc", centre - cut / 2 - npc, tie_y0 - npc, centre + cut / 2 + npc, tie_y1 + npc)
        ties.append(centre)

    # BUS TRACKS
    gates = list(dict.fromkeys(gate for _, _, gate, _ in gate_pads))
    lowered = list(dict.fromkeys(regions[2 * index + 2] for index, symbol in enumerate(pattern)
                                 if nets[symbol][0] != nets[symbol][1]))
    track = snap(BUS + GAP)
    upper = {net: snap(strap_y1 + GAP + index * track) for index, net in enumerate(["S"] + gates)}
    lower = {net: snap(poly_y0 - GAP - BUS - index * track) for index, net in enumerate(lowered)}
    reach = {}  # net: columns that reach its bus

    def riser(x, y0, y1, net, bus_y):
        rect(cell, "met1", x - STUB / 2, y0, x + STUB / 2, y1)
        via_stack(cell, x - RULES["via.1a"] / 2, bus_y + RULES["m2.5"], x + RULES["via.1a"] / 2,
                  bus_y + BUS - RULES["m2.5"], "met1", "met2")
        reach.setdefault(net, []).append(x)

    # SOURCES AND DRAINS
    diodes = {region for region, _, _, diode in gate_pads if diode}
    for region, (x, net) in enumerate(zip(columns, regions)):
        if net == "S":
            riser(x, strip_y1, upper["S"] + BUS, "S", upper["S"])
        elif region not in diodes:
            riser(x, lower[net], strip_y0, net, lower[net])

    # GATE RISERS
    for region, gate_pad, net, diode in gate_pads:
        riser(columns[region], strip_y1 if diode else gate_pad[1], upper[net] + BUS, net, upper[net])

    # BUSES
    pins = {}
    for net, y in list(upper.items()) + list(lower.items()):
        bus = rect(cell, "met2", min(reach[net]) - PAD_HALF, y, max(reach[net]) + PAD_HALF, y + BUS)
        pins[net] = ("met2",) + bus

    # BULK RING AND DUMMY TIES
    hole = _grow(_bbox(cell), RULES["difftap.3"])
    outer, sides = _ring(cell, "n" if polarity == "p" else "p", *hole)
    if polarity == "p":
        rect(cell, "nwell", *_grow(outer, RULES["difftap.10"]))
    middle = snap(TAP_WIDTH / 2)
    rect(cell, "li", hole[0] - middle, tie_y0, ties[0] + cut / 2 + RULES["li.5"], tie_y1)
    rect(cell, "li", ties[1] - cut / 2 - RULES["li.5"], tie_y0, hole[2] + middle, tie_y1)
    pins["B"] = ("met1",) + sides[0]
    return _to_origin(Device(cell, pins))


# GENERATORS
def pair(name, device, width, length, units, pattern=None):
    """Draw two matched devices A and B of units units each on one diffusion, sources on S.

    Pins are DA, DB, GA, GB and S on met2 and the bulk ring B on met1.
    """
    check_device(device)
    check_size(width, length)
    pattern = pair_pattern(units, pattern)
    return _row(name, device, width, length, pattern, {"A": ("DA", "GA"), "B": ("DB", "GB")})


def mirror(name, device, width, length, units, ratio, pattern=None):
    """Draw a current mirror, a diode-connected reference R of units units and an output O of ratio times as many.

    Pins are IN (the reference's drain and the common gate), OUT and S on met2 and the bulk
    ring B on met1.
    """
    check_device(device)
    check_size(width, length)
    pattern = mirror_pattern(units, ratio, pattern)
    return _row(name, device, width, length, pattern, {"R": ("IN", "IN"), "O": ("OUT", "IN")})
