"""Netlist descriptions of the amplitude regulator's parts."""

from . import design
from .netlist import Subckt
from .schematics import add_chain, add_mim, add_mos, mirror, pseudo_resistor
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
    subckt.merge(pseudo_resistor("feed", sizes["FEED"]), "MF", {"A": "VDD18", "B": "RG", "MID": "FMID"})

    # START-UP
    add_mos(subckt, "MSL", sizes["lift"], "Y", "PB", "VDD18", "VDD18")
    add_mos(subckt, "MSS", sizes["sink"], "Y", "VSS", "VSS", "VSS")
    add_mim(subckt, "CSY", sizes["hold"], "Y", "VSS")
    add_mos(subckt, "MSK", sizes["kick"], "NB", "Y", "VDD18", "VDD18")
    add_mos(subckt, "MSP", sizes["precharge"], "RG", "Y", "VDD18", "VDD18")
    return subckt


def units(size, count):
    """size with count times its fingers, for mirrors of a bias unit."""
    return dict(size, fingers=size["fingers"] * count)


def xo_regulator(sizes=None):
    """The header with its replica servo, the amplitude detector, the power switch and the bias.

    The replica carries REFERENCE_UNITS of the bias, mirrored up onto VCTRL against the same
    units sunk from it, so VCTRL settles where the replica carries exactly that and the header
    passes its width ratio times it. Where no VCTRL can make the replica carry it (ss_cold),
    VCTRL falls to VSS and the header is fully on. Once XOUT's swing lifts the mean current of
    the detector's device on XOUT 2.5 times over the one on VH, DA falls and
    starves the reference sink, and BN's pull, a quarter of the replica's current, follows.
    """
    sizes = sizes or design.regulator()
    subckt = Subckt("xo_regulator", design.REGULATOR_PORTS)
    subckt.merge(bias(sizes["bias"]), "B", {"VDD18": "VDD18", "VSS": "VSS", "NB": "NB", "PB": "PB"})
    unit_n, unit_p = sizes["bias"]["N"], sizes["bias"]["P"]

    # POWER-GOOD AND SWITCH
    # Once the bias runs, a quarter of a bias unit charges PGD, so PG rises some milliseconds
    # later, after VDD18 has ramped, and the header sees VDD only then.
    good = sizes["good"]
    add_mos(subckt, "MGN1", good["n"], "PGB", "BY", "VSS", "VSS")
    add_mos(subckt, "MGP1", good["p"], "PGB", "BY", "VDD18", "VDD18")
    add_mos(subckt, "MGC", good["charge"], "PGD", "PB", "VDD18", "VDD18")
    add_mos(subckt, "MGR", good["n"], "PGD", "PGB", "VSS", "VSS")
    add_mim(subckt, "CG", good["delay"], "PGD", "VSS")
    add_mos(subckt, "MGN2", good["n"], "PGN", "PGD", "VSS", "VSS")
    add_mos(subckt, "MGP2", good["p"], "PGN", "PGD", "VDD18", "VDD18")
    add_mos(subckt, "MGN3", good["n"], "PG", "PGN", "VSS", "VSS")
    add_mos(subckt, "MGP3", good["p"], "PG", "PGN", "VDD18", "VDD18")
    add_mos(subckt, "MSW", sizes["switch"], "VDD", "PG", "VSW", "VSS")

    # XIN PRESET
    # PGS closes the XIN preset switch in xo_top from VDD18's ramp until a second delay after PG,
    # and MGDH holds DA at VDD18 as long, so the detector cannot throttle the header while VH and
    # BP are still rising.
    preset = sizes["preset"]
    add_mos(subckt, "MGIN", good["n"], "PGI", "PG", "VSS", "VSS")
    add_mos(subckt, "MGIP", good["p"], "PGI", "PG", "VDD18", "VDD18")
    add_mos(subckt, "MGEA", preset["charge"], "PGC", "PB", "VDD18", "VDD18")
    add_mos(subckt, "MGEB", preset["charge"], "PGE", "PB", "PGC", "VDD18")
    add_mos(subckt, "MGER", good["n"], "PGE", "PGI", "VSS", "VSS")
    add_mim(subckt, "CGE", preset["delay"], "PGE", "VSS")
    add_mos(subckt, "MGSN", good["n"], "PGS", "PGE", "VSS", "VSS")
    add_mos(subckt, "MGSP", good["p"], "PGS", "PGE", "VDD18", "VDD18")
    add_mos(subckt, "MGDH", preset["hold"], "DA", "PGE", "VDD18", "VDD18")

    # BN PULL
    # A quarter of the replica's current is mirrored onto BN from VDD18 against a tenth of a bias
    # unit, so BN falls to VSS once the header is throttled. The replica sits behind the switch,
    # so the pull is off until PG.
    add_mos(subckt, "MNS", sizes["bn_sense"], "BND", "RD", "VSS", "VSS")
    pull = sizes["bn_pull"]
    subckt.merge(mirror("bn_pull", pull, pull["fingers"] // 2, 1), "MNP",
                 {"IN": "BND", "OUT": "BN", "S": "VDD18", "B": "VDD18"})
    add_mos(subckt, "MNK", sizes["bn_sink"], "BN", "NB", "VSS", "VSS")

    # HEADER AND REPLICA
    add_mos(subckt, "MH", sizes["header"], "VCORE", "VCTRL", "VSW", "VDD")
    add_mos(subckt, "MHR", sizes["replica"], "RD", "VCTRL", "VSW", "VDD")

    # REPLICA SERVO
    # The reference sink's cascode is the detector's output, so a swing starves the reference and
    # the replica's mirrored current follows it down.
    servo = sizes["servo"]
    detector = sizes["detector"]
    add_mos(subckt, "MRD", servo["diode"], "RD", "RD", "VSS", "VSS")
    add_mos(subckt, "MRM", servo["diode"], "PD", "RD", "VSS", "VSS")
    add_mos(subckt, "MPD", servo["mirror"], "PD", "PD", "VDD18", "VDD18")
    add_mos(subckt, "MPM", servo["mirror"], "VCTRL", "PD", "VDD18", "VDD18")
    add_mos(subckt, "MRC", detector["starve"], "VCTRL", "DA", "RS", "VSS")
    add_mos(subckt, "MRS", units(unit_n, sizes["units"]), "RS", "NB", "VSS", "VSS")

    # AMPLITUDE DETECTOR
    inputs, outputs = detector["ratio"]
    add_mos(subckt, "MDA", detector["sense"], "DA", "XOUT", "VSS", "VSS")
    # The reference device sits on VH, the balance servo's VCORE/2, where XOUT's mean is held. A
    # pseudo-resistor filter from XOUT rectified the swing and stood 26 mV above XOUT's mean at tt.
    add_mos(subckt, "MDB", detector["sense"], "DB", "VH", "VSS", "VSS")
    add_mos(subckt, "MDC", dict(detector["mirror"], fingers=inputs), "DB", "DB", "VDD18", "VDD18")
    add_mos(subckt, "MDD", dict(detector["mirror"], fingers=outputs), "DA", "DB", "VDD18", "VDD18")
    add_mim(subckt, "CD", detector["integrator"], "DA", "VSS")
    return subckt
