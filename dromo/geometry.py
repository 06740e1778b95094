"""Rectangles, contacts, via stacks and labels on gdstk cells."""

import math

import gdstk

from .tech import GRID, LAYERS, RULES, snap


def rect(cell, layer, x0, y0, x1, y1):
    """Add a rectangle on a named layer, snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 < GRID or y1 - y0 < GRID:
        raise ValueError(f"empty rectangle on {layer}: ({x0}, {y0}) to ({x1}, {y1})")
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    """Add a text label on the label layer of a metal."""
    number, texttype = LAYERS[layer + "_label"]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def cut_centres(start, stop, size, space, margin):
    """Centres of the cuts that fit between start and stop with margin at each end, centred.

    The first centre is put on the grid and the rest follow on a grid pitch. Snapping each centre
    of a row that sits half a grid step off would leave gaps that alternate by one step, which
    fails the cut spacing rule.
    """
    span = stop - start - 2 * margin
    count = int(math.floor((span + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = math.floor((start + margin + (span - used) / 2) / GRID + 1e-6) * GRID + size / 2
    pitch = snap(size + space)
    return [snap(first + index * pitch) for index in range(count)]


# CUT LAYERS
# layer, size, spacing
CUTS = {
    "licon": ("licon", RULES["licon.1"], RULES["licon.2"]),
    "mcon": ("mcon", RULES["ct.1"], RULES["ct.2"]),
    "via1": ("via1", RULES["via.1a"], RULES["via.2"]),
    "via2": ("via2", RULES["via2.1a"], RULES["via2.2"]),
    "via3": ("via3", RULES["via3.1"], RULES["via3.2"]),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_BELOW = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}
# enclosure of the cut below a metal by the metal under it and by the metal itself (end, side)
ENCLOSURE = {
    "mcon": ((0.0, 0.0), (RULES["m1.5"], RULES["m1.4"])),
    "via1": ((RULES["via.5a"], RULES["via.4a"]), (RULES["m2.5"], RULES["m2.4"])),
    "via2": ((RULES["via2.5"], RULES["via2.4"]), (RULES["m3.4"], RULES["m3.4"])),
    "via3": ((RULES["via3.5"], RULES["via3.4"]), (RULES["m4.3"], RULES["m4.3"])),
}
WIDTH = {"li": RULES["li.1"], "met1": RULES["m1.1"], "met2": RULES["m2.1"],
         "met3": RULES["m3.1"], "met4": RULES["m4.1"]}
AREA = {"li": RULES["li.6"], "met1": RULES["m1.6"], "met2": RULES["m2.6"],
        "met3": RULES["m3.6"], "met4": RULES["m4.4a"]}


def pad(cell, metal, x0, y0, x1, y1):
    """Draw a metal box grown to the metal's minimum width and area, along x first."""
    grow_x = max(0.0, (WIDTH[metal] - (x1 - x0)) / 2)
    grow_y = max(0.0, (WIDTH[metal] - (y1 - y0)) / 2)
    x0, x1, y0, y1 = x0 - grow_x, x1 + grow_x, y0 - grow_y, y1 + grow_y
    short = AREA[metal] / (y1 - y0) - (x1 - x0)
    if short > 0:
        x0, x1 = x0 - short / 2 - GRID, x1 + short / 2 + GRID
    return rect(cell, metal, x0, y0, x1, y1)


def cut_fill(cell, cut, x0, y0, x1, y1):
    """Fill a box with as many cuts as fit on a regular pitch and return how many (possibly none)."""
    layer, size, space = CUTS[cut]
    xs = cut_centres(x0, x1, size, space, 0)
    ys = cut_centres(y0, y1, size, space, 0)
    for x in xs:
        for y in ys:
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return len(xs) * len(ys)


def cut_array(cell, cut, x0, y0, x1, y1):
    """Fill a box with cuts as cut_fill does, and refuse a box that holds none."""
    count = cut_fill(cell, cut, x0, y0, x1, y1)
    if not count:
        raise ValueError(f"no {cut} fits in ({x0}, {y0}) to ({x1}, {y1})")
    return count


def via_stack(cell, x0, y0, x1, y1, bottom, top, joined=()):
    """Connect metal bottom to metal top over a box, with cut arrays and landing pads.

    The box is the area that the cuts may use. Each metal is grown around it by its enclosure,
    the larger one along x, and then to its minimum width and area, except the metals named in
    joined, which the caller merges into a larger shape and so keep their enclosure alone.
    """
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    if len(levels) < 2:
        raise ValueError(f"no stack from {bottom} to {top}")
    pads = {}
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT_BELOW[upper]
        cut_array(cell, cut, x0, y0, x1, y1)
        (lower_end, lower_side), (upper_end, upper_side) = ENCLOSURE[cut]
        for metal, end, side in ((lower, lower_end, lower_side), (upper, upper_end, upper_side)):
            box = (x0 - end, y0 - side, x1 + end, y1 + side)
            old = pads.get(metal)
            if old:
                box = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
            pads[metal] = box
    return {metal: rect(cell, metal, *box) if metal in joined else pad(cell, metal, *box)
            for metal, box in pads.items()}
