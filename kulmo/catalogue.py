"""The primitive cells that are built and signed off."""

import klayout.db as kdb

from kulmo.primitives.mos import mos_unit
from kulmo.primitives.ring import guard_ring
from kulmo.primitives.stitch import tap_stitching
from kulmo.sky130.rules import DBU

MOS_UNITS = {
    "nmos_a": ("nfet_01v8", 1.0, 0.15, 2, 1),
    "nmos_b": ("nfet_01v8", 2.0, 0.5, 4, 1),
    "nmos_c": ("nfet_01v8", 5.0, 1.0, 8, 2),
    "pmos_a": ("pfet_01v8", 1.0, 0.15, 2, 1),
    "pmos_b": ("pfet_01v8", 3.0, 0.5, 4, 1),
    "pmos_c": ("pfet_01v8", 4.0, 1.0, 6, 2),
    "nlvt_a": ("nfet_01v8_lvt", 0.42, 0.15, 1, 1),
    "nlvt_b": ("nfet_01v8_lvt", 1.0, 0.15, 4, 1),
    "nlvt_c": ("nfet_01v8_lvt", 2.0, 0.5, 3, 2),
}

RINGS = {
    "ring_nmos": ("p", ("nfet_01v8", 1.0, 0.15, 2, 1)),
    "ring_pmos": ("n", ("pfet_01v8", 2.0, 0.5, 4, 1)),
    "ring_nlvt": ("p", ("nfet_01v8_lvt", 4.0, 0.15, 6, 2)),
}

# rows of pfet units, bottom first; taps_c is tall enough to need tap rows inside
STITCHES = {
    "taps_a": [[("pfet_01v8", 1.0, 0.15, 2, 1)] * 2],
    "taps_b": [[("pfet_01v8", 2.0, 0.5, 4, 1)] * 2] * 2,
    "taps_c": [[("pfet_01v8", 5.0, 1.0, 4, 1)] * 2] * 4,
}

CELLS = list(MOS_UNITS) + list(RINGS) + list(STITCHES)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


def build(name):
    """The built top cell of one catalogue entry, in a layout of its own."""
    layout = new_layout()
    if name in MOS_UNITS:
        return mos_unit(layout, name, *MOS_UNITS[name])
    if name in RINGS:
        kind, unit = RINGS[name]
        inner = mos_unit(layout, f"{name}_unit", *unit, tap=False)
        return guard_ring(layout, name, inner, kind)
    if name in STITCHES:
        units = {}
        rows = []
        for row in STITCHES[name]:
            for unit in row:
                if unit not in units:
                    units[unit] = mos_unit(layout, f"{name}_unit{len(units)}", *unit, tap=False)
            rows.append([units[unit] for unit in row])
        return tap_stitching(layout, name, rows)
    raise ValueError(f"cell = {name!r} is not in the catalogue")
