import klayout.db as kdb
import pytest

from kulmo.primitives.base import Canvas, fit
from kulmo.sky130 import layers
from kulmo.sky130.rules import nm


def test_cuts_are_one_array_of_the_drawn_boxes(layout):
    size, space, margin = nm("ct.1"), nm("ct.2"), 40
    x0, y0, x1, y1 = -1005, 355, 2120, 1460
    canvas = Canvas(layout, "cell")
    canvas.cuts(layers.MCON, x0, y0, x1, y1, size, space, margin, 0)

    # one array of the shared cut cell
    count_x, offset_x = fit(x1 - x0 - 2 * margin, size, space)
    count_y, offset_y = fit(y1 - y0, size, space)
    assert count_x > 1 and count_y > 1
    [array] = canvas.cell.each_inst()
    pitch = size + space
    assert (array.na, array.nb) == (count_x, count_y)
    assert (array.a, array.b) == (kdb.Vector(pitch, 0), kdb.Vector(0, pitch))
    other = Canvas(layout, "other")
    other.cuts(layers.MCON, 0, 0, 1000, 1000, size, space, 0, 0)
    assert next(other.cell.each_inst()).cell_index == array.cell_index

    # flattened, the boxes of cuts drawn one by one
    lefts = [x0 + margin + offset_x + column * pitch for column in range(count_x)]
    bottoms = [y0 + offset_y + row * pitch for row in range(count_y)]
    expected = sorted(kdb.Box(left, bottom, left + size, bottom + size) for left in lefts for bottom in bottoms)
    canvas.cell.flatten(True)
    index = layout.layer(*layers.MCON)
    assert sorted(shape.box for shape in canvas.cell.shapes(index).each()) == expected


@pytest.mark.parametrize("x0, y0, space", [(2, 0, 190), (0, 3, 190), (0, 0, 192)])
def test_cuts_off_grid_are_refused(layout, x0, y0, space):
    canvas = Canvas(layout, "cell")
    with pytest.raises(ValueError, match="grid"):
        canvas.cuts(layers.MCON, x0, y0, 1000, 1000, 170, space, 0, 0)


def test_cell_of_a_cut_name_is_not_taken_for_a_cut(layout):
    Canvas(layout, "cut_67_44_170").rect(layers.MET1, 0, 0, 170, 170)
    with pytest.raises(ValueError, match="cut_67_44_170"):
        Canvas(layout, "cell").cuts(layers.MCON, 0, 0, 1000, 1000, 170, 190, 0, 0)
