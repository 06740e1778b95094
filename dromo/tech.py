"""SKY130 layer numbers, rule values and device list used by the Dromo generators."""

# Layer numbers are the GDS numbers of the kit's Magic technology file
# ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, cifinput section).
# Rule values are the kit's periphery rules as coded in its two DRC decks,
# $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc and the drc section of
# the Magic technology file; the rule name is the one both decks print.

KIT = "sky130A"
GRID = 0.005

# LAYERS
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "sub_label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
}

# RULES (um)
RULES = {
    "dnwell.1": 3.0,        # dnwell width
    "dnwell.2": 6.3,        # dnwell spacing
    "nwell.1": 0.84,        # nwell width
    "nwell.2a": 1.27,       # nwell spacing
    "nwell.5a": 0.4,        # nwell overlap of dnwell outside its edge
    "nwell.5b": 1.03,       # nwell overlap of dnwell inside its edge (nwell.6 in the KLayout deck)
    "nwell.7": 4.5,         # dnwell spacing to an unrelated nwell
    "difftap.1": 0.15,      # diff and tap width
    "difftap.2": 0.42,      # transistor width
    "difftap.3": 0.27,      # diff and tap spacing
    "difftap.8": 0.18,      # nwell enclosure of p+ diff
    "difftap.9": 0.34,      # n+ diff spacing to nwell
    "difftap.10": 0.18,     # nwell enclosure of n-tap
    "difftap.11": 0.13,     # p-tap spacing to nwell
    "poly.1a": 0.15,        # poly width
    "poly.2": 0.21,         # poly spacing
    "poly.4": 0.075,        # poly spacing to diff
    "poly.7": 0.25,         # diff extension past the gate
    "poly.8": 0.13,         # poly extension past diff (endcap)
    "licon.1": 0.17,        # licon size
    "licon.2": 0.17,        # licon spacing
    "licon.5a": 0.04,       # diff enclosure of licon
    "licon.5c": 0.06,       # diff enclosure of licon, one pair of sides
    "licon.7": 0.12,        # tap enclosure of licon, one pair of sides
    "licon.8": 0.05,        # poly enclosure of licon
    "licon.8a": 0.08,       # poly enclosure of licon, one pair of sides
    "licon.11": 0.055,      # licon on diff spacing to gate
    "licon.14": 0.19,       # licon on poly spacing to diff
    "licon.9": 0.235,       # licon on poly spacing to p+ diff (Magic's licon.9 + psdm.5a)
    "licon.15": 0.1,        # npc enclosure of licon on poly
    "npc.1": 0.27,          # npc width
    "li.1": 0.17,           # li width
    "li.3": 0.17,           # li spacing
    "li.5": 0.08,           # li enclosure of licon, one pair of sides
    "li.6": 0.0561,         # li area (um2)
    "ct.1": 0.17,           # mcon size
    "ct.2": 0.19,           # mcon spacing
    "m1.1": 0.14,           # met1 width
    "m1.2": 0.14,           # met1 spacing
    "m1.4": 0.03,           # met1 enclosure of mcon
    "m1.5": 0.06,           # met1 enclosure of mcon, one pair of sides
    "m1.6": 0.083,          # met1 area (um2)
    "via.1a": 0.15,         # via1 size
    "via.2": 0.17,          # via1 spacing
    "via.4a": 0.055,        # met1 enclosure of via1
    "via.5a": 0.085,        # met1 enclosure of via1, one pair of sides
    "m2.1": 0.14,           # met2 width
    "m2.2": 0.14,           # met2 spacing
    "m2.4": 0.055,          # met2 enclosure of via1
    "m2.5": 0.085,          # met2 enclosure of via1, one pair of sides
    "m2.6": 0.0676,         # met2 area (um2)
    "via2.1a": 0.2,         # via2 size
    "via2.2": 0.2,          # via2 spacing
    "via2.4": 0.04,         # met2 enclosure of via2
    "via2.5": 0.085,        # met2 enclosure of via2, one pair of sides
    "m3.1": 0.3,            # met3 width
    "m3.2": 0.3,            # met3 spacing
    "m3.4": 0.065,          # met3 enclosure of via2
    "m3.6": 0.24,           # met3 area (um2)
    "via3.1": 0.2,          # via3 size
    "via3.2": 0.2,          # via3 spacing
    "via3.4": 0.06,         # met3 enclosure of via3
    "via3.5": 0.09,         # met3 enclosure of via3, one pair of sides
    "m4.1": 0.3,            # met4 width
    "m4.2": 0.3,            # met4 spacing
    "m4.3": 0.065,          # met4 enclosure of via3
    "m4.4a": 0.24,          # met4 area (um2)
    "m4.5b": 0.4,           # spacing of met4 wider than 3 um to other met4 (m4.5ab in the KLayout deck)
    "nsd.1": 0.38,          # nsdm and psdm width
    "nsd.2": 0.38,          # nsdm and psdm spacing
    "nsd.5a": 0.125,        # implant enclosure of diff and tap
    "lvtn.1a": 0.38,        # lvtn width
    "lvtn.2": 0.38,         # lvtn spacing
    "lvtn.4b": 0.18,        # lvtn enclosure of gate
    "capm.1": 1.0,          # capm width
    "capm.2a": 0.84,        # capm spacing
    "capm.2b": 1.2,         # bottom-plate met3 spacing to other met3
    "capm.3": 0.14,         # met3 enclosure of capm
    "capm.4": 0.14,         # capm enclosure of via3
    "capm.5": 0.14,         # capm spacing to via3 outside it
    "capm.8": 0.14,         # via2 spacing to capm (Magic codes 0.1 from its via2 contact)
    "capm.11": 0.5,         # capm spacing to unrelated met3
    "LU.2.1": 15.0,         # n-diff distance to a p-tap in deep nwell (Magic only)
    "LU.3": 15.0,           # p-diff distance to an n-tap (Magic only)
}

# DEVICES
# The transistors that the oscillator uses; lengths below LENGTH_MIN are refused by the
# project, widths below the kit's model bins by ngspice. The lvt devices carry the 0.3 V
# domain. The standard-threshold ones only switch on VDD18, where an lvt device held off
# still leaks nanoamperes at ff_hot.
DEVICES = {
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}
WIDTH_MIN = 0.42
LENGTH_MIN = 0.35


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


# SOURCE AND DRAIN REGIONS
# licon to gate, licon, licon to gate: the diffusion between two fingers
SD_INNER = snap(2 * RULES["licon.11"] + RULES["licon.1"])
# licon to gate, licon, diff enclosure of licon: the diffusion at each end
SD_OUTER = snap(RULES["licon.11"] + RULES["licon.1"] + RULES["licon.5c"])
