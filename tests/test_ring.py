import klayout.db as kdb
import pytest

from kulmo.primitives.mos import mos_unit
from kulmo.primitives.ring import guard_ring
from kulmo.sky130 import layers
from tests.shapes import beyond_reach


@pytest.fixture
def inner(layout):
    return mos_unit(layout, "inner", "nfet_01v8", 1.0, 0.15, 2, 1, tap=False)


def refused(layout, inner, **change):
    before = layout.cells()
    with pytest.raises(ValueError) as error:
        guard_ring(layout, "ring", inner, **{"kind": "p", **change})
    assert layout.cells() == before
    return str(error.value)


def test_clearance_just_under_rule(layout, inner):
    message = refused(layout, inner, clearance=0.265)
    assert "clearance = 0.265" in message and "difftap.3" in message


def test_width_off_grid(layout, inner):
    assert "width = 0.293" in refused(layout, inner, width=0.293)


def test_width_just_under_contact(layout, inner):
    assert "width = 0.285" in refused(layout, inner, width=0.285)


def test_unknown_kind(layout, inner):
    assert "kind = 'nokit'" in refused(layout, inner, kind="nokit")


def test_body_not_a_pin(layout, inner):
    assert "body = 'vss'" in refused(layout, inner, body="vss")


def merged(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_closed_and_encloses_the_unit(layout, kind):
    device = "nfet_01v8" if kind == "p" else "pfet_01v8"
    inner = mos_unit(layout, "inner", device, 1.0, 0.15, 2, 1, tap=False)
    ring = guard_ring(layout, "ring", inner, kind)
    tap = merged(ring.cell, layers.TAP)
    assert tap.count() == 1
    assert tap[0].holes() == 1
    hole = kdb.Region(kdb.Polygon(list(tap[0].each_point_hull()))) - tap
    assert (kdb.Region(inner.cell.bbox()) - hole).is_empty()
    met1 = merged(ring.cell, layers.MET1) & kdb.Region(tap.bbox())
    assert (tap - met1).is_empty()
    well = merged(ring.cell, layers.NWELL)
    if kind == "n":
        assert (tap - well).is_empty()
    else:
        assert well.is_empty()


def test_ring_labels_inner_ports_and_body(layout, inner):
    ring = guard_ring(layout, "ring", inner, "p")
    texts = ring.cell.shapes(layout.layer(*layers.TEXT["met1"]))
    assert sorted(shape.text.string for shape in texts.each()) == ["b", "d", "g", "s"]
    assert ring.pins == ("d", "g", "s", "b")
    assert "X0 d g s b inner" in ring.netlist
    assert ".subckt inner d g s b" in ring.netlist


def test_widest_inner_unit_the_ring_reaches(layout):
    inner = mos_unit(layout, "inner", "nfet_01v8", 27.715, 0.5, 60, 1, tap=False)
    ring = guard_ring(layout, "ring", inner, "p")
    assert beyond_reach(ring.cell).is_empty()
    assert not beyond_reach(ring.cell, 14905).is_empty()


def test_inner_unit_one_step_beyond_the_ring_reach(layout):
    inner = mos_unit(layout, "inner", "nfet_01v8", 27.72, 0.5, 60, 1, tap=False)
    message = refused(layout, inner)
    assert "inner = 'inner'" in message and "LU.2" in message


def test_pfet_beyond_the_n_ring_reach(layout):
    inner = mos_unit(layout, "inner", "pfet_01v8", 27.72, 0.5, 60, 1, tap=False)
    assert "LU.3" in refused(layout, inner, kind="n")


@pytest.mark.parametrize("width", [0.29, 0.295, 0.685])
def test_contact_li_is_one_closed_band(layout, inner, width):
    ring = guard_ring(layout, "ring", inner, "p", width=width)
    li = kdb.Region(ring.cell.shapes(layout.layer(*layers.LI))).merged()
    assert li.count() == 1
    assert li[0].holes() == 1
