"""The primitives as cells of their own, at the sizes that the blocks use."""

from . import design, matched, schematics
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


# MATCHED ROWS
# The balance servo's input pair has 140 um2 a side, for a 3-sigma offset of 5 mV.
SERVO_PAIR = {"device": "pfet_01v8_lvt", "width": 5.0, "length": 7.0, "units": 2}
BIAS_N = {"device": "nfet_01v8_lvt", "width": 2.0, "length": 4.0, "units": 1, "ratio": 4}
BIAS_P = {"device": "pfet_01v8_lvt", "width": 2.0, "length": 4.0, "units": 1, "ratio": 1}


def pair_servo():
    size = SERVO_PAIR
    return label_pins(matched.pair("pair_servo", size["device"], size["width"], size["length"], size["units"]))


def mirror_bias(name, size):
    return label_pins(matched.mirror(name, size["device"], size["width"], size["length"], size["units"],
                                     size["ratio"]))


# name: (layout, schematic)
CELLS = {
    "dnw_mn": (dnw_mn, lambda: schematics.dnw_nmos("dnw_mn", design.MN)),
    "mim_c12": (mim_c12, lambda: schematics.mim_pair("mim_c12", design.C1, design.C2, ("BP", "BN"), "FB")),
    "pseudo_rf": (pseudo_rf, lambda: schematics.pseudo_resistor("pseudo_rf", design.RF)),
    "pair_servo": (pair_servo, lambda: schematics.pair("pair_servo", SERVO_PAIR, SERVO_PAIR["units"])),
    "mirror_bias_n": (lambda: mirror_bias("mirror_bias_n", BIAS_N),
                      lambda: schematics.mirror("mirror_bias_n", BIAS_N, BIAS_N["units"], BIAS_N["ratio"])),
    "mirror_bias_p": (lambda: mirror_bias("mirror_bias_p", BIAS_P),
                      lambda: schematics.mirror("mirror_bias_p", BIAS_P, BIAS_P["units"], BIAS_P["ratio"])),
}
