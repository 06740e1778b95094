"""xo_top as a schematic: xo_core, xo_regulator, the bulk network and the load capacitors."""

from . import design, regulator, schematics
from .netlist import Subckt
from .schematics import add_mim, add_mos


def balance_servo(subckt, sizes=None):
    """The servo that holds XOUT's mean at VCORE/2 by moving BP.

    VH is VCORE/2 from two equal pFET diodes in series, each in its own well tied to its
    source, so both carry the same current at the same gate drive. XOUT is sensed at the
    gate directly: the pair's odd transfer nulls the mean of a symmetric swing, and a filter
    in front would put its lag inside the loop. The second stage and the Miller capacitor
    make the servo an integrator whose output swings from VSS to VDD18.
    """
    sizes = sizes or design.BALANCE
    unit_p = design.BIAS_P

    # VCORE / 2
    add_mos(subckt, "MVH1", sizes["half"], "VH", "VH", "VCORE", "VCORE")
    add_mos(subckt, "MVH2", sizes["half"], "VSS", "VSS", "VH", "VH")

    # INPUT PAIR AND LOAD
    add_mos(subckt, "MBT", regulator.units(unit_p, sizes["tail_units"]), "BT", "PB", "VDD18", "VDD18")
    add_mos(subckt, "MBA", sizes["pair"], "BLA", "VH", "BT", "BT")
    add_mos(subckt, "MBB", sizes["pair"], "BLB", "XOUT", "BT", "BT")
    add_mos(subckt, "MLA", sizes["load"], "BLA", "BLA", "VSS", "VSS")
    add_mos(subckt, "MLB", sizes["load"], "BLB", "BLA", "VSS", "VSS")

    # OUTPUT STAGE
    add_mos(subckt, "MBG", sizes["gain"], "BP", "BLB", "VSS", "VSS")
    add_mos(subckt, "MBO", regulator.units(unit_p, sizes["out_units"]), "BP", "PB", "VDD18", "VDD18")
    add_mim(subckt, "CBC", sizes["comp"], "BP", "BLB")


def xo_top():
    subckt = Subckt("xo_top", design.TOP_PORTS)
    subckt.merge(schematics.xo_core(), "C", {"XIN": "XIN", "XOUT": "XOUT", "VCORE": "VCORE", "VDD": "VDD",
                                               "VSS": "VSS", "BP": "BP", "BN": "BN"})
    subckt.merge(regulator.xo_regulator(), "R", {port: port for port in design.REGULATOR_PORTS})
    balance_servo(subckt)
    add_mim(subckt, "CIN", design.CIN, "XIN", "VSS")
    add_mim(subckt, "COUT", design.COUT, "XOUT", "VSS")
    return subckt
