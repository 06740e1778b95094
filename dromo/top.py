"""xo_top as a schematic: xo_core, xo_regulator, the bulk network and the load capacitors."""

from . import design, regulator, schematics
from .netlist import Subckt
from .schematics import add_mim, add_mos


def balance_servo(subckt, sizes=None):
    """The servo that holds XOUT's mean at VCORE/2 by moving BP.

    VH is VCORE/2 from two equal pFET diodes in series, each in its own well tied to its
    source, so both carry the same current at the same gate drive. XOUT is sensed at the
    gate directly: the pair's odd transfer nulls the mean of a symmetric swing, and a filter
    in front would put its lag inside the loop. Each side's current is mirrored onto BP, one
    through a pFET mirror on VDD18, so BP swings from VSS to VDD18 and is the stage's only
    high-impedance node.
    """
    sizes = sizes or design.BALANCE
    unit_p = design.BIAS_P

    # VCORE / 2
    add_mos(subckt, "MVH1", sizes["half"], "VH", "VH", "VCORE", "VCORE")
    add_mos(subckt, "MVH2", sizes["half"], "VSS", "VSS", "VH", "VH")

    # INPUT PAIR AND LOADS
    add_mos(subckt, "MBT", regulator.units(unit_p, sizes["tail_units"]), "BT", "PB", "VDD18", "VDD18")
    add_mos(subckt, "MBA", sizes["pair"], "BLA", "VH", "BT", "BT")
    add_mos(subckt, "MBB", sizes["pair"], "BLB", "XOUT", "BT", "BT")
    add_mos(subckt, "MLA", sizes["load"], "BLA", "BLA", "VSS", "VSS")
    add_mos(subckt, "MLB", sizes["load"], "BLB", "BLB", "VSS", "VSS")

    # OUTPUT MIRRORS
    # MOA's cascode has its gate on the tail, so MOA's drain sits near its diode's and the
    # mirror carries no offset from the pFET diode's 1 V.
    add_mos(subckt, "MOA", sizes["load"], "BC", "BLA", "VSS", "VSS")
    add_mos(subckt, "MOC", sizes["load"], "BU", "BT", "BC", "VSS")
    add_mos(subckt, "MOU", sizes["up"], "BU", "BU", "VDD18", "VDD18")
    add_mos(subckt, "MOP", sizes["up"], "BP", "BU", "VDD18", "VDD18")
    add_mos(subckt, "MOB", sizes["load"], "BP", "BLB", "VSS", "VSS")


def xo_top():
    subckt = Subckt("xo_top", design.TOP_PORTS)
    subckt.merge(schematics.xo_core(), "C", {"XIN": "XIN", "XOUT": "XOUT", "VCORE": "VCORE", "VDD": "VDD",
                                               "VSS": "VSS", "BP": "BP", "BN": "BN"})
    subckt.merge(regulator.xo_regulator(), "R", {port: port for port in design.REGULATOR_PORTS})
    balance_servo(subckt)
    # The regulator's PGS holds XIN at the trip point through power-up instead of waiting on Rf.
    add_mos(subckt, "MXS", design.PRESET_SWITCH, "XIN", "PGS", "XOUT", "VSS")
    add_mim(subckt, "CIN", design.CIN, "XIN", "VSS")
    add_mim(subckt, "COUT", design.COUT, "XOUT", "VSS")
    return subckt
