"""Netlist descriptions of the Dromo cells, kept apart from their layouts."""

from . import design
from .netlist import Subckt
from .tech import SD_INNER, SD_OUTER


def diffusion(width, fingers, finger):
    """Geometry of one finger of a row whose instance has its drain on the right-hand region.

    A region between two fingers is shared by both, and each end region belongs to one
    finger, which is how Magic's extraction splits them.
    """
    def region(index):
        end = index in (0, fingers)
        share = 1.0 if end else 0.5
        length = SD_OUTER if end else SD_INNER
        return round(width * length * share, 6), round((2 * width + 2 * length) * share, 6)

    (drain_area, drain_perimeter), (source_area, source_perimeter) = region(finger + 1), region(finger)
    return {"ad": drain_area, "as": source_area, "pd": drain_perimeter, "ps": source_perimeter}


def add_mos(subckt, name, size, drain, gate, source, bulk):
    """Add one instance a finger, row by row; regions alternate source and drain from each row's left end."""
    fingers, rows = size["fingers"], size.get("rows", 1)
    if fingers % rows:
        raise ValueError(f"{name}: rows = {rows} does not split fingers = {fingers} evenly")
    per_row = fingers // rows
    for finger in range(fingers):
        place = finger % per_row
        pins = (drain, gate, source, bulk) if place % 2 == 0 else (source, gate, drain, bulk)
        subckt.add(f"{name}_{finger}", size["device"], pins, w=size["width"], l=size["length"],
                   **diffusion(size["width"], per_row, place))


def add_mim(subckt, name, size, top, bottom):
    for unit in range(size["units"]):
        subckt.add(f"{name}_{unit}", size["device"], (top, bottom), w=size["width"], l=size["length"])


def xo_core(plain=False, sizes=None):
    """The 4T-2C gm-cell with Rf; plain leaves out C1 and C2 and so the bulk feedback.

    VDD reaches the cell only through the n-tap ring over the deep n-well around MN's
    isolated p-well, which has no device of its own in the schematic.
    """
    sizes = sizes or design.core()
    subckt = Subckt("xo_core_plain" if plain else "xo_core", design.PORTS, wells=("VDD",))

    # PIERCE INVERTER
    add_mos(subckt, "MP", sizes["MP"], "XOUT", "XIN", "VCORE", "BP")
    add_mos(subckt, "MN", sizes["MN"], "XOUT", "XIN", "VSS", "BN")

    # FEEDBACK INVERTER
    add_mos(subckt, "MFP", sizes["MFP"], "FB", "XOUT", "VCORE", "VCORE")
    add_mos(subckt, "MFN", sizes["MFN"], "FB", "XOUT", "VSS", "VSS")

    # BULK COUPLING
    # The bottom plate sits on FB, the driven node, so that its substrate capacitance loads the inverter and not the bulks.
    if not plain:
        add_mim(subckt, "C1", sizes["C1"], "BP", "FB")
        add_mim(subckt, "C2", sizes["C2"], "BN", "FB")

    # RF PSEUDO-RESISTOR
    rf = dict(sizes["RF"], fingers=2)
    subckt.add("RF_0", rf["device"], ("RFMID", "RFMID", "XIN", "RFMID"), w=rf["width"], l=rf["length"],
               **diffusion(rf["width"], 2, 0))
    subckt.add("RF_1", rf["device"], ("XOUT", "RFMID", "RFMID", "RFMID"), w=rf["width"], l=rf["length"],
               **diffusion(rf["width"], 2, 1))
    return subckt


# PRIMITIVE CELLS
def dnw_nmos(name, size):
    """MN's deep n-well tile alone: the transistor, and the well ring and guard ring as well-only ports."""
    subckt = Subckt(name, ("D", "G", "S", "B", "NW", "SUB"), wells=("NW", "SUB"))
    add_mos(subckt, "MN", size, "D", "G", "S", "B")
    return subckt


def mim(name, plates, bottom):
    """Capacitors of equal units on one bottom plate, plates mapping each top-plate net to its size."""
    subckt = Subckt(name, tuple(plates) + (bottom,))
    for index, (net, size) in enumerate(plates.items()):
        add_mim(subckt, f"C{index + 1}", size, net, bottom)
    return subckt


def guard_nmos(name, size):
    """An nFET whose bulk ring and outer p-tap ring are SUB, with the nwell guard ring as a well-only port."""
    subckt = Subckt(name, ("D", "G", "S", "SUB", "NWG"), wells=("NWG",))
    add_mos(subckt, "M", size, "D", "G", "S", "SUB")
    return subckt


def pseudo_resistor(name, size):
    """Two pFETs in series from A to B, gates and well on MID."""
    subckt = Subckt(name, ("A", "B", "MID"))
    subckt.add("R_0", size["device"], ("MID", "MID", "A", "MID"), w=size["width"], l=size["length"],
               **diffusion(size["width"], 2, 0))
    subckt.add("R_1", size["device"], ("B", "MID", "MID", "MID"), w=size["width"], l=size["length"],
               **diffusion(size["width"], 2, 1))
    return subckt


# MATCHED ROWS
def add_row(subckt, size, pattern, nets):
    """Add a matched row finger by finger from the left, a dummy at each end with its gate on B.

    nets maps each pattern symbol to its unit's instance prefix, drain and gate. Each unit is
    two fingers around its own drain, with sources on S.
    """
    fingers = [("DUMMY", "S", "B", "S")]
    for symbol in pattern:
        prefix, drain, gate = nets[symbol]
        fingers += [(prefix, "S", gate, drain), (prefix, drain, gate, "S")]
    fingers.append(("DUMMY", "S", "B", "S"))
    counts = {}
    for index, (prefix, left, gate, right) in enumerate(fingers):
        number = counts.get(prefix, 0)
        counts[prefix] = number + 1
        subckt.add(f"{prefix}_{number}", size["device"], (right, gate, left, "B"), w=size["width"],
                   l=size["length"], **diffusion(size["width"], len(fingers), index))


def pair(name, size, units, pattern=None):
    """Two matched devices A and B on one diffusion, sources on S and bulks on B."""
    from .matched import pair_pattern

    subckt = Subckt(name, ("DA", "DB", "GA", "GB", "S", "B"))
    nets = {"A": ("MA", "DA", "GA"), "B": ("MB", "DB", "GB")}
    add_row(subckt, size, pair_pattern(units, pattern), nets)
    return subckt


def mirror(name, size, units, ratio, pattern=None):
    """A diode-connected reference from IN to S and an output of ratio times its units from OUT to S."""
    from .matched import mirror_pattern

    subckt = Subckt(name, ("IN", "OUT", "S", "B"))
    nets = {"R": ("MREF", "IN", "IN"), "O": ("MOUT", "OUT", "IN")}
    add_row(subckt, size, mirror_pattern(units, ratio, pattern), nets)
    return subckt


# TRIODE CHAIN
def chain_diffusion(width, per_row, place):
    """Geometry of the device at place along a row of a triode chain, counted from where the chain enters the row.

    Each contacted end region belongs to its end device alone, and an uncontacted region between
    two gates is split between them, which is how Magic's extraction gives them.
    """
    from .chain import SHARED

    def region(index):
        if index in (0, per_row):
            return round(width * SD_OUTER, 6), round(2 * width + 2 * SD_OUTER, 6)
        return round(width * SHARED / 2, 6), round(width + SHARED, 6)

    (drain_area, drain_perimeter), (source_area, source_perimeter) = region(place), region(place + 1)
    return {"ad": drain_area, "as": source_area, "pd": drain_perimeter, "ps": source_perimeter}


def add_chain(subckt, prefix, size, a, b, gate, bulk):
    """Add devices in series from a to b, each one's source the next one's drain, all gates on gate."""
    count, per_row = size["count"], size["per_row"]
    nets = [a] + [f"{prefix}N{index}" for index in range(1, count)] + [b]
    for index in range(count):
        subckt.add(f"{prefix}{index}", size["device"], (nets[index], gate, nets[index + 1], bulk),
                   w=size["width"], l=size["length"], **chain_diffusion(size["width"], per_row, index % per_row))


def triode_chain(name, size):
    """A chain alone, from A to B with its gates on G."""
    from .chain import check_chain

    polarity = check_chain(size["device"], size["width"], size["length"], size["count"], size["per_row"])
    bulk = "SUB" if polarity == "n" else "NW"
    subckt = Subckt(name, ("A", "B", "G", bulk))
    add_chain(subckt, "M", size, "A", "B", "G", bulk)
    return subckt
