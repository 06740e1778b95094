"""The primitives as cells of their own, at the sizes that the blocks use."""

from . import design, schematics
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


def dnw_mn():
    size = expect(design.MN, "nfet_01v8_lvt")
    return label_pins(nmos_dnw_tile("dnw_mn", size["width"], size["length"], size["fingers"], rows=size["rows"]))


def mim_c12():
    size = expect(design.C1, "cap_mim_m3_1")
    return mim_array("mim_c12", 4, 4, ["1221", "2112", "2112", "1221"], size["width"], size["length"],
                     {"1": "BP", "2": "BN"}, "FB")


def mim_load():
    size = expect(LOAD, "cap_mim_m3_1")
    if LOAD_ROWS * LOAD_COLUMNS != size["units"]:
        raise ValueError(f"{LOAD_ROWS} x {LOAD_COLUMNS} units do not make {size['units']}")
    return mim_array("mim_load", LOAD_ROWS, LOAD_COLUMNS, ["a" * LOAD_COLUMNS] * LOAD_ROWS,
                     size["width"], size["length"], {"a": "XOUT"}, "VSS")


def pseudo_rf():
    size = expect(design.RF, "pfet_01v8_lvt")
    return label_pins(pseudo_resistor("pseudo_rf", size["width"], size["length"]))


def guard_nfet():
    size = expect(design.MFN, "nfet_01v8_lvt")
    tile = nmos_tile("guard_nfet_m", size["width"], size["length"], size["fingers"])
    device = guard_rings("guard_nfet", tile, [("n", "NWG"), ("p", "SUB")], bridge=("B", "SUB"))
    return label_pins(device, ["D", "G", "S", "SUB", "NWG"])


# name: (layout, schematic)
CELLS = {
    "dnw_mn": (dnw_mn, lambda: schematics.dnw_nmos("dnw_mn", design.MN)),
    "mim_c12": (mim_c12, lambda: schematics.mim("mim_c12", {"BP": design.C1, "BN": design.C2}, "FB")),
    "mim_load": (mim_load, lambda: schematics.mim("mim_load", {"XOUT": LOAD}, "VSS")),
    "pseudo_rf": (pseudo_rf, lambda: schematics.pseudo_resistor("pseudo_rf", design.RF)),
    "guard_nfet": (guard_nfet, lambda: schematics.guard_nmos("guard_nfet", design.MFN)),
}
