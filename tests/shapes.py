import klayout.db as kdb

from kulmo.sky130 import layers

# Magic grows a tap's licons in steps that add up to 14.915 um (17 x 0.84 + 0.635)
REACH = 14915


def region(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def tap_contacts(cell):
    return region(cell, layers.TAP) & region(cell, layers.LICON)


def beyond_reach(cell, reach=REACH):
    """Diffusion further than reach from every tap licon, measured as Magic grows it."""
    return region(cell, layers.DIFF) - tap_contacts(cell).sized(reach)
