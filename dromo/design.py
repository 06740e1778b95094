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


# XO_BIAS
# The beta-multiplier on VDD18. BIAS_N is the diode side; the other side has BIAS_K times its
# fingers and the resistor in its source. The pFET mirror is long and narrow because a 2/4 um
# lvt pFET carrying a nanoampere at ff_hot sits at 24 mV of gate drive, in its leakage.
BIAS_P = {"device": "pfet_01v8_lvt", "width": 0.42, "length": 20.0, "fingers": 4}
BIAS_N = {"device": "nfet_01v8_lvt", "width": 2.0, "length": 4.0, "fingers": 2}
BIAS_K = 4
BIAS_R = {"device": "nfet_01v8_lvt", "width": 0.42, "length": 20.0, "count": 300, "per_row": 4}
BIAS_FEED = {"device": "pfet_01v8_lvt", "width": 0.42, "length": 1.0}   # pseudo-resistor from VDD18 to the resistor's gate
BIAS_START = {
    "lift": {"device": "pfet_01v8_lvt", "width": 0.42, "length": 20.0, "fingers": 1},
    "sink": {"device": "nfet_01v8", "width": 0.42, "length": 4.0, "fingers": 1},
    "hold": {"device": "cap_mim_m3_1", "width": 5.0, "length": 5.0, "units": 1},
    "kick": {"device": "pfet_01v8", "width": 0.42, "length": 1.0, "fingers": 1},
    "precharge": {"device": "pfet_01v8", "width": 0.42, "length": 0.5, "fingers": 1},
}
BIAS_PORTS = ("VDD18", "VSS", "NB", "PB")


def bias():
    return {"P": BIAS_P, "N": BIAS_N, "K": BIAS_K, "R": BIAS_R, "FEED": BIAS_FEED, **BIAS_START}
