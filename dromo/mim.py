import math

import gdstk

from .geometry import cut_fill, label, rect
from .primitives import Device
from .tech import GRID, RULES, snap

# MODEL
# The kit's combined model of sky130_fd_pr__cap_mim_m3_1 (continuous/models_capacitors.spice) gives
# C = ca (w + dw) (l + dw). These are the nominal values of parameters_cap_nom.spice. The high and
# low capacitor corners (parameters_cap_high.spice, _low) move ca by +11.5 % and -11 %.
CAP_AREA = 2.0  # sw_cap_mim_ca, fF/um2
CAP_BIAS = 0.15  # sw_cap_mim_dw, um

# PLACEMENT
GAP = RULES["capm.2a"]  # between every pair of capm edges, units and dummy strips alike
TRUNK = 0.5  # met4 trunk and bus width, centred in a gap
CLEAR = snap((GAP - TRUNK) / 2)
# A unit's met4 plate stops short of its capm edge so that it keeps the wide-metal spacing to the
# trunk of the other net in the next gap.
PLATE_INSET = snap(RULES["m4.5b"] - CLEAR)
VIA_INSET = snap(PLATE_INSET + RULES["m4.3"])
TIE_ROW = snap(RULES["capm.5"] + RULES["via3.1"])  # tie via3 row past a dummy strip
MARGIN = snap(TIE_ROW + RULES["via3.5"])  # met3 past a dummy strip


def unit_capacitance(width, length):
    """Model capacitance of one unit in fF."""
    return CAP_AREA * (width + CAP_BIAS) * (length + CAP_BIAS)


def _check_length(what, value, floor):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} must be a finite number of um, got {value!r}")
    if value < floor - 1e-9:
        raise ValueError(f"{what} {value} um is below {floor} um (capm.1)")
    if abs(snap(value) - value) > 1e-9:
        raise ValueError(f"{what} {value} um is off the {GRID} um grid")
    return snap(value)


def _check_count(what, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{what} must be a positive integer, got {value!r}")


def _check_nets(nets, bottom):
    if not isinstance(nets, dict) or not 1 <= len(nets) <= 2:
        raise ValueError(f"nets must map one or two pattern symbols to top-plate nets, got {nets!r}")
    names = list(nets.values()) + [bottom]
    for name in names:
        if not isinstance(name, str) or not name.strip() or name != name.strip():
            raise ValueError(f"net names must be plain strings, got {name!r}")
    if len(set(names)) != len(names):
        raise ValueError(f"top-plate nets {list(nets.values())} and bottom net {bottom!r} must all differ")


def _check_pattern(pattern, rows, columns, nets):
    if not isinstance(pattern, (list, tuple)) or len(pattern) != rows:
        raise ValueError(f"pattern must be a list of {rows} rows, got {pattern!r}")
    for number, row in enumerate(pattern):
        if not isinstance(row, (str, list, tuple)) or len(row) != columns:
            raise ValueError(f"pattern row {number} must have {columns} units, got {row!r}")
        for symbol in row:
            if symbol not in nets:
                raise ValueError(f"pattern row {number} holds {symbol!r}, which nets does not name")
    used = {symbol for row in pattern for symbol in row}
    for symbol, net in nets.items():
        if symbol not in used:
            raise ValueError(f"net {net} has no unit in the pattern")


def mim_array(name, rows, columns, pattern, unit_w, unit_l, nets, bottom, dummy=True,
              dummy_width=RULES["capm.1"]):
    """Draw an array of equal cap_mim_m3_1 units on one shared met3 bottom plate.

    pattern lists the rows from the top, one symbol a unit, and nets maps each symbol to its
    top-plate net. The first net's met4 trunks take the even gaps between columns (the gap left
    of the array is 0) and meet in a bus above the array, and the second net's take the odd gaps
    and meet in a bus below it, so every unit has a trunk of each net beside it. Each bus is a
    pin under its net's name, and the bottom net has a met3 strip and a met2 landing (key
    bottom + "_met2") along the lower edge.
    """
    _check_count("rows", rows)
    _check_count("columns", columns)
    _check_nets(nets, bottom)
    _check_pattern(pattern, rows, columns, nets)
    width = _check_length("unit width", unit_w, RULES["capm.1"])
    length = _check_length("unit length", unit_l, RULES["capm.1"])
    if not isinstance(dummy, bool):
        raise ValueError(f"dummy must be True or False, got {dummy!r}")
    strip = _check_length("dummy width", dummy_width, RULES["capm.1"])

    cell = gdstk.Cell(name)
    order = {symbol: index for index, symbol in enumerate(nets)}
    pitch_x, pitch_y = snap(width + GAP), snap(length + GAP)
    array_w = snap(columns * width + (columns - 1) * GAP)
    array_h = snap(rows * length + (rows - 1) * GAP)
    outer = snap(GAP + strip) if dummy else 0.0
    side = snap(outer + MARGIN) if dummy else GAP
    channel_x = [snap(index * pitch_x - GAP / 2) for index in range(columns + 1)]
    bus_y = {0: (snap(array_h + CLEAR), snap(array_h + CLEAR + TRUNK)), 1: (-snap(CLEAR + TRUNK), -CLEAR)}

    # UNITS
    trunk_end = {}  # channel: how far its trunk must reach from its bus
    for row_index, row in enumerate(pattern):
        y0 = snap((rows - 1 - row_index) * pitch_y)
        y1 = snap(y0 + length)
        for column, symbol in enumerate(row):
            x0 = snap(column * pitch_x)
            x1 = snap(x0 + width)
            rect(cell, "capm", x0, y0, x1, y1)
            if not cut_fill(cell, "via3", x0 + VIA_INSET, y0 + VIA_INSET, x1 - VIA_INSET, y1 - VIA_INSET):
                raise ValueError(f"no via3 fits on a {width} x {length} um unit")
            index = order[symbol]
            channel = column if column % 2 == index else column + 1
            plate = [x0 + PLATE_INSET, y0 + PLATE_INSET, x1 - PLATE_INSET, y1 - PLATE_INSET]
            reach, farthest = (plate[1], min) if index == 0 else (plate[3], max)
            trunk_end[channel] = farthest(reach, trunk_end.get(channel, reach))
            if channel == column:
                plate[0] = channel_x[channel]
            else:
                plate[2] = channel_x[channel]
            rect(cell, "met4", *plate)

    # TRUNKS AND BUSES
    for channel, reach in sorted(trunk_end.items()):
        x = channel_x[channel]
        bus = bus_y[channel % 2]
        rect(cell, "met4", x - TRUNK / 2, min(reach, bus[0]), x + TRUNK / 2, max(reach, bus[1]))
    pins = {}
    for symbol, index in order.items():
        box = rect(cell, "met4", -side, bus_y[index][0], array_w + side, bus_y[index][1])
        pins[nets[symbol]] = ("met4",) + box
        label(cell, "met4", nets[symbol], -side + TRUNK / 2, (box[1] + box[3]) / 2)

    # DUMMY RING
    # The ring is four strips and not a frame, because capm must be rectangular (capm.7). The buses
    # leave through the corner gaps. Each strip's top plate is tied to the bottom plate by a via3
    # row past its outer edge, and LVS then drops it as a shorted device.
    if dummy:
        enclose = RULES["capm.4"]
        left, right = -outer, snap(array_w + outer)
        # strip box, and the side that faces the array
        strips = [
            ((left, -outer, right, -GAP), "up"),
            ((left, snap(array_h + GAP), right, snap(array_h + outer)), "down"),
            ((left, 0.0, -GAP, array_h), "right"),
            ((snap(array_w + GAP), 0.0, right, array_h), "left"),
        ]
        for (x0, y0, x1, y1), facing in strips:
            rect(cell, "capm", x0, y0, x1, y1)
            if facing == "up":
                on_strip = (x0 + enclose, y0 + enclose, x1 - enclose, y1 - VIA_INSET)
                past = (on_strip[0], y0 - TIE_ROW, on_strip[2], y0 - RULES["capm.5"])
            elif facing == "down":
                on_strip = (x0 + enclose, y0 + VIA_INSET, x1 - enclose, y1 - enclose)
                past = (on_strip[0], y1 + RULES["capm.5"], on_strip[2], y1 + TIE_ROW)
            elif facing == "right":
                on_strip = (x0 + enclose, VIA_INSET, x1 - VIA_INSET, array_h - VIA_INSET)
                past = (x0 - TIE_ROW, on_strip[1], x0 - RULES["capm.5"], on_strip[3])
            else:
                on_strip = (x0 + VIA_INSET, VIA_INSET, x1 - enclose, array_h - VIA_INSET)
                past = (x1 + RULES["capm.5"], on_strip[1], x1 + TIE_ROW, on_strip[3])
            for box in (on_strip, past):
                if not cut_fill(cell, "via3", *box):
                    raise ValueError(f"no via3 fits on a {strip} um dummy strip")
            grow = RULES["m4.3"]
            rect(cell, "met4", min(on_strip[0], past[0]) - grow, min(on_strip[1], past[1]) - grow,
                 max(on_strip[2], past[2]) + grow, max(on_strip[3], past[3]) + grow)

    # BOTTOM PLATE AND LANDING
    landing_y1 = -snap(outer + TIE_ROW + RULES["via2.2"]) if dummy else -GAP
    landing_y0 = snap(landing_y1 - RULES["via2.1a"])
    landing_x0, landing_x1 = snap(-outer + RULES["capm.4"]), snap(array_w + outer - RULES["capm.4"])
    if not dummy:
        landing_x0, landing_x1 = 0.0, array_w
    bottom_y = snap(landing_y0 - RULES["m3.4"])
    rect(cell, "met3", -side, bottom_y, array_w + side, array_h + side)
    cut_fill(cell, "via2", landing_x0, landing_y0, landing_x1, landing_y1)
    landing = rect(cell, "met2", landing_x0 - RULES["via2.5"], landing_y0 - RULES["via2.4"],
                   landing_x1 + RULES["via2.5"], landing_y1 + RULES["via2.4"])
    strip_box = (-side, bottom_y, snap(array_w + side), snap(landing_y1 + RULES["m3.4"]))
    pins[bottom] = ("met3",) + strip_box
    pins[bottom + "_met2"] = ("met2",) + landing
    label(cell, "met3", bottom, -side + 0.1, (strip_box[1] + strip_box[3]) / 2)
    label(cell, "met2", bottom, landing_x0, (landing[1] + landing[3]) / 2)
    return Device(cell, pins)
