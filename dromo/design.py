"""Sizes of xo_core, shared by its schematic and its layout; doc/study.md gives the reasons."""

# XO_CORE
# width is per finger; the device's total width is width times fingers
MN = {"device": "nfet_01v8_lvt", "width": 10.0, "length": 1.25, "fingers": 220, "rows": 4}
MP = {"device": "pfet_01v8_lvt", "width": 10.0, "length": 0.35, "fingers": 30, "rows": 1}
MFN = {"device": "nfet_01v8_lvt", "width": 4.2, "length": 0.5, "fingers": 2}
MFP = {"device": "pfet_01v8_lvt", "width": 0.42, "length": 0.5, "fingers": 1}
RF = {"device": "pfet_01v8_lvt", "width": 0.42, "length": 1.0}   # each of the two series devices
C1 = {"device": "cap_mim_m3_1", "width": 11.0, "length": 11.0, "units": 8}
C2 = {"device": "cap_mim_m3_1", "width": 11.0, "length": 11.0, "units": 8}

PORTS = ("XIN", "XOUT", "VCORE", "VDD", "VSS", "BP", "BN")


def core():
    """The sizes of xo_core by device name, for generators that take them as one argument."""
    return {"MN": MN, "MP": MP, "MFN": MFN, "MFP": MFP, "RF": RF, "C1": C1, "C2": C2}
