import klayout.db as kdb
import pytest

from kulmo.catalogue import build
from kulmo.primitives.mos import mos_unit
from kulmo.primitives.stitch import tap_stitching
from kulmo.sky130 import layers
from kulmo.sky130.rules import nm


def unit(layout, name, w=1.0):
    return mos_unit(layout, name, "pfet_01v8", w, 0.15, 2, 1, tap=False)


def refused(layout, rows, **change):
    before = layout.cells()
    with pytest.raises(ValueError) as error:
        tap_stitching(layout, "taps", rows, **change)
    assert layout.cells() == before
    return str(error.value)


def test_empty_rows(layout):
    assert "rows = []" in refused(layout, [])
    assert "rows = [[]]" in refused(layout, [[]])


def test_spacing_just_under_rule(layout):
    message = refused(layout, [[unit(layout, "u")]], spacing=0.265)
    assert "spacing = 0.265" in message and "difftap.3" in message


def test_body_not_a_pin(layout):
    assert "body = 'vdd'" in refused(layout, [[unit(layout, "u")]], body="vdd")


def test_unit_taller_than_tap_distance(layout):
    assert "LU.3" in refused(layout, [[unit(layout, "u", w=15.0)]])


def regions(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def worst_distance(cell):
    """Greatest distance in nm from a p+ diffusion corner to the nearest tap row."""
    taps = regions(cell, layers.TAP)
    worst = 0
    for polygon in regions(cell, layers.DIFF).each():
        for point in polygon.each_point_hull():
            nearest = min(max(tap.bbox().bottom - point.y, point.y - tap.bbox().top, 0)
                          for tap in taps.each())
            worst = max(worst, nearest)
    return worst


def test_tall_stitching_needs_inner_tap_rows():
    built = build("taps_c")
    assert built.params["taps"] >= 3
    assert worst_distance(built.cell) <= nm("LU.3")


def test_well_is_one_piece_over_every_tap():
    built = build("taps_b")
    well = regions(built.cell, layers.NWELL)
    assert well.count() == 1
    assert (regions(built.cell, layers.TAP) - well).is_empty()
    assert (regions(built.cell, layers.DIFF) - well).is_empty()


def test_units_get_their_own_pins():
    built = build("taps_a")
    assert built.pins == ("u0_d", "u0_g", "u0_s", "u1_d", "u1_g", "u1_s", "b")
    assert "X1 u1_d u1_g u1_s b taps_a_unit0" in built.netlist
