"""The primitives as cells of their own, at the sizes that the blocks use."""

from pathlib import Path

import gdstk

from . import design
from .mim import mim_array
from .netlist import Subckt
from .primitives import label_pins, pseudo_resistor
from .schematics import add_mim, add_mos, diffusion
from .tiles import nmos_dnw_tile


# DEEP N-WELL TILE
def dnw_mn_layout():
    size = design.MN
    return label_pins(nmos_dnw_tile("dnw_mn", size["width"], size["length"], size["fingers"], rows=size["rows"]))


def dnw_mn_schematic():
    subckt = Subckt("dnw_mn", ("D", "G", "S", "B", "NW", "SUB"), wells=("NW", "SUB"))
    add_mos(subckt, "MN", design.MN, "D", "G", "S", "B")
    return subckt


# MIM ARRAYS
def mim_c12_layout():
    return mim_array("mim_c12", 4, 4, ["1221", "2112", "2112", "1221"], design.C1["width"], design.C1["length"],
                     {"1": "BP", "2": "BN"}, "FB")


def mim_c12_schematic():
    subckt = Subckt("mim_c12", ("BP", "BN", "FB"))
    add_mim(subckt, "C1", design.C1, "BP", "FB")
    add_mim(subckt, "C2", design.C2, "BN", "FB")
    return subckt


# PSEUDO-RESISTOR
def pseudo_rf_layout():
    return label_pins(pseudo_resistor("pseudo_rf", design.RF["width"], design.RF["length"]))


def pseudo_rf_schematic():
    rf = design.RF
    subckt = Subckt("pseudo_rf", ("A", "B", "MID"))
    subckt.add("RF_0", rf["device"], ("MID", "MID", "A", "MID"), w=rf["width"], l=rf["length"],
               **diffusion(rf["width"], 2, 0))
    subckt.add("RF_1", rf["device"], ("B", "MID", "MID", "MID"), w=rf["width"], l=rf["length"],
               **diffusion(rf["width"], 2, 1))
    return subckt


CELLS = {
    "dnw_mn": (dnw_mn_layout, dnw_mn_schematic),
    "mim_c12": (mim_c12_layout, mim_c12_schematic),
    "pseudo_rf": (pseudo_rf_layout, pseudo_rf_schematic),
}
