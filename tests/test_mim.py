import random
import string
from collections import Counter

import klayout.db as kdb
import pytest

from kulmo.catalogue import ARRAYS, build
from kulmo.primitives.mim import (MODEL, check_unit, generate, least_cells, mim_array, ring_pairs,
                                  segments, top_ports)
from kulmo.sky130 import layers
from tests.shapes import mim_nets, off_grid, region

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


def unequal_sets(seed, count):
    rng = random.Random(seed)
    found = []
    while len(found) < count:
        w, l, groups = rng.randint(200, 1600) * 5 / 1000, rng.randint(200, 1600) * 5 / 1000, random_groups(rng)
        if len(set(groups)) > 1 and max(w, l) <= 20 * min(w, l):
            found.append((w, l, groups))
    return found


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
    pytest.param({"groups": (4, 4), "pattern": "ABBABAAB"}, "pattern", "the A unit in row 0, column 0 has a B unit",
                 id="no-half-turn"),
    pytest.param({"groups": (4, 4), "pattern": "ABBA-BAAB"}, "pattern", "under a half turn", id="mirrored-rows"),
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
    rows = generate(groups, 5000, 5000)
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


@pytest.mark.parametrize("groups", group_lists(130, 40), ids=str)
def test_every_track_lies_under_its_segment_and_cells_follow_the_counts(groups):
    rows = generate(groups, 5000, 5000)
    placed = segments(rows, groups)
    for letter, (first, cells) in zip(string.ascii_uppercase, placed):
        channels = {column + 1 for _, column in sites(rows, letter)}
        assert first <= min(channels) and max(channels) < first + cells, letter
    for (_, cells), count in zip(placed, groups):
        assert cells * groups[0] == placed[0][1] * count


@pytest.mark.parametrize("groups, rows, columns, least", [
    pytest.param((1, 2, 4, 8), 3, 5, 1, id="binary"),
    pytest.param((2, 6), 2, 4, 2, id="one-to-three"),
    pytest.param((2, 2, 2, 3), 3, 3, 2, id="pairs-pushed-out"),
    pytest.param((6,) * 8, 6, 8, 8, id="eight-equal"),
])
def test_least_cells(groups, rows, columns, least):
    assert least_cells(groups, rows, columns)[0] == least


def test_ring_pairs_cover_every_site_but_the_centre_once():
    for rows, columns in [(3, 5), (2, 4), (4, 4), (1, 7), (5, 1)]:
        found = [site for pairs in ring_pairs(rows, columns) for pair in pairs for site in pair]
        centre = [(rows // 2, columns // 2)] if rows % 2 and columns % 2 else []
        assert sorted(found + centre) == [(row, column) for row in range(rows) for column in range(columns)]
        for pairs in ring_pairs(rows, columns):
            for (row, column), other in pairs:
                assert other == (rows - 1 - row, columns - 1 - column)


# catalogue arrays

@pytest.fixture(scope="module", params=list(ARRAYS))
def array(request):
    return build(request.param)


def test_caparray_a_pattern():
    assert generate(ARRAYS["caparray_a"]["groups"], 10000, 10000) == ["BABA", "ABAB"]


def test_catalogue_pattern_is_the_generated_one(array):
    entry = ARRAYS[array.name]
    assert array.params["pattern"] == "-".join(generate(entry["groups"], round(entry["w"] * 1000),
                                                        round(entry["l"] * 1000)))


def test_every_group_has_the_same_route_length_per_unit(array):
    routes = array.params["route_um"]
    groups = ARRAYS[array.name]["groups"]
    assert list(routes) == list(string.ascii_uppercase[:len(groups)])
    assert len({round(length / count, 6) for length, count in zip(routes.values(), groups)}) == 1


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


# wiring in proportion to the unit count, read back from the drawn shapes

def wiring_per_unit(built):
    """Per unit of each group: met4 outside the capacitors, met3, met4 over foreign met3, met3 under
    any met4, via3 off the plates, and the plates its met4 reaches."""
    groups = built.params["groups"]
    ports = top_ports(len(groups))
    nets = mim_nets(built.cell, ports)
    capacitors = region(built.cell, layers.CAPM)
    met3, met4 = region(built.cell, layers.MET3), region(built.cell, layers.MET4)
    figures = {}
    for port, count in zip(ports, groups):
        assert nets[port] is not None, port
        net = nets[port]
        wiring = net["met4"] - capacitors
        figures[port] = (wiring.area() / count, net["met3"].area() / count,
                         (wiring & (met3 - net["met3"])).area() / count, (net["met3"] & met4).area() / count,
                         net["via3"].count() / count, capacitors.interacting(net["met4"]).count() / count)
    return figures


# every figure is a sum of the same shapes for each unit, so equal to the square nanometre
def assert_proportional(built):
    figures = wiring_per_unit(built)
    assert len(set(figures.values())) == 1, figures
    assert next(iter(figures.values()))[-1] == 1


def test_catalogue_wiring_follows_the_unit_count(array):
    assert_proportional(array)


@pytest.mark.parametrize("w, l, groups", unequal_sets(2020, 12), ids=str)
def test_random_unequal_wiring_follows_the_unit_count(layout, w, l, groups):
    assert_proportional(mim_array(layout, "cell", w, l, groups))


def test_given_pattern_wiring_follows_the_unit_count(layout):
    assert_proportional(mim_array(layout, "cell", 4.0, 4.0, (4, 4), pattern="ABBA-ABBA"))


def test_proportion_check_sees_a_longer_stub(layout):
    built = mim_array(layout, "cell", 4.0, 4.0, (2, 6))
    port = built.ports["ta"]
    built.cell.shapes(layout.layer(*layers.MET4)).insert(port.box.enlarged(200, 0))
    figures = wiring_per_unit(built)
    assert figures["ta"][0] > figures["tb"][0]
