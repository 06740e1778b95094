"""Layout of xo_regulator: two bands of tiles around a channel of met2 tracks, one a net."""

import gdstk

from . import cells, chain, design, matched
from .blocks import PLATE_CLEAR
from .channel import PAD, Channel
from .geometry import rect, via_stack
from .mim import TRUNK, mim_array
from .primitives import (
    BUS, Device, _bbox, _fingers, _gate_to_met2, _grow, _ring, _to_origin, _via_strip, check_device, check_size,
    inverter, place, pseudo_resistor,
)
from .tech import LAYERS, RULES, snap
from .tiles import nmos_tile, pmos_tile

NAME = "xo_regulator"

# PLACEMENT
TILE_GAP = 1.5      # between tiles, and from a band to the channel
CAP_GAP = 2.5       # beside a MIM array, room for its exit riser
PLATE_GAP = snap(2 * (PLATE_CLEAR + PAD) + TRUNK + RULES["m4.2"] + 0.05)   # between two arrays, room for both exits
CD_INSET = 4.0      # CD's plate below the chain's edge at the channel

# CHANNEL
# Nets from the lower band take the low tracks, so that few risers cross the channel.
NETS = ("VSS", "BRS", "BRG", "VH", "XOUT", "RD", "BN", "BND", "VSW", "VDD", "VCORE", "PG", "PGB", "PGD", "PGN", "PGI",
        "PGS", "PGE", "BY", "NB", "VCTRL", "PD", "PB", "RS", "DA", "DB", "VDD18")


# TILES
def _nfet(name, size, rows=1):
    return nmos_tile(name, size["width"], size["length"], size["fingers"], rows=rows, device=size["device"])


def _pfet(name, size, rows=1):
    return pmos_tile(name, size["width"], size["length"], size["fingers"], guard=False, rows=rows,
                     device=size["device"])


def _inverter(name, size):
    """An inverter of the power-good's standard devices, size["n"] and size["p"]."""
    n, p = size["n"], size["p"]
    return inverter(name, n=(n["width"], n["length"], n["fingers"]), p=(p["width"], p["length"], p["fingers"]),
                    devices=(n["device"], p["device"]))


def _halves(name, size, nets):
    """A two-unit-a-side mirror split over two rows, reference left in one and right in the other."""
    units = size["fingers"] // 4
    if units * 4 != size["fingers"]:
        raise ValueError(f"{name}: {size['fingers']} fingers a side do not split into two rows of whole units")
    return {f"{name}_{index}": (matched.mirror(f"{name}_{index}", size["device"], size["width"], size["length"],
                                               units, 1, pattern), nets)
            for index, pattern in enumerate(("RO" * units, "OR" * units))}


def _series(name, size):
    """Two pFETs in series on one diffusion, their gates joined on G and their inner node left unwired.

    S and D are met2 pads below the diffusion at its two ends, and the n-tap ring is the bulk B.
    """
    lvt = check_device(size["device"], "p")
    check_size(size["width"], size["length"])
    cell = gdstk.Cell(name)
    body = _fingers(cell, "p", snap(size["width"]), snap(size["length"]), 2, lvt)
    source, _, drain = body["regions"]
    pad_y = snap(-RULES["poly.8"] - 0.3 - BUS)
    pins = {}
    for pin, centre in (("S", source), ("D", drain)):
        rect(cell, "met1", centre - 0.13, pad_y, centre + 0.13, body["li_y0"] + 0.06)
        pads = via_stack(cell, centre - 0.075, pad_y + 0.085, centre + 0.075, pad_y + BUS - 0.085, "met1", "met2")
        pins[pin] = ("met2",) + pads["met2"]
    pins["G"] = _gate_to_met2(cell, body["gate_pad"])
    outer, sides = _ring(cell, "n", *_grow(_bbox(cell), RULES["difftap.3"]))
    rect(cell, "nwell", *_grow(outer, RULES["difftap.10"]))
    pins["B"] = ("met1",) + sides[0]
    return _to_origin(Device(cell, pins))


def _cap(name, size, rows, columns, top):
    cells.expect(size, "cap_mim_m3_1")
    if rows * columns != size["units"]:
        raise ValueError(f"{name}: {rows} x {columns} units do not make {size['units']}")
    return mim_array(name, rows, columns, ["a" * columns] * rows, size["width"], size["length"], {"a": top}, "VSS")


def parts(sizes):
    """Every tile of the cell and the net of each pin that the channel serves, by tile."""
    bias, servo, detector = sizes["bias"], sizes["servo"], sizes["detector"]
    unit_n, unit_p = bias["N"], bias["P"]
    inputs, outputs = detector["ratio"]
    good = sizes["good"]
    tiles = {}

    # BIAS
    tiles.update(_halves("bmp", unit_p, {"IN": "PB", "OUT": "NB", "S": "VDD18", "B": "VDD18"}))
    mirror = cells.expect(unit_n, "nfet_01v8_lvt")
    tiles["bmn"] = (matched.mirror("bmn", mirror["device"], mirror["width"], mirror["length"],
                                   mirror["fingers"] // 2, sizes["units"]),
                    {"IN": "NB", "OUT": "RS", "S": "VSS", "B": "VSS"})
    wide = dict(unit_n, fingers=unit_n["fingers"] * bias["K"])
    tiles["bmn2"] = (_nfet("bmn2", wide), {"S": "BRS", "D": "PB", "G": "NB", "B": "VSS"})
    resistor = bias["R"]
    tiles["chain"] = (chain.triode_chain("chain", resistor["device"], resistor["width"], resistor["length"],
                                         resistor["count"], resistor["per_row"]),
                      {"A": "BRS", "G": "BRG", "SUB": "VSS"})
    feed = cells.expect(bias["FEED"], "pfet_01v8_lvt")
    tiles["bmf"] = (pseudo_resistor("bmf", feed["width"], feed["length"]), {"A": "VDD18", "B": "BRG"})

    # START-UP
    tiles["bmsl"] = (_pfet("bmsl", bias["lift"]), {"D": "BY", "G": "PB"})
    tiles["bmss"] = (_nfet("bmss", bias["sink"]), {"D": "BY", "G": "VSS"})
    tiles["bcsy"] = (_cap("bcsy", bias["hold"], 1, 1, "BY"), {})
    tiles["bmsk"] = (_pfet("bmsk", bias["kick"]), {"D": "NB", "G": "BY"})
    tiles["bmsp"] = (_pfet("bmsp", bias["precharge"]), {"D": "BRG", "G": "BY"})

    # POWER GOOD AND SWITCH
    tiles["mgc"] = (_pfet("mgc", good["charge"]), {"D": "PGD", "G": "PB"})
    tiles["mgr"] = (_nfet("mgr", good["n"]), {"D": "PGD", "G": "PGB"})
    tiles["cg"] = (_cap("cg", good["delay"], 2, 4, "PGD"), {})
    for key, source, sink in (("mg1", "BY", "PGB"), ("mg2", "PGD", "PGN"), ("mg3", "PGN", "PG")):
        tiles[key] = (_inverter(key, good), {"IN": source, "OUT": sink, "VCORE": "VDD18", "VSS": "VSS"})
    tiles["msw"] = (_nfet("msw", sizes["switch"]), {"S": "VSW", "D": "VDD", "G": "PG", "B": "VSS"})

    # XIN PRESET
    preset = sizes["preset"]
    for key, source, sink in (("mgi", "PG", "PGI"), ("mgs", "PGE", "PGS")):
        tiles[key] = (_inverter(key, good), {"IN": source, "OUT": sink, "VCORE": "VDD18", "VSS": "VSS"})
    tiles["mge"] = (_series("mge", preset["charge"]), {"D": "PGE", "G": "PB"})
    tiles["mger"] = (_nfet("mger", good["n"]), {"D": "PGE", "G": "PGI"})
    tiles["cge"] = (_cap("cge", preset["delay"], 2, 8, "PGE"), {})
    tiles["mgdh"] = (_pfet("mgdh", preset["hold"]), {"D": "DA", "G": "PGE"})

    # BN PULL
    tiles["mns"] = (_nfet("mns", sizes["bn_sense"]), {"D": "BND", "G": "RD"})
    pull = cells.expect(sizes["bn_pull"], "pfet_01v8_lvt")
    tiles.update(_halves("mnp", pull, {"IN": "BND", "OUT": "BN", "S": "VDD18", "B": "VDD18"}))
    tiles["mnk"] = (_nfet("mnk", sizes["bn_sink"]), {"D": "BN", "G": "NB"})

    # HEADER AND REPLICA
    header = sizes["header"]
    tiles["mh"] = (_pfet("mh", header, rows=header["rows"]), {"S": "VSW", "D": "VCORE", "G": "VCTRL", "B": "VDD"})
    tiles["mhr"] = (_pfet("mhr", sizes["replica"]), {"S": "VSW", "D": "RD", "G": "VCTRL", "B": "VDD"})

    # REPLICA SERVO
    diode = cells.expect(servo["diode"], "nfet_01v8_lvt")
    tiles["mrd"] = (matched.mirror("mrd", diode["device"], diode["width"], diode["length"], diode["fingers"] // 2, 1),
                    {"IN": "RD", "OUT": "PD", "S": "VSS", "B": "VSS"})
    tiles.update(_halves("mpd", servo["mirror"], {"IN": "PD", "OUT": "VCTRL", "S": "VDD18", "B": "VDD18"}))
    tiles["mrc"] = (_nfet("mrc", detector["starve"]), {"S": "RS", "D": "VCTRL", "G": "DA", "B": "VSS"})

    # AMPLITUDE DETECTOR
    tiles["mda"] = (_nfet("mda", detector["sense"]), {"D": "DA", "G": "XOUT"})
    tiles["mdb"] = (_nfet("mdb", detector["sense"]), {"D": "DB", "G": "VH"})
    mirror = dict(detector["mirror"])
    tiles["mdc"] = (_pfet("mdc", dict(mirror, fingers=inputs)), {"D": "DB", "G": "DB"})
    tiles["mdd"] = (_pfet("mdd", dict(mirror, fingers=outputs)), {"D": "DA", "G": "DB"})
    tiles["cd"] = (_cap("cd", detector["integrator"], 4, 4, "DA"), {})
    return tiles


# the single-row tiles whose source is their bulk, tied to their ring in place of a riser
TIED = {"bmsl": "VDD18", "bmss": "VSS", "bmsk": "VDD18", "bmsp": "VDD18", "mda": "VSS", "mdb": "VSS",
        "mdc": "VDD18", "mdd": "VDD18", "mgc": "VDD18", "mgr": "VSS", "mns": "VSS", "mnk": "VSS",
        "mge": "VDD18", "mger": "VSS", "mgdh": "VDD18"}

# neighbours whose ring sides are level and joined on met1 across the gap; the second needs no riser
BRIDGES = ((("mh", "B"), ("mhr", "B")), (("bmp_1", "B"), ("bmsk", "B")), (("bmsk", "B"), ("bmsp", "B")),
           (("mg1", "VSS"), ("mg2", "VSS")), (("mg1", "VCORE"), ("mg2", "VCORE")), (("mg2", "VSS"), ("mg3", "VSS")),
           (("mg2", "VCORE"), ("mg3", "VCORE")), (("mg3", "VSS"), ("msw", "B")), (("mgi", "VSS"), ("mgs", "VSS")),
           (("mgi", "VCORE"), ("mgs", "VCORE")))
BRIDGED = {second for _, second in BRIDGES}

# FLOORPLAN
# Shelves from the channel outwards. The lower band is flipped, so every tile's bulk ring side
# faces the channel. MIM arrays take the outermost shelf, since no riser may cross a plate. The
# one exception is the XIN preset's shelf, in the room that the chain leaves below BCSY, whose
# risers pass beside its plate.
LOWER = [["mrc", "bmn"], ["bmn2", "mrd", "mns", "mnk"], ["mda", "mdb", "mh", "mhr", "mgc"],
         ["mgr", "mg1", "mg2", "mg3", "msw", "bcsy"], ["mgi", "mgs", "mge", "mger"]]
# Small tiles fill the ends of the mirror rows, and MDD shares the inner shelf with MDC.
UPPER = [["mdc", "mdd"], ["bmf", "bmp_0", "bmss"], ["bmp_1", "bmsk", "bmsp"], ["mpd_0", "bmsl"], ["mpd_1", "mgdh"],
         ["mnp_0"], ["mnp_1"], ["cge", "cg"]]
# CGE and CG share the upper band's outer shelf, and both top plates leave into the gap between them.
EXITS = {"bcsy": -1, "cg": -1, "cd": 1, "cge": 1}   # side of the array where its top plate leaves


# SHELVES
def _shelf(cell, tiles, keys, x, edge, below, placed):
    """Place tiles left to right from x with their channel side on edge; returns the shelf's depth and right end."""
    depth = 0.0
    for index, key in enumerate(keys):
        device = tiles[key][0]
        x0, y0, x1, y1 = device.bbox
        if index and key in EXITS and keys[index - 1] in EXITS:
            x = snap(x + PLATE_GAP - TILE_GAP)
        elif index and (key in EXITS or keys[index - 1] in EXITS):
            x = snap(x + CAP_GAP - TILE_GAP)
        dy = edge + y0 if below else edge - y0
        placed[key] = (place(cell, device, x - x0, dy, flip=below), (x, x + x1 - x0))
        depth = max(depth, y1 - y0)
        x = snap(x + x1 - x0 + TILE_GAP)
    return snap(depth), snap(x - TILE_GAP)


def _stack(cell, tiles, shelves, x, edge, below, placed):
    """Place shelves outwards from edge; returns the far edge and the rightmost end."""
    sign = -1 if below else 1
    right = x
    for keys in shelves:
        depth, end = _shelf(cell, tiles, keys, x, edge, below, placed)
        gap = CAP_GAP if any(key in EXITS for key in keys) else TILE_GAP
        edge = snap(edge + sign * (depth + gap))
        right = max(right, end)
    return snap(edge - sign * TILE_GAP), right


def _tie(cell, source, ring):
    """Join a source bus to the facing side of its tile's bulk ring on met2; returns the met2 as a pin."""
    _, sx0, sy0, sx1, sy1 = source
    _, _, ry0, _, ry1 = ring
    box = rect(cell, "met2", sx0, min(sy0, ry0), sx1, max(sy1, ry1))
    _via_strip(cell, sx0, ry0, sx1, ry1)
    return ("met2",) + box


def _plate_box(pins, top_net, x0, x1, height):
    """The bottom plate of a placed array; its VSS strip lies along the plate's edge away from the top-plate bus."""
    _, _, sy0, _, sy1 = pins["VSS"]
    if pins[top_net][2] > sy1:
        return (x0, sy0, x1, snap(sy0 + height))
    return (x0, snap(sy1 - height), x1, sy1)


def xo_regulator(sizes=None):
    """Draw the regulator from its sizes (default design.regulator()) and return its cell."""
    sizes = sizes or design.regulator()
    tiles = parts(sizes)
    cell = gdstk.Cell(NAME)
    placed = {}

    # CHANNEL
    channel = Channel(cell, NETS)
    lower_edge = -TILE_GAP
    upper_edge = snap(channel.top + TILE_GAP)

    # LOWER BAND
    _shelf(cell, tiles, ["chain"], 0.0, lower_edge, True, placed)
    chain_x0, chain_x1 = placed["chain"][1]
    _stack(cell, tiles, LOWER, snap(chain_x1 + TILE_GAP), lower_edge, True, placed)

    # CD OVER THE CHAIN
    # The chain has no metal above met2 inside its ring, so CD sits over it and costs no area.
    # Its top edge keeps clear of the risers at the chain's channel side.
    cd = tiles["cd"][0]
    cx0, cy0, cx1, cy1 = cd.bbox
    left = snap(chain_x0 + (chain_x1 - chain_x0 - (cx1 - cx0)) / 2)
    top = snap(lower_edge - CD_INSET)
    placed["cd"] = (place(cell, cd, left - cx0, top + cy0, flip=True), (left, snap(left + cx1 - cx0)))
    chain_box = tiles["chain"][0].bbox
    if top - (cy1 - cy0) < lower_edge - (chain_box[3] - chain_box[1]):
        raise ValueError("CD does not fit over the chain")

    # UPPER BAND
    _stack(cell, tiles, UPPER, 0.0, upper_edge, False, placed)

    # MIM PLATES
    caps = {}
    for key in EXITS:
        pins, (x0, x1) = placed[key]
        box = tiles[key][0].bbox
        top_net = next(net for net in pins if pins[net][0] == "met4")
        plate = _plate_box(pins, top_net, x0, x1, snap(box[3] - box[1]))
        channel.plates.append((plate, "VSS"))
        caps[key] = (pins[top_net], top_net, plate)

    # TIES
    ties = {key: _tie(cell, placed[key][0]["S"], placed[key][0]["B"]) for key in TIED}

    # BRIDGES
    for (first, first_pin), (second, second_pin) in BRIDGES:
        _, ax0, ay0, ax1, ay1 = placed[first][0][first_pin]
        _, bx0, by0, bx1, by1 = placed[second][0][second_pin]
        if (ay0, ay1) != (by0, by1):
            raise ValueError(f"the ring sides of {first} and {second} are not level")
        rect(cell, "met1", min(ax1, bx1) - 0.5, ay0, max(ax0, bx0) + 0.5, ay1)

    # CHAIN END
    # The chain's far end B is VSS, tied to its own ring on met1 so that no riser crosses CD.
    pins = placed["chain"][0]
    _, bx0, by0, bx1, by1 = pins["B"]
    _, _, _, ring_x1, _ = pins["SUB"]
    rect(cell, "met1", bx0, by0, snap(ring_x1 - 0.1), by1)

    # RISERS
    channel.via1 = [(x0, y0, x1, y1) for polygon in cell.polygons
                    if (polygon.layer, polygon.datatype) == LAYERS["via1"]
                    for (x0, y0), (x1, y1) in [polygon.bounding_box()]]
    requests = []
    for key, (_, nets) in tiles.items():
        pins = placed[key][0]
        for pin, net in nets.items():
            if (key, pin) in BRIDGED:
                continue
            requests.append((net, pins[pin]))
        if key in TIED and (key, "B") not in BRIDGED:
            requests.append((TIED[key], ties[key]))
    # Narrow pins take their places first, those nearest the channel before the far ones, which
    # can jog round them. Then come the MIM exits, and the wide pins give way.
    requests.sort(key=lambda request: request[1][3] - request[1][1])
    narrow = [request for request in requests if request[1][3] - request[1][1] < 1.0]
    narrow.sort(key=lambda request: abs(channel.via_y(*request) - channel.tracks[request[0]]))
    for net, pin in narrow:
        channel.reserve(net, pin)
    for net, pin in narrow:
        channel.riser(net, pin)
    for key, (bus, top_net, plate) in caps.items():
        channel.exit(top_net, bus, plate, EXITS[key])
        channel.plate_riser("VSS", plate)
    for net, pin in requests[len(narrow):]:
        channel.riser(net, pin)
    channel.draw_tracks(design.REGULATOR_PORTS)
    return cell
