"""Netlist descriptions of the Dromo cells, kept apart from their layouts."""

from . import design
from .netlist import Subckt


def add_mos(subckt, name, size, drain, gate, source, bulk):
    for finger in range(size["fingers"]):
        subckt.add(f"{name}_{finger}", size["device"], (drain, gate, source, bulk),
                   w=size["width"], l=size["length"])


def add_mim(subckt, name, size, top, bottom):
    for unit in range(size["units"]):
        subckt.add(f"{name}_{unit}", size["device"], (top, bottom), w=size["width"], l=size["length"])


def xo_core(plain=False):
    """The 4T-2C gm-cell with Rf; plain leaves out C1 and C2 and so the bulk feedback.

    VDD reaches the cell only through the n-tap ring over the deep n-well around MN's
    isolated p-well, which has no device of its own in the schematic.
    """
    subckt = Subckt("xo_core_plain" if plain else "xo_core", design.PORTS, wells=("VDD",))

    # PIERCE INVERTER
    add_mos(subckt, "MP", design.MP, "XOUT", "XIN", "VCORE", "BP")
    add_mos(subckt, "MN", design.MN, "XOUT", "XIN", "VSS", "BN")

    # FEEDBACK INVERTER
    add_mos(subckt, "MFP", design.MFP, "FB", "XOUT", "VCORE", "VCORE")
    add_mos(subckt, "MFN", design.MFN, "FB", "XOUT", "VSS", "VSS")

    # BULK COUPLING
    # The bottom plate sits on FB, the driven node, so that its substrate capacitance loads the inverter and not the bulks.
    if not plain:
        add_mim(subckt, "C1", design.C1, "BP", "FB")
        add_mim(subckt, "C2", design.C2, "BN", "FB")

    # RF PSEUDO-RESISTOR
    subckt.add("RF_0", design.RF["device"], ("XIN", "RFMID", "RFMID", "RFMID"),
               w=design.RF["width"], l=design.RF["length"])
    subckt.add("RF_1", design.RF["device"], ("XOUT", "RFMID", "RFMID", "RFMID"),
               w=design.RF["width"], l=design.RF["length"])
    return subckt
