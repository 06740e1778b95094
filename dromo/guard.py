"""Guard rings around a finished tile: n-tap rings in their nwell and p-tap rings on the substrate."""

import gdstk

from .geometry import rect
from .primitives import WELL_MARGIN, Device, _bbox, _frame, _grow, _ring, _to_origin, _via_strip, check_polarity, place
from .tech import RULES, snap

# CLEARANCES
# from the tile's outline, implants and wells included, to the next ring's tap
N_CLEAR = snap(RULES["nwell.2a"] + WELL_MARGIN)   # also keeps n-diff and p-tap clear of the ring's nwell
P_CLEAR = snap(RULES["difftap.3"] + RULES["nsd.5a"])  # the ring's psdm then stays off an inner nsdm


def guard_rings(name, tile, rings, bridge=None):
    """Place a tile and draw closed guard rings around it, from the inside out.

    rings lists (kind, pin) pairs, kind "n" for an n-tap ring in an nwell ring and "p" for a
    p-tap ring. Each ring's pin is the bottom side of its met1. bridge names two pins, met1 sides
    of the tile or of a ring, that are joined on met2 across the rings between them, so that two
    p-taps on the substrate are one net in metal as well.
    """
    if not isinstance(tile, Device):
        raise ValueError(f"tile must be a Device, got {tile!r}")
    if not isinstance(rings, (list, tuple)) or not rings:
        raise ValueError(f"rings must list (kind, pin) pairs, got {rings!r}")
    cell = gdstk.Cell(name)
    pins = place(cell, tile)
    for ring in rings:
        if not isinstance(ring, (list, tuple)) or len(ring) != 2 or not isinstance(ring[1], str) or not ring[1]:
            raise ValueError(f"each ring is a (kind, pin) pair, got {ring!r}")
        kind, pin = ring
        check_polarity(kind, "ring kind")
        if pin in pins:
            raise ValueError(f"ring pin {pin} is already a pin of the tile")
        box = _bbox(cell)
        if kind == "n":
            hole = _grow(box, N_CLEAR)
            outer, sides = _ring(cell, "n", *hole)
            _frame(cell, "nwell", _grow(outer, WELL_MARGIN), _grow(hole, -WELL_MARGIN))
        else:
            outer, sides = _ring(cell, "p", *_grow(box, P_CLEAR))
        pins[pin] = ("met1",) + sides[0]

    # BRIDGE
    if bridge is not None:
        low, high = bridge
        for pin in bridge:
            if pin not in pins or pins[pin][0] != "met1":
                raise ValueError(f"bridge pin {pin!r} is not a met1 pin of the tile or a ring")
        _, lx0, ly0, lx1, ly1 = pins[low]
        _, hx0, hy0, hx1, hy1 = pins[high]
        x0, x1 = max(lx0, hx0), min(lx1, hx1)
        x0, x1 = snap((x0 + x1) / 2 - 0.5), snap((x0 + x1) / 2 + 0.5)
        y0, y1 = min(ly0, hy0), max(ly1, hy1)
        rect(cell, "met2", x0, y0, x1, y1)
        for _, _, sy0, _, sy1 in (pins[low], pins[high]):
            _via_strip(cell, x0, sy0, x1, sy1)
    return _to_origin(Device(cell, pins))
