"""A series chain of long transistors in triode, drawn as a high-value resistor."""

import gdstk

from .geometry import cut_centres, cut_fill, pad, rect, via_stack
from .matched import check_count
from .primitives import BUS, TAP_WIDTH, THRESHOLD, Device, _bbox, _grow, _ring, _to_origin, check_size
from .tech import DEVICES, RULES, SD_OUTER, snap
from .tiles import _tap_strips

# STACK
SHARED = RULES["poly.2"]  # uncontacted diffusion between two gates of a row
STRAP = RULES["poly.1a"]  # gate strap height
GAP = snap(max(RULES["difftap.3"], 2 * RULES["poly.4"] + STRAP))  # between the two rows of a pair
END = snap(RULES["licon.5c"] + RULES["licon.1"] / 2)  # end contact column from the diffusion's end
PAD_HALF = snap(RULES["via.1a"] / 2 + RULES["via.5a"])  # met1 pad that holds a via1
INSET = 0.06  # mcon strip inside a region's li, as primitives draws it
POLARITY = {device: kind for device, (kind, lvt) in THRESHOLD.items() if lvt}  # the chain always draws lvtn

# GATE CONTACT
# The strap is contacted left of the diffusion. The contact's right edge keeps the poly contact
# rules to the diffusion and the met1 spacing to the end contact's pad.
CONTACT = snap(max(RULES["licon.14"], RULES["licon.9"],
                   PAD_HALF - END + RULES["m1.2"] + RULES["m1.4"]))
BUS_X = snap(-CONTACT - RULES["licon.1"] - PAD_HALF)  # centre of the G bus


def check_chain(device, width, length, count, per_row):
    """Refuse a chain that the generator cannot draw, and return the device's polarity."""
    if not isinstance(device, str) or device not in DEVICES:
        raise ValueError(f"device {device!r} is not a kit device, choose one of {sorted(POLARITY)}")
    if device not in POLARITY:
        raise ValueError(f"device {device!r} cannot be drawn as a triode chain, choose one of {sorted(POLARITY)}")
    check_size(width, length)
    check_count("count", count)
    check_count("per_row", per_row)
    if count % per_row:
        raise ValueError(f"count {count} is not a multiple of per_row {per_row}")
    return POLARITY[device]


def _end_contact(cell, x, y0, width):
    """Contact a row's end region from diffusion to met1 and return the met1 pad."""
    cut = RULES["licon.1"]
    licon_y = cut_centres(y0, y0 + width, cut, RULES["licon.2"], RULES["licon.5c"])
    for y in licon_y:
        rect(cell, "licon", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
    li_y0 = snap(licon_y[0] - cut / 2 - RULES["li.5"])
    li_y1 = snap(licon_y[-1] + cut / 2 + RULES["li.5"])
    rect(cell, "li", x - cut / 2, li_y0, x + cut / 2, li_y1)
    box = (x - cut / 2, li_y0 + INSET, x + cut / 2, li_y1 - INSET)
    cut_fill(cell, "mcon", *box)
    pad(cell, "li", *box)
    return pad(cell, "met1", x - PAD_HALF, box[1] - RULES["m1.4"], x + PAD_HALF, box[3] + RULES["m1.4"])


def _strap_contact(cell, y):
    """Contact the strap centred at y left of the diffusion and bring it to the G bus; returns the met2 pad."""
    cut = RULES["licon.1"]
    x0, x1 = snap(-CONTACT - cut), -CONTACT
    y0, y1 = snap(y - cut / 2), snap(y + cut / 2)
    rect(cell, "licon", x0, y0, x1, y1)
    rect(cell, "poly", x0 - RULES["licon.8a"], y0 - RULES["licon.8"], x1 + RULES["licon.8a"], y1 + RULES["licon.8"])
    npc = RULES["licon.15"]
    rect(cell, "npc", x0 - npc, y0 - npc, x1 + npc, y1 + npc)
    pad(cell, "li", x0, y0 - RULES["li.5"], x1, y1 + RULES["li.5"])
    cut_fill(cell, "mcon", x0, y0, x1, y1)
    rect(cell, "met1", BUS_X - PAD_HALF, y0 - RULES["m1.5"], x1 + RULES["m1.4"], y1 + RULES["m1.5"])
    half = RULES["via.1a"] / 2
    return via_stack(cell, BUS_X - half, y - half, BUS_X + half, y + half, "met1", "met2")["met2"]


def _via_pad(cell, box):
    x, y = snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)
    half = RULES["via.1a"] / 2
    return ("met2",) + via_stack(cell, x - half, y - half, x + half, y + half, "met1", "met2")["met2"]


def triode_chain(name, device, width, length, count, per_row):
    """Draw count transistors in series from A to B, per_row to a row, with every gate on G.

    A row is a stack on one diffusion whose regions between gates are uncontacted and poly.2
    long. Rows pair up about a shared poly strap, and the pairs stack upwards with a bulk tap
    strip between them. Rows are joined end to end on met1 into a serpentine, the first row
    running left to right. A, B and the G bus are on met2. The bulk is a p-tap ring on the
    substrate (SUB) for an nfet, and an n-tap ring in the chain's own nwell (NW) for a pfet.
    """
    polarity = check_chain(device, width, length, count, per_row)
    width, length = snap(width), snap(length)
    rows = count // per_row
    cell = gdstk.Cell(name)

    # GRID
    pitch = snap(2 * width + GAP + 2 * RULES["difftap.3"] + TAP_WIDTH)
    diff_x1 = snap(2 * SD_OUTER + per_row * length + (per_row - 1) * SHARED)
    gate_x = [snap(SD_OUTER + index * (length + SHARED)) for index in range(per_row)]
    row_y = [snap(row // 2 * pitch + row % 2 * (width + GAP)) for row in range(rows)]

    # ROWS
    pads = []
    for y in row_y:
        rect(cell, "diff", 0, y, diff_x1, y + width)
        pads.append([_end_contact(cell, x, y, width) for x in (END, snap(diff_x1 - END))])

    # PAIRS
    implant = "nsdm" if polarity == "n" else "psdm"
    grow, lvt = RULES["nsd.5a"], RULES["lvtn.4b"]
    gates = []
    for row in range(0, rows, 2):
        y0 = row_y[row]
        paired = row + 1 < rows
        top = row_y[row + 1] + width if paired else y0 + width
        rect(cell, implant, -grow, y0 - grow, diff_x1 + grow, top + grow)
        rect(cell, "lvtn", -lvt, y0 - lvt, diff_x1 + lvt, top + lvt)
        strap_y0 = snap(y0 + width + (GAP - STRAP) / 2)
        strap_y1 = snap(strap_y0 + STRAP)
        column_y1 = top + RULES["poly.8"] if paired else strap_y1
        for x in gate_x:
            rect(cell, "poly", x, y0 - RULES["poly.8"], x + length, column_y1)
        strap_x0 = snap(-CONTACT - RULES["licon.1"] - RULES["licon.8a"])
        rect(cell, "poly", strap_x0, strap_y0, gate_x[-1] + length, strap_y1)
        gates.append(_strap_contact(cell, snap(y0 + width + GAP / 2)))

    # SERPENTINE
    # Even rows run left to right, so a row hands over at its right end when it is even.
    for row in range(rows - 1):
        side = 1 if row % 2 == 0 else 0
        lower, upper = pads[row][side], pads[row + 1][side]
        rect(cell, "met1", lower[0], lower[1], lower[2], upper[3])

    # PINS
    pins = {
        "A": _via_pad(cell, pads[0][0]),
        "B": _via_pad(cell, pads[-1][rows % 2]),
        "G": ("met2",) + rect(cell, "met2", BUS_X - BUS / 2, gates[0][1], BUS_X + BUS / 2, gates[-1][3]),
    }

    # BULK RING AND STRIPS
    kind = "n" if polarity == "p" else "p"
    hole = _grow(_bbox(cell), RULES["difftap.3"])
    outer, sides = _ring(cell, kind, *hole)
    _tap_strips(cell, kind, [(row_y[row] + width, row_y[row + 1]) for row in range(1, rows - 1, 2)], hole)
    if polarity == "p":
        rect(cell, "nwell", *_grow(outer, RULES["difftap.10"]))
    pins["SUB" if polarity == "n" else "NW"] = ("met1",) + sides[0]
    return _to_origin(Device(cell, pins))
