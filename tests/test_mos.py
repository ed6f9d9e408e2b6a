import re

import pytest

from kulmo.primitives.mos import mos_unit
from kulmo.sky130 import layers

GOOD = {"device": "nfet_01v8", "w": 1.0, "l": 0.15, "fingers": 2, "dummies": 1}


def refused(layout, tmp_path, **change):
    params = {**GOOD, **change}
    with pytest.raises(ValueError) as error:
        mos_unit(layout, "unit", **params)
    assert layout.cells() == 0
    assert list(tmp_path.iterdir()) == []
    return str(error.value)


def test_width_off_grid(layout, tmp_path):
    message = refused(layout, tmp_path, w=1.002)
    assert "w = 1.002" in message and "grid" in message


def test_length_off_grid(layout, tmp_path):
    assert "l = 0.151" in refused(layout, tmp_path, l=0.151)


def test_width_just_under_rule(layout, tmp_path):
    message = refused(layout, tmp_path, w=0.415)
    assert "w = 0.415" in message and "difftap.2" in message


def test_width_at_rule_is_drawn(layout):
    assert mos_unit(layout, "unit", **{**GOOD, "w": 0.42}).cell.name == "unit"


def test_length_just_under_rule(layout, tmp_path):
    message = refused(layout, tmp_path, l=0.145)
    assert "l = 0.145" in message and "poly.1a" in message


def test_zero_fingers(layout, tmp_path):
    assert "fingers = 0" in refused(layout, tmp_path, fingers=0)


def test_fractional_fingers(layout, tmp_path):
    assert "fingers = 2.5" in refused(layout, tmp_path, fingers=2.5)


def test_negative_dummies(layout, tmp_path):
    assert "dummies = -1" in refused(layout, tmp_path, dummies=-1)


def test_unknown_device(layout, tmp_path):
    assert "device = 'nokit'" in refused(layout, tmp_path, device="nokit")


def test_width_as_text(layout, tmp_path):
    assert "w = '1.0'" in refused(layout, tmp_path, w="1.0")


def devices(netlist):
    found = []
    for line in netlist.splitlines():
        if line.startswith("X"):
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            found.append((fields[0], fields[1:5], fields[5], values))
    return found


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"])
def test_netlist_lists_device_sizes_and_dummies(layout, device):
    built = mos_unit(layout, "unit", device, 1.5, 0.35, 3, 2)
    assert re.search(r"^\.subckt unit d g s b$", built.netlist, re.M)
    rows = devices(built.netlist)
    assert [row[2] for row in rows] == [f"sky130_fd_pr__{device}"] * 3
    main, left, right = rows
    assert main[1] == ["d", "g", "s", "b"]
    assert main[3] == {"W": "1.5", "L": "0.35", "m": "3"}
    # three fingers end on a drain, so the right-hand dummies sit on the drain
    assert left[1] == ["s", "s", "s", "b"] and right[1] == ["d", "s", "d", "b"]
    assert left[3]["m"] == right[3]["m"] == "2"


def test_netlist_without_dummies(layout):
    built = mos_unit(layout, "unit", "pfet_01v8", 1.0, 0.15, 2, 0)
    assert len(devices(built.netlist)) == 1


def labels(cell, metal):
    layer = cell.layout().layer(*layers.TEXT[metal])
    return {shape.text.string: shape.text.trans.disp for shape in cell.shapes(layer).each()}


def test_ports_labelled_on_their_metal(layout):
    built = mos_unit(layout, "unit", **GOOD)
    found = labels(built.cell, "met1")
    assert set(built.ports) == {"d", "g", "s", "b"} == set(found)
    metal = layout.layer(*layers.MET1)
    pin = layout.layer(*layers.PIN["met1"])
    for name, port in built.ports.items():
        assert port.box.contains(found[name])
        drawn = [shape.box for shape in built.cell.shapes(metal).each() if shape.box.contains(found[name])]
        assert drawn, f"label {name} is not on met1"
        assert any(shape.box == port.box for shape in built.cell.shapes(pin).each())


def test_unit_without_tap_has_no_body_port(layout):
    built = mos_unit(layout, "unit", **GOOD, tap=False)
    assert set(built.ports) == {"d", "g", "s"}
    assert built.cell.shapes(layout.layer(*layers.TAP)).is_empty()


def test_every_coordinate_on_grid(layout):
    built = mos_unit(layout, "unit", "nfet_01v8_lvt", 0.42, 0.15, 1, 1)
    for index in layout.layer_indexes():
        for shape in built.cell.shapes(index).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))
