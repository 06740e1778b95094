"""The primitives as cells of their own, at the sizes that the blocks use; xo_core draws MN, Rf and C1, C2 from here."""

from . import chain, design, matched, schematics
from .guard import guard_rings
from .mim import mim_array
from .primitives import label_pins, pseudo_resistor
from .tiles import nmos_dnw_tile, nmos_tile

# CIN AND COUT
# COUT at tt is 10.87 pF (doc/study.md), 44 units of 248.6 fF.
LOAD = {"device": "cap_mim_m3_1", "width": 11.0, "length": 11.0, "units": 44}
LOAD_ROWS, LOAD_COLUMNS = 4, 11


def expect(size, device):
    if size.get("device") != device:
        raise ValueError(f"device {size.get('device')!r} cannot be drawn by this generator, which draws {device}")
    return size


def dnw_mn(name="dnw_mn"):
    size = expect(design.MN, "nfet_01v8_lvt")
    return label_pins(nmos_dnw_tile(name, size["width"], size["length"], size["fingers"], rows=size["rows"]))


def mim_c12(name="mim_c12"):
    size = expect(design.C1, "cap_mim_m3_1")
    return mim_array(name, 4, 4, ["1221", "2112", "2112", "1221"], size["width"], size["length"],
                     {"1": "BP", "2": "BN"}, "FB")


def mim_load():
    size = expect(LOAD, "cap_mim_m3_1")
    if LOAD_ROWS * LOAD_COLUMNS != size["units"]:
        raise ValueError(f"{LOAD_ROWS} x {LOAD_COLUMNS} units do not make {size['units']}")
    return mim_array("mim_load", LOAD_ROWS, LOAD_COLUMNS, ["a" * LOAD_COLUMNS] * LOAD_ROWS,
                     size["width"], size["length"], {"a": "XOUT"}, "VSS")


def pseudo_rf(name="pseudo_rf"):
    size = expect(design.RF, "pfet_01v8_lvt")
    return label_pins(pseudo_resistor(name, size["width"], size["length"]))


def guard_nfet():
    size = expect(design.MFN, "nfet_01v8_lvt")
    tile = nmos_tile("guard_nfet_m", size["width"], size["length"], size["fingers"])
    device = guard_rings("guard_nfet", tile, [("n", "NWG"), ("p", "SUB")], bridge=("B", "SUB"))
    return label_pins(device, ["D", "G", "S", "SUB", "NWG"])


# MATCHED ROWS
# The balance servo's input pair of xo_top, two fingers a unit.
SERVO_PAIR = {**{key: design.BALANCE["pair"][key] for key in ("device", "width", "length")},
              "units": design.BALANCE["pair"]["fingers"] // 2}
# an NB mirror of one unit of the beta-multiplier's diode side into four
BIAS_N = {"device": design.BIAS_N["device"], "width": design.BIAS_N["width"], "length": design.BIAS_N["length"],
          "units": design.BIAS_N["fingers"] // 2, "ratio": 4}
# the beta-multiplier's pFET mirror, each side of design.BIAS_P in two units, so the row is symmetric
BIAS_P = {"device": design.BIAS_P["device"], "width": design.BIAS_P["width"], "length": design.BIAS_P["length"],
          "units": design.BIAS_P["fingers"] // 2, "ratio": 1}


def pair_servo():
    size = SERVO_PAIR
    return label_pins(matched.pair("pair_servo", size["device"], size["width"], size["length"], size["units"]))


def mirror_bias(name, size):
    return label_pins(matched.mirror(name, size["device"], size["width"], size["length"], size["units"],
                                     size["ratio"]))


# BIAS RESISTOR
# The beta-multiplier's resistor, about 50 Mohm with its gates at VDD18. Four devices a row keep the cell near square.
CHAIN_BIAS = design.BIAS_R


def chain_bias():
    size = CHAIN_BIAS
    return label_pins(chain.triode_chain("chain_bias", size["device"], size["width"], size["length"],
                                         size["count"], size["per_row"]))


# name: (layout, schematic)
CELLS = {
    "dnw_mn": (dnw_mn, lambda: schematics.dnw_nmos("dnw_mn", design.MN)),
    "mim_c12": (mim_c12, lambda: schematics.mim("mim_c12", {"BP": design.C1, "BN": design.C2}, "FB")),
    "mim_load": (mim_load, lambda: schematics.mim("mim_load", {"XOUT": LOAD}, "VSS")),
    "pseudo_rf": (pseudo_rf, lambda: schematics.pseudo_resistor("pseudo_rf", design.RF)),
    "guard_nfet": (guard_nfet, lambda: schematics.guard_nmos("guard_nfet", design.MFN)),
    "pair_servo": (pair_servo, lambda: schematics.pair("pair_servo", SERVO_PAIR, SERVO_PAIR["units"])),
    "mirror_bias_n": (lambda: mirror_bias("mirror_bias_n", BIAS_N),
                      lambda: schematics.mirror("mirror_bias_n", BIAS_N, BIAS_N["units"], BIAS_N["ratio"])),
    "mirror_bias_p": (lambda: mirror_bias("mirror_bias_p", BIAS_P),
                      lambda: schematics.mirror("mirror_bias_p", BIAS_P, BIAS_P["units"], BIAS_P["ratio"])),
    "chain_bias": (chain_bias, lambda: schematics.triode_chain("chain_bias", CHAIN_BIAS)),
}
