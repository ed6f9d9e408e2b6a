import re
import subprocess
import sys

import pytest

from kulmo.primitives.base import Canvas, strap
from kulmo.primitives.mos import mos_unit
from kulmo.sky130 import layers
from tests.shapes import beyond_reach, off_grid, region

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
    assert off_grid(built.cell) == []


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_wide_unit_is_reached_by_two_tap_rows(layout, device):
    built = mos_unit(layout, "wide", device, 20.0, 0.15, 2, 1)
    assert built.params["tap_rows"] == 2
    assert region(built.cell, layers.TAP).count() == 2
    assert beyond_reach(built.cell).is_empty()


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_wide_unit_tap_rows_share_one_met1_net(layout, device):
    built = mos_unit(layout, "wide", device, 20.0, 0.15, 2, 1)
    taps = region(built.cell, layers.TAP)
    body = region(built.cell, layers.MET1).interacting(taps)
    assert body.count() == 1
    assert taps.not_interacting(body).is_empty()
    assert body.interacting(region(built.cell, layers.DIFF)).is_empty()


def test_widest_unit_with_one_tap_row(layout):
    built = mos_unit(layout, "unit", "nfet_01v8", 14.17, 0.15, 2, 1)
    assert built.params["tap_rows"] == 1
    assert beyond_reach(built.cell).is_empty()
    assert not beyond_reach(built.cell, 14905).is_empty()


def test_one_step_wider_gets_a_second_row(layout):
    assert mos_unit(layout, "unit", "nfet_01v8", 14.175, 0.15, 2, 1).params["tap_rows"] == 2


def test_pfet_one_step_wider_gets_a_second_row(layout):
    assert mos_unit(layout, "unit", "pfet_01v8", 14.17, 0.15, 2, 1).params["tap_rows"] == 1
    assert mos_unit(layout, "other", "pfet_01v8", 14.175, 0.15, 2, 1).params["tap_rows"] == 2


def test_widest_unit_with_two_tap_rows(layout):
    built = mos_unit(layout, "unit", "nfet_01v8", 28.045, 0.15, 2, 1)
    assert beyond_reach(built.cell).is_empty()
    assert not beyond_reach(built.cell, 14905).is_empty()


@pytest.mark.parametrize("device, rule", [("nfet_01v8", "LU.2"), ("pfet_01v8", "LU.3")])
def test_width_beyond_two_tap_rows(layout, tmp_path, device, rule):
    message = refused(layout, tmp_path, device=device, w=28.05)
    assert "w = 28.05" in message and rule in message


def test_wide_unit_without_tap_is_drawn(layout):
    built = mos_unit(layout, "unit", "nfet_01v8", 40.0, 0.15, 2, 1, tap=False)
    assert built.params["tap_rows"] == 0


def test_off_grid_box_is_refused(layout):
    canvas = Canvas(layout, "cell")
    with pytest.raises(ValueError, match="grid"):
        canvas.rect(layers.MET1, 0, 0, 7, 200)


def test_narrow_strap_is_refused(layout):
    canvas = Canvas(layout, "cell")
    with pytest.raises(ValueError, match="li.1"):
        strap(canvas, 0, 0, 1000, 165, horizontal=True)
    assert canvas.cell.is_empty()


def test_checks_hold_under_optimisation():
    script = (
        "from kulmo.catalogue import new_layout\n"
        "from kulmo.primitives.base import Canvas\n"
        "from kulmo.sky130 import layers\n"
        "try:\n"
        "    Canvas(new_layout(), 'cell').rect(layers.MET1, 0, 0, 7, 200)\n"
        "except ValueError:\n"
        "    print('refused')\n"
    )
    result = subprocess.run([sys.executable, "-O", "-c", script], capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "refused"
