"""Sizes of xo_core, shared by its schematic and its layout; doc/study.md gives the reasons."""

# XO_CORE
# width is per finger; the device's total width is width times fingers
MN = {"device": "nfet_01v8_lvt", "width": 10.0, "length": 1.25, "fingers": 220, "rows": 4}
MP = {"device": "pfet_01v8_lvt", "width": 10.0, "length": 0.35, "fingers": 90, "rows": 3}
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


# XO_REGULATOR
# The header is sized for the ss_cold core's 31 nA at 5 mV of drop; its replica is one finger of
# the same device, so the header passes 144 times the replica current when the core can take it.
HEADER = {"device": "pfet_01v8_lvt", "width": 2.5, "length": 0.35, "fingers": 144, "rows": 4}
REPLICA = {"device": "pfet_01v8_lvt", "width": 2.5, "length": 0.35, "fingers": 1}
REFERENCE_UNITS = 4   # units of BIAS_N that the replica must carry
# The pFET mirrors on VDD18 are one unit of the bias's own pFET each, for the reason given there.
SERVO = {
    "diode": {"device": "nfet_01v8_lvt", "width": 5.0, "length": 1.0, "fingers": 4},
    "mirror": BIAS_P,
}
# VDD reaches the header, the replica and the BN pull through a standard-threshold nFET that
# the VDD18 power-good turns on; with VDD18 absent its gate is at 0 and it leaks 3 pA/um at ff_hot.
SWITCH = {"device": "nfet_01v8", "width": 5.0, "length": 0.5, "fingers": 2}
GOOD = {
    "n": {"device": "nfet_01v8", "width": 0.42, "length": 4.0, "fingers": 1},
    "p": {"device": "pfet_01v8", "width": 0.42, "length": 4.0, "fingers": 1},
    "charge": {"device": "pfet_01v8_lvt", "width": 0.42, "length": 20.0, "fingers": 1},
    "delay": {"device": "cap_mim_m3_1", "width": 11.0, "length": 11.0, "units": 8},
}
# The XIN preset's delay repeats the power-good's at half its current and twice its capacitor:
# an eighth of a bias unit from two quarter-unit devices in series charges 16 MIM units.
PRESET = {
    "charge": GOOD["charge"],
    "delay": {"device": "cap_mim_m3_1", "width": 11.0, "length": 11.0, "units": 16},
    "hold": {"device": "pfet_01v8", "width": 0.42, "length": 4.0, "fingers": 1},   # DA to VDD18 until then
}
DETECTOR = {
    "sense": {"device": "nfet_01v8_lvt", "width": 10.0, "length": 1.0, "fingers": 1},
    "mirror": {"device": "pfet_01v8_lvt", "width": 0.42, "length": 20.0},
    "ratio": (2, 5),   # the mirror's input and output fingers; the loop holds mean I(XOUT side) at 2.5 times the DC side
    # DA starves the replica's reference sink, so a throttled header draws less from VDD18, not more
    "starve": {"device": "nfet_01v8_lvt", "width": 2.0, "length": 1.0, "fingers": 1},
    # DA integrates the detector's current; without it DA and the header followed each cycle's
    # swing and held a period-2 state at tt and ss_cold
    "integrator": {"device": "cap_mim_m3_1", "width": 11.0, "length": 11.0, "units": 16},
}
# BN is pulled up from VDD18 by a quarter of the replica's current, so the pull follows the header's
# throttle, and a tenth of a bias unit sinks it, which takes BN to VSS once the replica carries
# less than 0.4 bias units. A current pull from VDD18 lets BN rise to where the p-well's junction
# takes it, above VDD at ss_cold; a pFET mirror on VDD passed only 0.09 nA there.
BN_PULL = {"device": "pfet_01v8_lvt", "width": 0.42, "length": 20.0, "fingers": 4}
BN_SENSE = {"device": "nfet_01v8_lvt", "width": 5.0, "length": 1.0, "fingers": 1}
BN_SINK = {"device": "nfet_01v8_lvt", "width": 0.42, "length": 4.0, "fingers": 1}
REGULATOR_PORTS = ("VDD", "VDD18", "VSS", "VCORE", "XOUT", "BN", "VCTRL", "VH", "NB", "PB", "PG", "PGS")


def regulator():
    return {"bias": bias(), "header": HEADER, "replica": REPLICA, "units": REFERENCE_UNITS, "servo": SERVO,
            "switch": SWITCH, "good": GOOD, "preset": PRESET, "detector": DETECTOR,
            "bn_pull": BN_PULL, "bn_sense": BN_SENSE, "bn_sink": BN_SINK}


# BULK NETWORK OF XO_TOP
# The balance servo is one transconductance stage onto BP, whose only high-impedance node is BP
# itself, so it saturates at a rail with no inner node to wind up. Its pair has 140 um2 a side and
# is standard-threshold because an lvt pFET at ff_hot lifts its source only 8 mV above its inputs
# at a nanoampere, which leaves it in triode.
BALANCE = {
    "pair": {"device": "pfet_01v8", "width": 5.0, "length": 7.0, "fingers": 4},
    # standard-threshold and long, since an lvt nFET's current rises 22 % from 0.3 to 1.1 V of Vds
    "load": {"device": "nfet_01v8", "width": 2.0, "length": 20.0, "fingers": 4},
    "tail_units": 1,   # units of BIAS_P
    "up": {"device": "pfet_01v8_lvt", "width": 0.42, "length": 20.0, "fingers": 2},
    # VCORE/2 from two equal diodes; 160 um2 each keeps the trip point's 3-sigma error near 3 mV at tt,
    # and W/L of 1.6 a finger settles VH in milliseconds at ss_cold, where 2/20 took 70 ms
    "half": {"device": "pfet_01v8_lvt", "width": 8.0, "length": 5.0, "fingers": 4},
}
# XIN PRESET
# The switch ties XIN to XOUT until the preset's delay after PG has run out.
PRESET_SWITCH = {"device": "nfet_01v8", "width": 0.42, "length": 1.0, "fingers": 1}
CIN = {"device": "cap_mim_m3_1", "width": 11.0, "length": 11.0, "units": 15}
COUT = {"device": "cap_mim_m3_1", "width": 11.0, "length": 11.0, "units": 39}
TOP_PORTS = ("XIN", "XOUT", "VDD", "VDD18", "VSS")
