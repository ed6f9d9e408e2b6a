import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from kulmo.catalogue import CELLS, build
from kulmo.sky130 import layers


@pytest.mark.parametrize("name", CELLS)
def test_every_pin_is_labelled_on_metal_in_the_top_cell(name):
    built = build(name)
    header = re.search(rf"^\.subckt {name} (.*)$", built.netlist, re.M)
    assert header, "netlist has no subcircuit of the cell's name"
    pins = header.group(1).split()
    assert tuple(pins) == built.pins
    assert set(built.ports) == set(pins)
    for pin in pins:
        port = built.ports[pin]
        text = built.cell.layout().layer(*layers.TEXT[port.layer])
        points = [shape.text.trans.disp for shape in built.cell.shapes(text).each()
                  if shape.text.string == pin]
        assert len(points) == 1, f"{pin} is labelled {len(points)} times"
        assert port.box.contains(points[0])
        drawing = built.cell.layout().layer(*layers.DRAWING[port.layer])
        metal = kdb.Region(built.cell.begin_shapes_rec(drawing))
        spot = kdb.Region(kdb.Box(points[0], points[0]).enlarged(1, 1))
        assert not metal.interacting(spot).is_empty(), f"{pin} is not on {port.layer}"


def test_cell_names_are_unique():
    assert len(CELLS) == len(set(CELLS)) == 34


def test_signoff_judges_the_catalogue():
    config = Path(__file__).parents[1] / "signoff" / "primitives.toml"
    cells = tomllib.loads(config.read_text())["library"]["cells"]
    assert cells == CELLS


def test_unknown_cell():
    with pytest.raises(ValueError, match="nokit"):
        build("nokit")
