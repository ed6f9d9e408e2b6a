import random
import string
from collections import Counter

import klayout.db as kdb
import pytest

from kulmo.catalogue import ARRAYS, build
from kulmo.primitives.mim import MODEL, check_unit, deal, direction, generate, mim_array
from kulmo.sky130 import layers
from tests.shapes import region

UNIT = {"w": 5.0, "l": 5.0, "groups": (2, 2)}


def refused(layout, **change):
    with pytest.raises(ValueError) as error:
        mim_array(layout, "cell", **{**UNIT, **change})
    assert layout.cells() == 0
    return str(error.value)


def random_groups(rng):
    while True:
        groups = tuple(rng.randint(1, 12) for _ in range(rng.randint(1, 8)))
        if sum(count % 2 for count in groups) <= 1:
            return groups


def group_lists(seed, count):
    rng = random.Random(seed)
    return [random_groups(rng) for _ in range(count)]


def unit_sets(seed, count):
    rng = random.Random(seed)
    return [(rng.randint(200, 2400) * 5 / 1000, rng.randint(200, 2400) * 5 / 1000, random_groups(rng))
            for _ in range(count)]


def sites(rows, letter):
    return [(number, column) for number, row in enumerate(rows)
            for column, found in enumerate(row) if found == letter]


def devices(netlist):
    found = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = (fields[1:4], dict(field.split("=") for field in fields[4:]))
    return found


# refused parameters

@pytest.mark.parametrize("change, parameter, reason", [
    pytest.param({"w": 0.995}, "w", "capm.1", id="w-under-minimum"),
    pytest.param({"l": 0.995}, "l", "capm.1", id="l-under-minimum"),
    pytest.param({"w": 5.002}, "w", "grid", id="w-off-grid"),
    pytest.param({"l": 5.002}, "l", "grid", id="l-off-grid"),
    pytest.param({"w": 1.0, "l": 20.005}, "l", "capm.6", id="l-over-aspect"),
    pytest.param({"w": 20.005, "l": 1.0}, "w", "capm.6", id="w-over-aspect"),
    pytest.param({"w": 40.005, "l": 40.005}, "w", "capm.6", id="both-over-40"),
    pytest.param({"groups": ()}, "groups", "1 to 26", id="no-groups"),
    pytest.param({"groups": (2, 0)}, "groups", "at least 1", id="zero-count"),
    pytest.param({"groups": (2, 2.5)}, "groups", "whole", id="fractional-count"),
    pytest.param({"groups": (True, 2)}, "groups", "whole", id="bool-count"),
    pytest.param({"groups": (2,) * 27}, "groups", "1 to 26", id="27-groups"),
    pytest.param({"groups": (3, 3)}, "groups", "odd", id="two-odd-counts"),
    pytest.param({"groups": (2, 3, 5)}, "groups", "odd", id="two-odd-of-three"),
    pytest.param({"pattern": "ABCA"}, "pattern", "letters", id="foreign-letter"),
    pytest.param({"pattern": "ABBA-BA"}, "pattern", "unequal", id="ragged-rows"),
    pytest.param({"pattern": "ABBA-BAAA"}, "pattern", "5 A units", id="wrong-counts"),
    pytest.param({"pattern": "AABB"}, "pattern", "not centred", id="off-centre"),
])
def test_bad_parameter_is_refused_before_drawing(layout, change, parameter, reason):
    message = refused(layout, **change)
    assert f"{parameter} = {change[parameter]!r}" in message
    assert reason in message


@pytest.mark.parametrize("w, l", [(1.0, 1.0), (1.0, 20.0), (20.0, 1.0), (40.0, 39.0)])
def test_unit_at_the_size_limits_is_drawn(layout, w, l):
    built = mim_array(layout, "cell", w, l, (1,))
    capacitors = region(built.cell, layers.CAPM)
    assert capacitors.count() == 1 + built.params["dummies"] == 9
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in capacitors.each())} \
        == {(round(w * 1000), round(l * 1000))}


def test_other_orientation_of_the_largest_unit_is_accepted():
    assert check_unit(39.0, 40.0) == (39000, 40000)


@pytest.mark.parametrize("w, l", [(1.005, 20.1), (20.1, 1.005)])
def test_aspect_of_exactly_20_is_drawn_off_whole_microns(layout, w, l):
    built = mim_array(layout, "cell", w, l, (1,))
    assert region(built.cell, layers.CAPM).count() == 9


# placement

@pytest.mark.parametrize("groups", group_lists(130, 40), ids=str)
def test_generated_placement_is_a_common_centroid(groups):
    rows = generate(groups)
    height, width = len(rows), len(rows[0])
    letters = string.ascii_uppercase[:len(groups)]
    assert {len(row) for row in rows} == {width}
    assert Counter("".join(rows)) == dict(zip(letters, groups))

    for letter in letters:
        spots = sites(rows, letter)
        assert sum(2 * column - (width - 1) for _, column in spots) == 0
        assert sum(2 * number - (height - 1) for number, _ in spots) == 0

    # the centre unit turns onto itself, so the whole grid must match
    assert [row[::-1] for row in reversed(rows)] == rows


@pytest.mark.parametrize("groups", [(count,) * number for number in range(1, 9) for count in range(1, 13)
                                    if number == 1 or count % 2 == 0], ids=str)
def test_equal_groups_have_equal_depth_sums(groups):
    rows = generate(groups)
    height, width = len(rows), len(rows[0])
    assert deal(list(groups), height, width)[1] == 0

    # a unit and its partner under a half turn lie at one depth, so summing over every
    # unit counts the upper half twice and the centre once, as deal does
    sums = Counter()
    for number, row in enumerate(rows):
        for column, letter in enumerate(row):
            sums[letter] += direction(number, column, height, width)[1]
    assert len(set(sums.values())) == 1


# catalogue arrays

@pytest.fixture(scope="module", params=list(ARRAYS))
def array(request):
    return build(request.param)


def test_caparray_a_pattern():
    assert generate(ARRAYS["caparray_a"]["groups"]) == ["BABA", "ABAB"]


def test_catalogue_pattern_is_the_generated_one(array):
    groups = ARRAYS[array.name]["groups"]
    assert array.params["pattern"] == "-".join(generate(groups))


def test_every_group_has_the_same_route_length(array):
    routes = array.params["route_um"]
    assert list(routes) == list(string.ascii_uppercase[:len(ARRAYS[array.name]["groups"])])
    assert len(set(routes.values())) == 1


def test_ports_and_pin_order(array):
    count = len(ARRAYS[array.name]["groups"])
    tops = [f"t{letter}" for letter in string.ascii_lowercase[:count]]
    assert array.pins == (*tops, "bot")
    assert f".subckt {array.name} {' '.join(tops)} bot\n" in array.netlist
    assert set(array.ports) == set(array.pins)

    for name, port in array.ports.items():
        assert port.layer == ("met3" if name == "bot" else "met4")
        metal = region(array.cell, layers.DRAWING[port.layer])
        assert (kdb.Region(port.box) - metal).is_empty(), name


def test_netlist_devices(array):
    entry = ARRAYS[array.name]
    rows = array.params["pattern"].split("-")
    size = {"w": str(entry["w"]), "l": str(entry["l"])}
    dummies = 2 * (len(rows) + len(rows[0])) + 4
    assert array.params["dummies"] == dummies

    expected = {f"X{letter}": ([f"t{letter.lower()}", "bot", MODEL], {**size, "m": str(count)})
                for letter, count in zip(string.ascii_uppercase, entry["groups"])}
    expected["XDUMMY"] = (["bot", "bot", MODEL], {**size, "m": str(dummies)})
    assert devices(array.netlist) == expected


def test_capacitor_boxes(array):
    entry = ARRAYS[array.name]
    rows = array.params["pattern"].split("-")
    capacitors = region(array.cell, layers.CAPM)
    boxes = [polygon.bbox() for polygon in capacitors.each()]
    assert len(boxes) == sum(entry["groups"]) + array.params["dummies"]
    assert all(polygon.is_box() for polygon in capacitors.each())
    assert {(box.width(), box.height()) for box in boxes} == {(round(entry["w"] * 1000), round(entry["l"] * 1000))}

    # the inner boxes of the ring map onto the pattern
    lefts = sorted({box.left for box in boxes})
    bottoms = sorted({box.bottom for box in boxes})
    assert (len(bottoms), len(lefts)) == (len(rows) + 2, len(rows[0]) + 2)
    at = {(bottoms.index(box.bottom), lefts.index(box.left)): box for box in boxes}
    whole = capacitors.bbox()
    for letter, count in zip(string.ascii_uppercase, entry["groups"]):
        units = [at[number + 1, column + 1] for number, column in sites(rows, letter)]
        assert sum(box.left + box.right for box in units) == count * (whole.left + whole.right), letter
        assert sum(box.bottom + box.top for box in units) == count * (whole.bottom + whole.top), letter


def test_plate_and_via_enclosures(array):
    capacitors = region(array.cell, layers.CAPM)
    met3 = region(array.cell, layers.MET3)
    assert (capacitors - met3).is_empty()
    assert met3.enclosing_check(capacitors, 140).is_empty()

    cuts = region(array.cell, layers.VIA3)
    inside = cuts.overlapping(capacitors)
    assert not inside.is_empty()
    assert (inside - capacitors).is_empty()
    assert capacitors.enclosing_check(inside, 140).is_empty()
    assert cuts.not_overlapping(capacitors).separation_check(capacitors, 140).is_empty()


def test_capacitors_turn_into_themselves(array):
    capacitors = region(array.cell, layers.CAPM)
    box = capacitors.bbox()
    turn = kdb.Trans(kdb.Trans.R180, box.left + box.right, box.bottom + box.top)
    assert (capacitors ^ capacitors.transformed(turn)).is_empty()


# grid and spacing

def off_grid(cell):
    found = []
    for index in cell.layout().layer_indexes():
        for item in cell.begin_shapes_rec(index).each():
            box = item.shape().bbox().transformed(item.trans())
            if any(value % 5 for value in (box.left, box.bottom, box.right, box.top)):
                found.append((cell.layout().get_info(index), box))
    return found


def test_catalogue_array_is_on_the_grid(array):
    assert off_grid(array.cell) == []


@pytest.mark.parametrize("w, l, groups", [(7.755, 1.005, (2, 3, 4)), (1.005, 7.755, (5,))])
def test_odd_unit_sizes_stay_on_the_grid(layout, w, l, groups):
    assert off_grid(mim_array(layout, "cell", w, l, groups).cell) == []


@pytest.mark.parametrize("w, l, groups", unit_sets(7, 8), ids=str)
def test_random_arrays_keep_metal_spacing(layout, w, l, groups):
    built = mim_array(layout, "cell", w, l, groups)
    for layer in (layers.MET4, layers.MET3):
        assert region(built.cell, layer).space_check(300).is_empty(), layer
