"""Layouts of the Dromo blocks, placed from the primitives and wired over a routing channel."""

import gdstk

from . import cells, design
from .geometry import label, rect, via_stack
from .primitives import inverter, place
from .tech import LAYERS, RULES, snap
from .tiles import pmos_tile

CELLS = ("xo_core", "xo_core_plain")

# ROUTING
TILE_GAP = 1.5      # between tiles of the device row
TRACK = 0.5         # met2 track width in the channel
TRACK_PITCH = 1.0
RISER = 0.3         # met3 riser width
RISER_PITCH = 0.65  # between riser centres of different nets, via2 pads 0.3 apart
PLATE_CLEAR = 1.6   # met3 of other nets to the MIM bottom plate, capm.2b with margin


class Router:
    """Vertical met3 risers from device pins to horizontal met2 tracks, one track a net."""

    def __init__(self, cell):
        self.cell = cell
        self.used = []          # (x, net)
        self.via1 = [polygon.bounding_box() for polygon in cell.polygons
                     if (polygon.layer, polygon.datatype) == LAYERS["via1"]]
        self.tracks = {}        # net: y centre
        self.extent = [None, None]

    def clear_of_via1(self, x, y):
        """True where a via1 centred at (x, y) keeps its spacing to the via1 that the tiles drew."""
        margin = RULES["via.1a"] / 2 + RULES["via.2"]
        return all(not (bx0 - margin < x < bx1 + margin and by0 - margin < y < by1 + margin)
                   for (bx0, by0), (bx1, by1) in self.via1)

    def free(self, x0, x1, net, prefer=None, y=None):
        """Return a riser position inside [x0, x1] at least RISER_PITCH from every other riser.

        A riser of the same net may also share a position exactly. With y, the position must
        also keep a via1 at y clear of the via1 already drawn.
        """
        low, high = snap(x0 + RISER / 2 + 0.05), snap(x1 - RISER / 2 - 0.05)
        if high < low:
            low = high = snap((x0 + x1) / 2)
        start = snap(min(max(prefer if prefer is not None else (low + high) / 2, low), high))
        for step in range(0, 4000):
            for x in (start + step * 0.05, start - step * 0.05):
                x = snap(x)
                if low <= x <= high and all(abs(x - other) >= RISER_PITCH or (name == net and x == other)
                                            for other, name in self.used) \
                        and (y is None or self.clear_of_via1(x, y)):
                    return x
        raise ValueError(f"no free riser position for {net} in [{x0}, {x1}]")

    def claim(self, x, net):
        self.used.append((x, net))
        low, high = self.extent
        self.extent = [x if low is None else min(low, x), x if high is None else max(high, x)]

    def riser(self, net, pin, prefer=None, reach=0.0):
        """Bring a met1 or met2 pin up to met3 and run it to the net's track.

        A met1 pin may be stretched by up to reach um to its right, into the gap between tiles,
        where a narrow tile has no room left for the riser.
        """
        layer, x0, y0, x1, y1 = pin
        if layer not in ("met1", "met2"):
            raise ValueError(f"pin of {net} is on {layer}; risers start on met1 or met2")
        if reach and layer != "met1":
            raise ValueError(f"only a met1 pin can be stretched, not the {layer} pin of {net}")
        y = snap((y0 + y1) / 2)
        x = self.free(x0, x1 + reach, net, prefer, y if layer == "met1" else None)
        self.claim(x, net)
        if reach and x + 0.3 > x1:
            rect(self.cell, "met1", x1 - 0.1, y0, x + 0.3, y1)
        if layer == "met1":
            via_stack(self.cell, x - 0.075, y - 0.075, x + 0.075, y + 0.075, "met1", "met2", joined=("met1",))
        via_stack(self.cell, x - 0.1, y - 0.1, x + 0.1, y + 0.1, "met2", "met3", joined=("met2", "met3"))
        self.drop(net, x, y)
        return x

    def drop(self, net, x, y):
        """Run met3 from (x, y) to the net's track and land it there with via2."""
        track = self.tracks[net]
        rect(self.cell, "met3", x - RISER / 2, min(y, track) - 0.1, x + RISER / 2, max(y, track) + 0.1)
        via_stack(self.cell, x - 0.1, track - 0.1, x + 0.1, track + 0.1, "met2", "met3", joined=("met2", "met3"))

    def draw_tracks(self, margin=1.0):
        low, high = self.extent
        for net, y in self.tracks.items():
            rect(self.cell, "met2", low - margin, y - TRACK / 2, high + margin, y + TRACK / 2)
            label(self.cell, "met2", net, low - margin + 0.3, y)


def xo_core(plain=False):
    """The 4T-2C gm-cell: a device row, a channel of met2 tracks above it and C1, C2 on top."""
    name = "xo_core_plain" if plain else "xo_core"
    cell = gdstk.Cell(name)

    # DEVICE ROW
    tiles = {
        "MN": cells.dnw_mn(f"{name}_mn"),
        "MP": pmos_tile(f"{name}_mp", design.MP["width"], design.MP["length"], design.MP["fingers"],
                        rows=design.MP["rows"]),
        "MF": inverter(f"{name}_mf", n=(design.MFN["width"], design.MFN["length"], design.MFN["fingers"]),
                       p=(design.MFP["width"], design.MFP["length"], design.MFP["fingers"])),
        "RF": cells.pseudo_rf(f"{name}_rf"),
    }
    # Tiles are aligned at their top edges to keep the risers of the short ones short.
    row_top = max(tile.bbox[3] - tile.bbox[1] for tile in tiles.values())
    pins, x = {}, 0.0
    for key, tile in tiles.items():
        x0, _, x1, y1 = tile.bbox
        pins[key] = place(cell, tile, x - x0, row_top - y1)
        x = snap(x + (x1 - x0) + TILE_GAP)
    row_right = x - TILE_GAP

    # CHANNEL
    router = Router(cell)
    nets = ["VSS", "VCORE", "VDD", "XIN", "XOUT", "BP", "BN"] + ([] if plain else ["FB"])
    first = snap(row_top + 1.5 + TRACK / 2)
    router.tracks = {net: snap(first + index * TRACK_PITCH) for index, net in enumerate(nets)}

    # RISERS FROM THE DEVICES
    # Narrow pins take their positions first, so that the wide ring sides give way.
    mn, mp, mf, rf = pins["MN"], pins["MP"], pins["MF"], pins["RF"]
    requests = [("XIN", mn["G"]), ("XOUT", mn["D"]), ("VSS", mn["S"]), ("BN", mn["B"]),
                ("VDD", mn["NW"]), ("VSS", mn["SUB"]),
                ("XIN", mp["G"]), ("XOUT", mp["D"]), ("VCORE", mp["S"]), ("BP", mp["B"]),
                ("VSS", mp["SUB"]),
                ("XOUT", mf["IN"]), ("VSS", mf["VSS"]),
                ("XIN", rf["A"]), ("XOUT", rf["B"])]
    if not plain:
        requests.append(("FB", mf["OUT"]))
    for net, pin in sorted(requests, key=lambda request: request[1][3] - request[1][1]):
        router.riser(net, pin)
    router.riser("VCORE", mf["VCORE"], prefer=mf["VCORE"][3] + 0.6, reach=TILE_GAP - 0.5)

    # C1 AND C2
    if not plain:
        caps = cells.mim_c12(f"{name}_caps")
        cx0, cy0, cx1, cy1 = caps.bbox
        top_track = max(router.tracks.values())
        left = snap(row_right / 2 - (cx1 - cx0) / 2)
        base = snap(top_track + TRACK / 2 + PLATE_CLEAR)
        cap = place(cell, caps, left - cx0, base - cy0)
        plate_x0, plate_x1 = left, snap(left + cx1 - cx0)

        # FB from the bottom plate strip, straight down
        _, fx0, fy0, fx1, fy1 = cap["FB"]
        fb_x = router.free(fx0 + 1.0, fx1 - 1.0, "FB")
        router.claim(fb_x, "FB")
        router.drop("FB", fb_x, snap((fy0 + fy1) / 2))

        # BN bus out to the left past the plate, down on met3
        _, bx0, by0, bx1, by1 = cap["BN"]
        bn_x = router.free(plate_x0 - PLATE_CLEAR - 1.0, plate_x0 - PLATE_CLEAR, "BN")
        router.claim(bn_x, "BN")
        rect(cell, "met4", bn_x - 0.25, by0, bx0 + 0.5, by1)
        bn_y = snap((by0 + by1) / 2)
        via_stack(cell, bn_x - 0.1, bn_y - 0.1, bn_x + 0.1, bn_y + 0.1, "met3", "met4")
        router.drop("BN", bn_x, bn_y)

        # BP bus out to the right past the plate, down on met4, then met3
        _, px0, py0, px1, py1 = cap["BP"]
        bp_x = router.free(plate_x1 + PLATE_CLEAR, plate_x1 + PLATE_CLEAR + 1.0, "BP")
        router.claim(bp_x, "BP")
        rect(cell, "met4", px1 - 0.5, py0, bp_x + 0.25, py1)
        bp_y = snap(base - 0.6)
        rect(cell, "met4", bp_x - 0.25, bp_y - 0.25, bp_x + 0.25, py1)
        via_stack(cell, bp_x - 0.1, bp_y - 0.1, bp_x + 0.1, bp_y + 0.1, "met3", "met4")
        router.drop("BP", bp_x, bp_y)

    router.draw_tracks()
    return cell

