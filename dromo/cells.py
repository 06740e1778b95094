"""The primitives as cells of their own, at the sizes that the blocks use."""

from . import design, schematics
from .mim import mim_array
from .primitives import label_pins, pseudo_resistor
from .tiles import nmos_dnw_tile


def dnw_mn():
    size = design.MN
    return label_pins(nmos_dnw_tile("dnw_mn", size["width"], size["length"], size["fingers"], rows=size["rows"]))


def mim_c12():
    return mim_array("mim_c12", 4, 4, ["1221", "2112", "2112", "1221"], design.C1["width"], design.C1["length"],
                     {"1": "BP", "2": "BN"}, "FB")


def pseudo_rf():
    return label_pins(pseudo_resistor("pseudo_rf", design.RF["width"], design.RF["length"]))


# name: (layout, schematic)
CELLS = {
    "dnw_mn": (dnw_mn, lambda: schematics.dnw_nmos("dnw_mn", design.MN)),
    "mim_c12": (mim_c12, lambda: schematics.mim_pair("mim_c12", design.C1, design.C2, ("BP", "BN"), "FB")),
    "pseudo_rf": (pseudo_rf, lambda: schematics.pseudo_resistor("pseudo_rf", design.RF)),
}
