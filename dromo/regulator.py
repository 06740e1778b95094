"""Netlist descriptions of the amplitude regulator's parts."""

from . import design
from .netlist import Subckt
from .schematics import add_chain, add_mim, add_mos, diffusion
from .tech import DEVICES as DEVICE


def bias(sizes=None):
    """The beta-multiplier on VDD18 that sets the start-up current, with its start-up circuit.

    NB and PB are the gates that other parts mirror. The resistor is a long nFET chain in
    triode, its gate fed from VDD18 through a pseudo-resistor so that a step on the rail does not
    reach the chain's channel. Y is held low by its capacitor while VDD18 rises, which turns on
    the kick into NB and the precharge of the resistor's gate, and the running bias lifts it.
    """
    sizes = sizes or design.bias()
    subckt = Subckt("xo_bias", design.BIAS_PORTS)

    # MIRROR ON VDD18
    add_mos(subckt, "MP1", sizes["P"], "NB", "PB", "VDD18", "VDD18")
    add_mos(subckt, "MP2", sizes["P"], "PB", "PB", "VDD18", "VDD18")

    # BETA PAIR AND RESISTOR
    wide = dict(sizes["N"], fingers=sizes["N"]["fingers"] * sizes["K"])
    add_mos(subckt, "MN1", sizes["N"], "NB", "NB", "VSS", "VSS")
    add_mos(subckt, "MN2", wide, "PB", "NB", "RS", "VSS")
    add_chain(subckt, "MR", sizes["R"], "RS", "VSS", "RG", "VSS")

    # RESISTOR GATE FEED
    feed = sizes["FEED"]
    subckt.add("MF_0", feed["device"], ("FMID", "FMID", "VDD18", "FMID"), w=feed["width"], l=feed["length"],
               **diffusion(feed["width"], 2, 0))
    subckt.add("MF_1", feed["device"], ("RG", "FMID", "FMID", "FMID"), w=feed["width"], l=feed["length"],
               **diffusion(feed["width"], 2, 1))

    # START-UP
    add_mos(subckt, "MSL", sizes["lift"], "Y", "PB", "VDD18", "VDD18")
    add_mos(subckt, "MSS", sizes["sink"], "Y", "VSS", "VSS", "VSS")
    add_mim(subckt, "CSY", sizes["hold"], "Y", "VSS")
    add_mos(subckt, "MSK", sizes["kick"], "NB", "Y", "VDD18", "VDD18")
    add_mos(subckt, "MSP", sizes["precharge"], "RG", "Y", "VDD18", "VDD18")
    return subckt
