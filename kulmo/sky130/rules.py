"""Design-rule values of sky130A in um, keyed by the kit's rule names.

The values are those of the periphery rules that the kit's KLayout deck and
Magic's full rule set enforce.
"""

GRID = 0.005
DBU = 0.001

RULES = {
    "nwell.1": 0.84,       # nwell width
    "nwell.2a": 1.27,      # nwell spacing
    "difftap.1": 0.15,     # diff or tap width
    "difftap.2": 0.42,     # transistor width (1.8 V devices)
    "difftap.3": 0.27,     # diff or tap spacing
    "difftap.8": 0.18,     # nwell enclosure of p+ diff
    "difftap.9": 0.34,     # n+ diff spacing to nwell
    "difftap.10": 0.18,    # nwell enclosure of n+ tap
    "difftap.11": 0.13,    # p+ tap spacing to nwell
    "lvtn.1a": 0.38,       # lvtn width
    "lvtn.2": 0.38,        # lvtn spacing
    "lvtn.4b": 0.18,       # lvtn enclosure of gate
    "poly.1a": 0.15,       # gate length
    "poly.2": 0.21,        # poly spacing
    "poly.4": 0.075,       # poly spacing to diff
    "poly.5": 0.055,       # poly spacing to tap
    "poly.7": 0.25,        # diff extension beyond gate
    "poly.8": 0.13,        # poly endcap beyond diff
    "licon.1": 0.17,       # licon size
    "licon.2": 0.17,       # licon spacing
    "licon.5a": 0.04,      # diff enclosure of licon
    "licon.5c": 0.06,      # diff enclosure of licon, one direction
    "licon.7": 0.12,       # tap enclosure of licon, one direction
    "licon.8": 0.05,       # poly enclosure of licon
    "licon.8a": 0.08,      # poly enclosure of licon, one direction
    "licon.9": 0.235,      # poly licon spacing to p+ diff (with psdm.5a)
    "licon.11": 0.055,     # diff licon spacing to gate
    "licon.14": 0.19,      # poly licon spacing to diff
    "licon.15": 0.10,      # npc enclosure of poly licon
    "npc.1": 0.27,         # npc width
    "nsd.5a": 0.125,       # nsdm enclosure of diff or tap
    "psd.5a": 0.125,       # psdm enclosure of diff or tap
    "nsdm.2": 0.38,        # implant width
    "li.1": 0.17,          # li width
    "li.3": 0.17,          # li spacing
    "li.5": 0.08,          # li enclosure of licon, one direction
    "li.6": 0.0561,        # li area, um2
    "ct.1": 0.17,          # mcon size
    "ct.2": 0.19,          # mcon spacing
    "m1.1": 0.14,          # met1 width
    "m1.2": 0.14,          # met1 spacing
    "m1.4": 0.03,          # met1 enclosure of mcon
    "m1.5": 0.06,          # met1 enclosure of mcon, one direction
    "m1.6": 0.083,         # met1 area, um2
    "via.1a": 0.15,        # via size
    "via.2": 0.17,         # via spacing
    "via.4a": 0.055,       # met1 enclosure of via
    "via.5a": 0.085,       # met1 enclosure of via, one direction
    "m2.1": 0.14,          # met2 width
    "m2.2": 0.14,          # met2 spacing
    "m2.4": 0.055,         # met2 enclosure of via
    "m2.5": 0.085,         # met2 enclosure of via, one direction
    "m3.1": 0.3,           # met3 width
    "m3.2": 0.3,           # met3 spacing
    "via3.1": 0.2,         # via3 size
    "via3.2": 0.2,         # via3 spacing
    "via3.4": 0.06,        # met3 enclosure of via3
    "via3.5": 0.09,        # met3 enclosure of via3 on two adjacent sides
    "m4.1": 0.3,           # met4 width
    "m4.2": 0.3,           # met4 spacing
    "m4.3": 0.065,         # met4 enclosure of via3
    "m4.4a": 0.24,         # met4 area, um2
    "m4.5ab": 0.4,         # met4 spacing to met4 wider than 3 um
    "capm.1": 1.0,         # capm width
    "capm.2a": 0.84,       # capm spacing
    "capm.2b": 1.2,        # bottom plate spacing to other met3 (capm.2b_a)
    "capm.3": 0.14,        # met3 enclosure of capm
    "capm.4": 0.14,        # capm enclosure of via3
    "capm.5": 0.14,        # capm spacing to via3
    "LU.2": 15.0,          # n+ diff distance to a p+ tap
    "LU.3": 15.0,          # p+ diff distance to an n+ tap
}


def um(name):
    return RULES[name]


def nm(name):
    """The rule in database units (1 nm)."""
    return round(RULES[name] / DBU)
