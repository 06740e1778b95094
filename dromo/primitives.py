"""Transistor, tap ring, inverter and pseudo-resistor generators."""

import math
from dataclasses import dataclass, field

import gdstk

from .geometry import cut_centres, cut_fill, label, pad, rect, via_stack
from .tech import GRID, LENGTH_MIN, RULES, SD_INNER, SD_OUTER, WIDTH_MIN, snap

# MOS PITCH
BUS = 0.32  # met2 bus height, room for one row of via1

# TRANSISTORS
# kit device: polarity, and whether its diffusion carries lvtn
THRESHOLD = {
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8_lvt": ("p", True),
    "nfet_01v8": ("n", False),
    "pfet_01v8": ("p", False),
}

# TAP RING
TAP_WIDTH = snap(RULES["licon.1"] + 2 * RULES["licon.5c"])  # tap, li and met1 ring width
WELL_MARGIN = snap(max(RULES["difftap.10"], (RULES["nwell.1"] - TAP_WIDTH) / 2))  # nwell past an n-tap ring


@dataclass
class Device:
    """A drawn device and the places that a block connects to."""

    cell: gdstk.Cell
    pins: dict = field(default_factory=dict)  # name: (layer, x0, y0, x1, y1)

    @property
    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


def label_pins(device, names=None):
    """Label pins at their centres on the label layer of their metal."""
    for name, (layer, x0, y0, x1, y1) in device.pins.items():
        if names is None or name in names:
            label(device.cell, layer, name, (x0 + x1) / 2, (y0 + y1) / 2)
    return device


def check_size(width, length):
    """Refuse a finger that the kit's lvt models or the project's length floor do not allow."""
    for name, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"transistor {name} must be a finite number of um, got {value!r}")
        if abs(snap(value) - value) > 1e-9:
            raise ValueError(f"transistor {name} {value} um is off the {GRID} um grid")
    if width < WIDTH_MIN - 1e-9:
        raise ValueError(f"finger width {width} um is below {WIDTH_MIN} um")
    if length < LENGTH_MIN - 1e-9:
        raise ValueError(f"gate length {length} um is below {LENGTH_MIN} um")


def check_fingers(fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a positive integer, got {fingers!r}")


def check_polarity(polarity, what="polarity"):
    if polarity not in ("n", "p"):
        raise ValueError(f"{what} must be 'n' or 'p', got {polarity!r}")


def check_device(device, polarity):
    """Return whether a kit transistor of the polarity is lvt; None stands for the polarity's lvt device."""
    if device is None:
        return True
    if not isinstance(device, str) or device not in THRESHOLD:
        raise ValueError(f"device {device!r} is not a kit transistor, choose one of {sorted(THRESHOLD)}")
    kind, lvt = THRESHOLD[device]
    if kind != polarity:
        raise ValueError(f"device {device} is not of polarity {polarity!r}")
    return lvt


# TRANSISTOR BODY
def _fingers(cell, polarity, width, length, fingers, lvt=True):
    """Draw diffusion, implants, gates, the gate strap and every region's contacts up to met1.

    Returns the centres of the source and drain regions, the y span of their li and the
    met1 pad of the gate contact. Region 0 starts at x = 0 and the diffusion at y = 0.
    """
    pitch = snap(length + SD_INNER)
    diff_x1 = snap(2 * SD_OUTER + fingers * length + (fingers - 1) * SD_INNER)

    # DIFFUSION AND IMPLANTS
    rect(cell, "diff", 0, 0, diff_x1, width)
    implant = "nsdm" if polarity == "n" else "psdm"
    grow = RULES["nsd.5a"]
    rect(cell, implant, -grow, -grow, diff_x1 + grow, width + grow)
    if lvt:
        grow = RULES["lvtn.4b"]
        rect(cell, "lvtn", -grow, -grow, diff_x1 + grow, width + grow)

    # GATES AND STRAP
    cut = RULES["licon.1"]
    strap_licon_y0 = snap(width + max(RULES["licon.14"], RULES["licon.9"]))
    strap_licon_y1 = snap(strap_licon_y0 + cut)
    strap_y0 = snap(strap_licon_y0 - RULES["licon.8a"])
    strap_y1 = snap(strap_licon_y1 + RULES["licon.8a"])
    gate_x = [snap(SD_OUTER + index * pitch) for index in range(fingers)]
    strap_x0 = -0.6
    # A gate an odd number of grid steps long has its centre off the grid. Its contact is moved left onto the grid.
    gate_centres = [math.floor((x + length / 2) / GRID + 1e-6) * GRID for x in gate_x]
    for x, centre in zip(gate_x, gate_centres):
        rect(cell, "poly", x, -RULES["poly.8"], x + length, strap_y0)
        rect(cell, "licon", centre - cut / 2, strap_licon_y0, centre + cut / 2, strap_licon_y1)
    rect(cell, "poly", strap_x0, strap_y0, gate_x[-1] + length, strap_y1)
    end_licon_x = strap_x0 + RULES["licon.8a"]
    rect(cell, "licon", end_licon_x, strap_licon_y0, end_licon_x + cut, strap_licon_y1)
    last_licon_x1 = snap(gate_centres[-1] + cut / 2)
    npc = RULES["licon.15"]
    rect(cell, "npc", end_licon_x - npc, strap_licon_y0 - npc, last_licon_x1 + npc, strap_licon_y1 + npc)
    rect(cell, "li", end_licon_x, strap_licon_y0, last_licon_x1 + RULES["li.5"], strap_licon_y1)
    gate_pad = via_stack(cell, end_licon_x, strap_licon_y0, end_licon_x + cut, strap_licon_y1, "li", "met1")

    # REGION CONTACTS
    licon_y = cut_centres(0, width, cut, RULES["licon.2"], RULES["licon.5c"])
    li_y0 = snap(licon_y[0] - cut / 2 - RULES["li.5"])
    li_y1 = snap(licon_y[-1] + cut / 2 + RULES["li.5"])
    regions = []
    for region in range(fingers + 1):
        centre = snap(SD_OUTER - RULES["licon.11"] - cut / 2 + region * pitch)
        regions.append(centre)
        for y in licon_y:
            rect(cell, "licon", centre - cut / 2, y - cut / 2, centre + cut / 2, y + cut / 2)
        rect(cell, "li", centre - cut / 2, li_y0, centre + cut / 2, li_y1)
        box = (centre - cut / 2, li_y0 + 0.06, centre + cut / 2, li_y1 - 0.06)
        cut_fill(cell, "mcon", *box)
        pad(cell, "li", *box)
        pad(cell, "met1", box[0] - RULES["m1.5"], box[1] - RULES["m1.4"], box[2] + RULES["m1.5"], box[3] + RULES["m1.4"])
    return {"regions": regions, "li_y0": li_y0, "li_y1": li_y1, "strap_y1": strap_y1,
            "gate_pad": gate_pad["met1"]}


def mos(name, polarity, width, length, fingers=1, device=None):
    """Draw a multi-finger transistor with its source bus below and drain bus above, on met2.

    device is the kit transistor (default the polarity's lvt one); a standard-threshold device
    has no lvtn. Regions 0, 2, 4 ... are sources and 1, 3, 5 ... drains. Gates are joined by a
    poly strap above the diffusion, contacted on li, and brought to met1 at the left end. No
    well or tap is drawn here.
    """
    check_polarity(polarity)
    lvt = check_device(device, polarity)
    check_fingers(fingers)
    check_size(width, length)
    width, length = snap(width), snap(length)
    cell = gdstk.Cell(name)
    body = _fingers(cell, polarity, width, length, fingers, lvt)

    # SOURCE AND DRAIN
    source_y = snap(-RULES["poly.8"] - 0.3 - BUS)
    drain_y = snap(body["strap_y1"] + 0.3)
    strip_y0 = body["li_y0"] + 0.06
    strip_y1 = body["li_y1"] - 0.06
    for region, centre in enumerate(body["regions"]):
        if region % 2 == 0:
            rect(cell, "met1", centre - 0.13, source_y, centre + 0.13, strip_y0)
            via_stack(cell, centre - 0.075, source_y + 0.085, centre + 0.075, source_y + BUS - 0.085, "met1", "met2")
        else:
            rect(cell, "met1", centre - 0.13, strip_y1, centre + 0.13, drain_y + BUS)
            via_stack(cell, centre - 0.075, drain_y + 0.085, centre + 0.075, drain_y + BUS - 0.085, "met1", "met2")

    # BUSES
    sources = body["regions"][0::2]
    drains = body["regions"][1::2]
    source_bus = rect(cell, "met2", sources[0] - 0.16, source_y, sources[-1] + 0.16, source_y + BUS)
    drain_bus = rect(cell, "met2", drains[0] - 0.16, drain_y, drains[-1] + 0.16, drain_y + BUS)
    return Device(cell, {
        "S": ("met2",) + source_bus,
        "D": ("met2",) + drain_bus,
        "G": ("met1",) + body["gate_pad"],
    })


# PLACEMENT
def place(target, device, dx=0.0, dy=0.0, flip=False):
    """Copy a device's shapes into another cell, mirrored about y = 0 first if flip, and move its pins."""
    dx, dy = snap(dx), snap(dy)
    for polygon in device.cell.polygons:
        polygon = polygon.copy()
        if flip:
            polygon.mirror((0, 0), (1, 0))
        polygon.translate(dx, dy)
        target.add(polygon)
    pins = {}
    for name, (layer, x0, y0, x1, y1) in device.pins.items():
        if flip:
            y0, y1 = -y1, -y0
        pins[name] = (layer, snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy))
    return pins


def _bbox(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return snap(x0), snap(y0), snap(x1), snap(y1)


def _grow(box, margin):
    x0, y0, x1, y1 = box
    return snap(x0 - margin), snap(y0 - margin), snap(x1 + margin), snap(y1 + margin)


def _to_origin(device):
    """Move a finished tile so that its bounding box starts at (0, 0)."""
    x0, y0, _, _ = _bbox(device.cell)
    for polygon in device.cell.polygons:
        polygon.translate(-x0, -y0)
    device.pins = {name: (layer, snap(a - x0), snap(b - y0), snap(c - x0), snap(d - y0))
                   for name, (layer, a, b, c, d) in device.pins.items()}
    return device


def _gate_to_met2(cell, gate_pad):
    """Put a via1 on the gate's met1 pad so that the gate can be reached over the rings."""
    x0, y0, x1, y1 = gate_pad
    x, y = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
    pads = via_stack(cell, x - 0.075, y - 0.075, x + 0.075, y + 0.075, "met1", "met2")
    return ("met2",) + pads["met2"]


def _via_strip(cell, x0, y0, x1, y1):
    """Fill a met1 and met2 overlap with via1, keeping the via enclosures inside the box."""
    end, side = RULES["via.5a"], RULES["via.4a"]
    if x1 - x0 >= y1 - y0:
        return cut_fill(cell, "via1", x0 + end, y0 + side, x1 - end, y1 - side)
    return cut_fill(cell, "via1", x0 + side, y0 + end, x1 - side, y1 - end)


def _frame(cell, layer, outer, inner):
    """Draw the frame between two boxes as four rectangles."""
    ox0, oy0, ox1, oy1 = outer
    ix0, iy0, ix1, iy1 = inner
    for box in ((ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)):
        rect(cell, layer, *box)


# TAP RINGS
def _ring(cell, kind, x0, y0, x1, y1):
    """Draw a contacted tap ring on tap, li and met1 whose inner edge is the box, without a well.

    Returns the outer box and the four met1 sides (bottom, top, left, right).
    """
    check_polarity(kind, "tap kind")
    w = TAP_WIDTH
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    outer = (snap(x0 - w), snap(y0 - w), snap(x1 + w), snap(y1 + w))
    ox0, oy0, ox1, oy1 = outer
    sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]
    for layer in ("tap", "li", "met1"):
        for side in sides:
            rect(cell, layer, *side)

    # IMPLANT
    implant = "psdm" if kind == "p" else "nsdm"
    grow = RULES["nsd.5a"]
    hole = _grow((x0, y0, x1, y1), -grow)
    if min(hole[2] - hole[0], hole[3] - hole[1]) < RULES["nsd.2"]:
        rect(cell, implant, *_grow(outer, grow))
    else:
        _frame(cell, implant, _grow(outer, grow), hole)

    # CONTACTS
    # The columns on the left and right sides stop a cut space short of the bottom and top rows.
    # The corners then hold no cut, and every cut has its long enclosure along its own side.
    inset = snap((w - RULES["licon.1"]) / 2)
    for cut, end, space in (("licon", RULES["licon.7"], RULES["licon.2"]), ("mcon", RULES["m1.5"], RULES["ct.2"])):
        size = RULES["licon.1"] if cut == "licon" else RULES["ct.1"]
        boxes = [(ox0 + end, oy0 + inset, ox1 - end, y0 - inset),
                 (ox0 + end, y1 + inset, ox1 - end, oy1 - inset),
                 (ox0 + inset, y0 - inset + space, x0 - inset, y1 + inset - space),
                 (x1 + inset, y0 - inset + space, ox1 - inset, y1 + inset - space)]
        for bx0, by0, bx1, by1 in boxes:
            for x in cut_centres(bx0, bx1, size, space, 0):
                for y in cut_centres(by0, by1, size, space, 0):
                    rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return outer, sides


def tap_ring(name, kind, x0, y0, x1, y1, spacing=RULES["difftap.3"], pin=None):
    """Draw a closed, contacted tap ring around a box, its tap's inner edge spacing um outside it.

    Kind "p" is a p-tap in psdm. Kind "n" is an n-tap in nsdm inside an nwell ring, which
    reaches WELL_MARGIN past the tap on both sides so that it meets the nwell width. The pin is the
    bottom side of the met1 ring, named pin (default "SUB" for a p-tap, "NW" for an n-tap).
    """
    check_polarity(kind, "tap kind")
    for value in (x0, y0, x1, y1, spacing):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"tap ring coordinates and spacing must be finite numbers, got {value!r}")
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"tap ring box ({x0}, {y0}) to ({x1}, {y1}) is empty")
    if spacing < 0:
        raise ValueError(f"tap ring spacing must not be negative, got {spacing}")
    cell = gdstk.Cell(name)
    hole = _grow((x0, y0, x1, y1), spacing)
    outer, sides = _ring(cell, kind, *hole)
    if kind == "n":
        well = _grow(outer, WELL_MARGIN)
        well_hole = _grow(hole, -WELL_MARGIN)
        if min(well_hole[2] - well_hole[0], well_hole[3] - well_hole[1]) < RULES["nwell.2a"]:
            rect(cell, "nwell", *well)
        else:
            _frame(cell, "nwell", well, well_hole)
    if pin is None:
        pin = "SUB" if kind == "p" else "NW"
    return Device(cell, {pin: ("met1",) + sides[0]})


def inverter(name, n=(4.2, 0.5, 2), p=(0.42, 0.5, 1), devices=(None, None)):
    """Draw a CMOS inverter, nFET in a p-tap ring on the substrate and pFET above it in an nwell.

    n and p are (finger width, length, fingers) and devices the nFET's and pFET's kit devices
    (default lvt). The nFET source and the p-tap ring are VSS, the pFET source and its n-tap ring
    are VCORE. Gates join on met2 at the left (IN) and drains in the middle (OUT).
    """
    for what, size in (("n", n), ("p", p)):
        if not isinstance(size, (tuple, list)) or len(size) != 3:
            raise ValueError(f"{what} must be (width, length, fingers), got {size!r}")
    if not isinstance(devices, (tuple, list)) or len(devices) != 2:
        raise ValueError(f"devices must be (nFET device, pFET device), got {devices!r}")
    lower = mos(name + "_mn", "n", *n, device=devices[0])
    upper = mos(name + "_mp", "p", *p, device=devices[1])
    cell = gdstk.Cell(name)

    # NFET AND ITS RING
    npins = place(cell, lower)
    p_outer, p_sides = _ring(cell, "p", *_grow(_bbox(lower.cell), RULES["difftap.3"]))

    # PFET, FLIPPED SO THAT ITS DRAIN FACES THE NFET DRAIN
    upper_x0, upper_y0, upper_x1, upper_y1 = _bbox(upper.cell)
    gap = RULES["difftap.11"] + RULES["difftap.10"] + TAP_WIDTH + RULES["difftap.3"]
    shift = snap(p_outer[3] + gap + upper_y1)
    ppins = place(cell, upper, 0, shift, flip=True)
    upper_box = (upper_x0, snap(shift - upper_y1), upper_x1, snap(shift - upper_y0))
    n_outer, n_sides = _ring(cell, "n", *_grow(upper_box, RULES["difftap.3"]))
    rect(cell, "nwell", *_grow(n_outer, RULES["difftap.10"]))

    # INPUT
    lower_gate = _gate_to_met2(cell, npins["G"][1:])
    upper_gate = _gate_to_met2(cell, ppins["G"][1:])
    wire_in = rect(cell, "met2", lower_gate[1], lower_gate[2], lower_gate[3], upper_gate[4])

    # OUTPUT
    _, ndx0, ndy0, ndx1, ndy1 = npins["D"]
    _, pdx0, pdy0, pdx1, pdy1 = ppins["D"]
    out_x0 = max(ndx0, pdx0)
    out_x1 = snap(out_x0 + BUS)
    rect(cell, "met2", min(ndx0, out_x0), ndy0, max(ndx1, out_x1), ndy1)
    rect(cell, "met2", min(pdx0, out_x0), pdy0, max(pdx1, out_x1), pdy1)
    wire_out = rect(cell, "met2", out_x0, ndy0, out_x1, pdy1)

    # SUPPLIES
    _, sx0, _, sx1, sy1 = npins["S"]
    rect(cell, "met2", sx0, p_sides[0][1], sx1, sy1)
    _via_strip(cell, sx0, p_sides[0][1], sx1, p_sides[0][3])
    _, sx0, sy0, sx1, _ = ppins["S"]
    rect(cell, "met2", sx0, sy0, sx1, n_sides[1][3])
    _via_strip(cell, sx0, n_sides[1][1], sx1, n_sides[1][3])

    pins = {
        "IN": ("met2",) + wire_in,
        "OUT": ("met2",) + wire_out,
        "VCORE": ("met1",) + n_sides[1],
        "VSS": ("met1",) + p_sides[0],
    }
    return _to_origin(Device(cell, pins))


def pseudo_resistor(name, width=0.42, length=1.0):
    """Draw two lvt pFETs in series, A to MID to B, with both gates and the nwell on MID.

    The two gates share one diffusion, whose middle region is MID. A and B come out on met2 pads
    below the diffusion, MID is the n-tap ring and a met2 bus above it.
    """
    check_size(width, length)
    width, length = snap(width), snap(length)
    cell = gdstk.Cell(name)
    body = _fingers(cell, "p", width, length, 2)
    left, middle, right = body["regions"]

    # ENDS
    pad_y = snap(-RULES["poly.8"] - 0.3 - BUS)
    ends = {}
    for pin, centre in (("A", left), ("B", right)):
        rect(cell, "met1", centre - 0.13, pad_y, centre + 0.13, body["li_y0"] + 0.06)
        pads = via_stack(cell, centre - 0.075, pad_y + 0.085, centre + 0.075, pad_y + BUS - 0.085, "met1", "met2")
        ends[pin] = ("met2",) + pads["met2"]

    # MIDDLE, GATES AND WELL
    bus_y = snap(body["strap_y1"] + 0.3)
    rect(cell, "met1", middle - 0.13, body["li_y1"] - 0.06, middle + 0.13, bus_y + BUS)
    via_stack(cell, middle - 0.075, bus_y + 0.085, middle + 0.075, bus_y + BUS - 0.085, "met1", "met2")
    gx0, gy0, gx1, _ = body["gate_pad"]
    gate_x = snap((gx0 + gx1) / 2)
    rect(cell, "met1", gate_x - 0.16, gy0, gate_x + 0.16, bus_y + BUS)
    via_stack(cell, gate_x - 0.075, bus_y + 0.085, gate_x + 0.075, bus_y + BUS - 0.085, "met1", "met2")
    bus = rect(cell, "met2", gate_x - 0.16, bus_y, middle + 0.16, bus_y + BUS)

    outer, sides = _ring(cell, "n", *_grow(_bbox(cell), RULES["difftap.3"]))
    rect(cell, "nwell", *_grow(outer, RULES["difftap.10"]))
    top = sides[1]
    rect(cell, "met2", bus[0], bus[1], bus[2], top[3])
    _via_strip(cell, bus[0], top[1], bus[2], top[3])

    pins = dict(ends)
    pins["MID"] = ("met1",) + top
    return _to_origin(Device(cell, pins))
