import klayout.db as kdb
import pytest

from kulmo.catalogue import build
from kulmo.primitives.mos import mos_unit
from kulmo.primitives.stitch import tap_stitching
from kulmo.sky130 import layers
from tests.shapes import REACH, beyond_reach, region, tap_contacts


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


def test_tall_stitching_needs_inner_tap_rows():
    built = build("taps_c")
    assert built.params["taps"] >= 3
    assert beyond_reach(built.cell).is_empty()


def test_well_is_one_piece_over_every_tap():
    built = build("taps_b")
    well = region(built.cell, layers.NWELL)
    assert well.count() == 1
    assert (region(built.cell, layers.TAP) - well).is_empty()
    assert (region(built.cell, layers.DIFF) - well).is_empty()


def test_units_get_their_own_pins():
    built = build("taps_a")
    assert built.pins == ("u0_d", "u0_g", "u0_s", "u1_d", "u1_g", "u1_s", "b")
    assert "X1 u1_d u1_g u1_s b taps_a_unit0" in built.netlist


def two_rows(layout, w):
    small = unit(layout, "small")
    tall = unit(layout, "tall", w=w)
    return tap_stitching(layout, "taps", [[small], [tall]])


def test_second_row_just_within_reach_of_the_bottom_tap_row(layout):
    built = two_rows(layout, 11.33)
    assert built.params["taps"] == 2
    contacts = sorted(tap_contacts(built.cell).each(), key=lambda polygon: polygon.bbox().bottom)
    lowest = kdb.Region(contacts[0])
    diffusion = region(built.cell, layers.DIFF)
    assert (diffusion - lowest.sized(REACH)).is_empty()
    assert not (diffusion - lowest.sized(REACH - 10)).is_empty()


def test_second_row_one_step_taller_gets_an_inner_tap_row(layout):
    built = two_rows(layout, 11.335)
    assert built.params["taps"] == 3
    assert beyond_reach(built.cell).is_empty()
