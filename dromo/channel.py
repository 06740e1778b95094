"""A channel of met2 tracks, one a net, fed by met3 risers from the tiles on both sides."""

from .blocks import PLATE_CLEAR, RISER, RISER_PITCH
from .geometry import label, rect, via_stack
from .tech import RULES, snap

# TRACKS AND RISERS
TRACK = 0.4         # met2 track height, a via2 landing with its enclosure
TRACK_PITCH = 0.75
EXIT_STEPS = 800    # 40 um of search beside an array
PAD = 0.165         # half a via2 landing on met3
SPACE = RULES["m3.2"]
JOG = 4.0           # how far a riser may run sideways on met3 from its pin


class Channel:
    """Met3 risers from pins to met2 tracks, one track a net, clear of each other and of MIM plates.

    Unlike blocks.Router, the channel keeps every met3 box it draws, so two risers may share an
    x where their spans are apart, and a pin with no free place above it jogs sideways on met3.
    """

    def __init__(self, cell, nets, base=0.0):
        self.cell = cell
        self.tracks = {net: snap(base + TRACK / 2 + index * TRACK_PITCH) for index, net in enumerate(nets)}
        self.top = snap(base + len(nets) * TRACK_PITCH)
        self.boxes = []    # met3: (x0, y0, x1, y1, net, upright)
        self.reserved = []  # via places of narrow pins not yet routed, in the same form
        self.plates = []   # (box, net)
        self.via1 = []
        self.xs = {}       # net: riser x

    def vertical(self, net, x, y):
        track = self.tracks[net]
        return (snap(x - PAD), snap(min(y, track) - PAD), snap(x + PAD), snap(max(y, track) + PAD))

    def clear(self, box, net, upright=True):
        x0, y0, x1, y1 = box
        for ox0, oy0, ox1, oy1, other, other_upright in self.boxes + self.reserved:
            apart = ox0 - x1 >= SPACE or x0 - ox1 >= SPACE or oy0 - y1 >= SPACE or y0 - oy1 >= SPACE
            if apart:
                continue
            if other != net:
                return False
            # Two risers of one net share an x exactly or keep apart, so that their track vias never overlap.
            if upright and other_upright and (ox0, ox1) != (x0, x1):
                return False
        for (px0, py0, px1, py1), plate_net in self.plates:
            if plate_net != net and px0 - PLATE_CLEAR < x1 and x0 < px1 + PLATE_CLEAR \
                    and py0 - PLATE_CLEAR < y1 and y0 < py1 + PLATE_CLEAR:
                return False
        return True

    def reserve(self, net, pin):
        """Keep the via place of a narrow pin free of other nets' risers until it is routed."""
        _, x0, y0, x1, y1 = pin
        x, y = snap((x0 + x1) / 2), self.via_y(net, pin)
        self.reserved.append((snap(x - PAD), snap(y - PAD), snap(x + PAD), snap(y + PAD), net, False))

    def via_y(self, net, pin):
        _, _, y0, _, y1 = pin
        y = snap((y0 + y1) / 2)
        if y1 - y0 > 1.0:
            y = snap(y1 - 0.3) if y < self.tracks[net] else snap(y0 + 0.3)
        return y

    def clear_of_via1(self, x, y):
        margin = RULES["via.1a"] / 2 + RULES["via.2"]
        return all(not (bx0 - margin < x < bx1 + margin and by0 - margin < y < by1 + margin)
                   for bx0, by0, bx1, by1 in self.via1)

    def claim(self, net, box, upright=True):
        self.boxes.append(tuple(box) + (net, upright))
        self.xs.setdefault(net, []).append(snap((box[0] + box[2]) / 2))

    def place(self, net, x0, x1, y, via1=False, reach=JOG):
        """Find a via place on the pin and a riser x at most reach past it, both clear; returns them."""
        left, right = snap(x0 + RISER / 2 + 0.05), snap(x1 - RISER / 2 - 0.05)
        if right < left:
            left = right = snap((x0 + x1) / 2)
        centre = snap((left + right) / 2)
        steps = int((right - left + 2 * reach) / 0.05) + 2
        for step in range(steps):
            for x in dict.fromkeys((snap(centre + step * 0.05), snap(centre - step * 0.05))):
                if not left - reach <= x <= right + reach:
                    continue
                at = min(max(x, left), right)
                if via1 and not self.clear_of_via1(at, y):
                    continue
                jog = (snap(min(at, x) - PAD), snap(y - PAD), snap(max(at, x) + PAD), snap(y + PAD))
                if self.clear(jog, net, upright=False) and self.clear(self.vertical(net, x, y), net):
                    return at, x
        raise ValueError(f"no free riser position for {net} from [{x0}, {x1}] at y = {y}")

    def riser(self, net, pin):
        """Bring a met1 or met2 pin up to met3 at the end that faces the channel, and run it to the track."""
        layer, x0, y0, x1, y1 = pin
        if layer not in ("met1", "met2"):
            raise ValueError(f"pin of {net} is on {layer}; risers start on met1 or met2")
        y = self.via_y(net, pin)
        at, x = self.place(net, x0, x1, y, via1=layer == "met1")
        if layer == "met1":
            via_stack(self.cell, at - 0.075, y - 0.075, at + 0.075, y + 0.075, "met1", "met2", joined=("met1",))
        via_stack(self.cell, at - 0.1, y - 0.1, at + 0.1, y + 0.1, "met2", "met3", joined=("met2", "met3"))
        if at != x:
            jog = rect(self.cell, "met3", min(at, x) - PAD, y - PAD, max(at, x) + PAD, y + PAD)
            self.claim(net, jog, upright=False)
        self.drop(net, x, y)

    def drop(self, net, x, y):
        """Run met3 from (x, y) to the net's track and land it there with via2."""
        track = self.tracks[net]
        self.claim(net, self.vertical(net, x, y))
        rect(self.cell, "met3", x - RISER / 2, min(y, track) - 0.1, x + RISER / 2, max(y, track) + 0.1)
        via_stack(self.cell, x - 0.1, track - 0.1, x + 0.1, track + 0.1, "met2", "met3", joined=("met2", "met3"))

    def draw_tracks(self, ports):
        for net, y in self.tracks.items():
            if net not in self.xs:
                raise ValueError(f"net {net} has no riser")
            x0, x1 = snap(min(self.xs[net]) - 0.5), snap(max(self.xs[net]) + 0.5)
            rect(self.cell, "met2", x0, y - TRACK / 2, x1, y + TRACK / 2)
            if net in ports:
                label(self.cell, "met2", net, x0 + 0.3, y)

    # MIM ARRAYS
    def exit(self, net, bus, plate, side):
        """Lead a MIM top plate's met4 bus past its plate's edge (side +1 right, -1 left) and down to the track."""
        _, bx0, by0, bx1, by1 = bus
        x0, _, x1, _ = plate
        y = snap((by0 + by1) / 2)
        start = x1 + PLATE_CLEAR + PAD if side > 0 else x0 - PLATE_CLEAR - PAD
        for step in range(EXIT_STEPS):
            x = snap(start + side * step * 0.05)
            if self.clear(self.vertical(net, x, y), net):
                break
        else:
            raise ValueError(f"no free place for the exit of {net} beside its array")
        if side > 0:
            rect(self.cell, "met4", bx1 - 0.5, by0, x + 0.25, by1)
        else:
            rect(self.cell, "met4", x - 0.25, by0, bx0 + 0.5, by1)
        # The via3 is drawn by hand to put its long met3 enclosure along the riser.
        half = RULES["via3.1"] / 2
        rect(self.cell, "via3", x - half, y - half, x + half, y + half)
        rect(self.cell, "met3", x - half - RULES["via3.4"], y - half - RULES["via3.5"],
             x + half + RULES["via3.4"], y + half + RULES["via3.5"])
        self.drop(net, x, y)

    def plate_riser(self, net, plate):
        """Run a riser from the edge of a MIM bottom plate that faces the channel."""
        x0, y0, x1, y1 = plate
        y = snap(y1 - 0.3) if y1 < self.tracks[net] else snap(y0 + 0.3)
        _, x = self.place(net, x0 + 1.0, x1 - 1.0, y, reach=0.0)
        self.drop(net, x, y)
