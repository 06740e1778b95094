"""Transistor tiles: a device in rows inside its wells, bulk ring and guard ring."""

import gdstk

from .geometry import cut_fill, rect
from .primitives import (
    BUS, TAP_WIDTH, Device, _bbox, _frame, _gate_to_met2, _grow, _ring, _to_origin,
    check_device, check_fingers, check_polarity, check_size, mos, place,
)
from .tech import RULES, snap


def check_rows(fingers, rows):
    check_fingers(fingers)
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ValueError(f"rows must be a positive integer, got {rows!r}")
    if fingers % rows:
        raise ValueError(f"rows = {rows} does not split fingers = {fingers} evenly")


def _span(pins):
    return min(pin[2] for pin in pins), max(pin[4] for pin in pins)


# TRANSISTOR ROWS
def mos_rows(name, polarity, width, length, fingers, rows=1, device=None):
    """Draw a transistor as rows of equal fingers stacked upwards, with its gate on met2.

    Odd rows are flipped, so that each pair of neighbouring rows shares a drain or a source bus.
    Met2 straps join the source buses at the left end, the drain buses at the right end and the
    gate pads left of the source strap. S and D are the topmost buses of their nets and G is the
    gate strap, or the gate pad of a single row. Also returns the y spans between the diffusions
    of rows that share a source bus, where a tile puts its bulk tap strips. device is the kit
    transistor, as mos takes it.
    """
    check_polarity(polarity)
    check_device(device, polarity)
    check_rows(fingers, rows)
    check_size(width, length)
    row = mos(f"{name}_m{polarity}", polarity, width, length, fingers // rows, device)
    cell = gdstk.Cell(name)
    if rows == 1:
        pins = place(cell, row)
        pins["G"] = _gate_to_met2(cell, pins["G"][1:])
        return cell, pins, []

    # ROWS
    _, _, source_y0, _, source_y1 = row.pins["S"]
    _, _, drain_y0, _, drain_y1 = row.pins["D"]
    placed, offsets, y = [], [], 0.0
    for index in range(rows):
        if index:
            y = snap(y + drain_y0 + drain_y1) if index % 2 else snap(y - source_y0 - source_y1)
        offsets.append(y)
        placed.append(place(cell, row, 0, y, flip=index % 2 == 1))
    gaps = [(offsets[index], offsets[index + 1]) for index in range(1, rows - 1, 2)]
    sources = [pins["S"] for pins in placed]
    drains = [pins["D"] for pins in placed]
    gates = [_gate_to_met2(cell, pins["G"][1:]) for pins in placed]

    # STRAPS
    _, gate_x0, _, gate_x1, _ = gates[0]
    low, high = _span(gates)
    gate = rect(cell, "met2", gate_x0, low, gate_x1, high)
    _, source_x0, _, source_x1, _ = sources[0]
    low, high = _span(sources)
    rect(cell, "met2", source_x0, low, source_x0 + BUS, high)
    _, _, _, drain_x1, _ = drains[0]
    strap_x0 = max(snap(drain_x1 - BUS), snap(source_x1 + RULES["m2.2"]))
    strap_x1 = snap(strap_x0 + BUS)
    for _, x0, y0, x1, y1 in drains:
        if strap_x1 > x1:
            rect(cell, "met2", x0, y0, strap_x1, y1)
    low, high = _span(drains)
    rect(cell, "met2", strap_x0, low, strap_x1, high)

    highest = {"S": max(sources, key=lambda pin: pin[4]), "D": max(drains, key=lambda pin: pin[4])}
    return cell, dict(highest, G=("met2",) + gate), gaps


def _tap_strips(cell, kind, gaps, hole):
    """Draw a tap strip across each gap, on tap and li only, meeting the bulk ring inside hole.

    The source stubs cross the strips on met1, so the strips carry no mcon and reach the ring
    on li.
    """
    implant = "psdm" if kind == "p" else "nsdm"
    grow = RULES["nsd.5a"]
    inset = snap((TAP_WIDTH - RULES["licon.1"]) / 2)
    x0, _, x1, _ = hole
    for gap_y0, gap_y1 in gaps:
        y0 = snap((gap_y0 + gap_y1 - TAP_WIDTH) / 2)
        y1 = snap(y0 + TAP_WIDTH)
        rect(cell, "tap", x0, y0, x1, y1)
        rect(cell, "li", x0, y0, x1, y1)
        rect(cell, implant, x0, y0 - grow, x1, y1 + grow)
        cut_fill(cell, "licon", x0 + RULES["licon.2"], y0 + inset, x1 - RULES["licon.2"], y1 - inset)


# TILES
def nmos_dnw_tile(name, width, length, fingers, keepout=RULES["nwell.7"], rows=1):
    """Draw an lvt nFET in an isolated p-well over deep nwell, with its bulk, well and guard rings.

    From the inside out: the transistor in rows (mos_rows), a p-tap ring on the isolated p-well
    with a strip across each source gap (pin B), the nwell ring over the deep nwell edge with its
    n-tap ring (pin NW) and a p-tap guard ring on the substrate (pin SUB). The guard ring's outer
    edge lies keepout um past the deep nwell. With the default, another cell's nwell may be placed
    right at the tile's edge (nwell.7).
    """
    if isinstance(keepout, bool) or not isinstance(keepout, (int, float)) or not keepout >= 0:
        raise ValueError(f"keepout must be a non-negative number of um, got {keepout!r}")
    cell, pins, gaps = mos_rows(name, "n", width, length, fingers, rows)

    # BULK RING AND STRIPS
    # A strip between every other pair of rows keeps each n-diff within LU.2.1 of a p-tap.
    hole = _grow(_bbox(cell), RULES["difftap.3"])
    inner, bulk_sides = _ring(cell, "p", *hole)
    _tap_strips(cell, "p", gaps, hole)

    # DEEP NWELL AND ITS WELL RING
    well_in = _grow(inner, RULES["difftap.11"])
    deep = _grow(well_in, RULES["nwell.5b"])
    well_out = _grow(deep, RULES["nwell.5a"])
    ring_width = RULES["nwell.5a"] + RULES["nwell.5b"]
    well_tap = _grow(well_in, snap((ring_width - TAP_WIDTH) / 2))
    rect(cell, "dnwell", *deep)
    _frame(cell, "nwell", well_out, well_in)
    _, well_sides = _ring(cell, "n", *well_tap)

    # GUARD RING
    clearance = max(RULES["nwell.5a"] + RULES["difftap.11"], keepout - TAP_WIDTH)
    _, guard_sides = _ring(cell, "p", *_grow(deep, clearance))

    pins["B"] = ("met1",) + bulk_sides[0]
    pins["NW"] = ("met1",) + well_sides[0]
    pins["SUB"] = ("met1",) + guard_sides[0]
    return _to_origin(Device(cell, pins))


def pmos_tile(name, width, length, fingers, guard=True, rows=1, device=None):
    """Draw a pFET in rows (mos_rows) in its own nwell, with an n-tap ring as its bulk (pin B).

    A strip of n-tap across each source gap joins the ring. With guard, a p-tap ring on the
    substrate (pin SUB) is drawn around the nwell. device defaults to pfet_01v8_lvt.
    """
    cell, pins, gaps = mos_rows(name, "p", width, length, fingers, rows, device)

    hole = _grow(_bbox(cell), RULES["difftap.3"])
    outer, sides = _ring(cell, "n", *hole)
    _tap_strips(cell, "n", gaps, hole)
    well = _grow(outer, RULES["difftap.10"])
    rect(cell, "nwell", *well)
    pins["B"] = ("met1",) + sides[0]
    if guard:
        _, guard_sides = _ring(cell, "p", *_grow(well, RULES["difftap.11"]))
        pins["SUB"] = ("met1",) + guard_sides[0]
    return _to_origin(Device(cell, pins))


def nmos_tile(name, width, length, fingers, rows=1, device=None):
    """Draw an nFET in rows (mos_rows) on the substrate, inside a p-tap ring as its bulk (pin B).

    device defaults to nfet_01v8_lvt.
    """
    cell, pins, gaps = mos_rows(name, "n", width, length, fingers, rows, device)
    hole = _grow(_bbox(cell), RULES["difftap.3"])
    _, sides = _ring(cell, "p", *hole)
    _tap_strips(cell, "p", gaps, hole)
    pins["B"] = ("met1",) + sides[0]
    return _to_origin(Device(cell, pins))
