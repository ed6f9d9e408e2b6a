import itertools
import math
import subprocess
import sys
from fractions import Fraction

import klayout.db as kdb
import pytest

from kulmo.catalogue import ARRAYS, MIRRORS, PAIRS, ROUTES, build, matched, new_layout
from kulmo.check.centroid import Device, Refused, check, main, moments, partners
from kulmo.check.cells import main as cells_main
from kulmo.primitives import mim
from kulmo.primitives.centroid import pair
from kulmo.primitives.mos import FingerPlan
from kulmo.sky130 import layers
from tests.drawn import device_rows


def written(tmp_path, name):
    built = build(name)
    gds, _ = built.write(tmp_path / "gds", tmp_path / "spice")
    return gds


def passes(gds, cell, groups=(), mirror=None, partner=None, ratio=None):
    lines, count = check(gds, cell, groups, mirror, partner, ratio)
    return count == 0, "\n".join(lines)


def catalogue_arguments(name):
    """Groups and ratio of a cell's run in make centroid."""
    arguments = dict(matched())[name]
    end = arguments.index("--ratio")
    return arguments[1:end], arguments[end + 1]


def centre_of(report, net):
    """x and y in um of one net's row of the printed table."""
    for line in report.splitlines():
        words = line.split()
        if words and words[0] == net:
            return float(words[-2]), float(words[-1])
    raise AssertionError(f"no row for {net}")


def worst_offset(report):
    line = next(line for line in report.splitlines() if line.startswith("centroids: worst offset"))
    words = line.split()
    return float(words[3]), {words[5].strip("("), words[7].strip(")," )}


# clean cells

@pytest.mark.parametrize("pattern", ["ABBA", "ABBA-BAAB"])
@pytest.mark.parametrize("kind", ["nfet", "nlvt", "pfet"])
def test_drawn_pairs_pass(tmp_path, pattern, kind):
    gds = device_rows(tmp_path / "rows.gds", pattern=pattern, kind=kind)
    ok, report = passes(gds, "rows", ["da", "db"])
    assert ok, report
    assert "partners: 8 of 8" in report or "partners: 4 of 4" in report


@pytest.mark.parametrize("name", ["pair_a", "pair_d", "mirror_b", "caparray_a", "caparray_d"])
def test_catalogue_cells_pass(tmp_path, name):
    groups, ratio = catalogue_arguments(name)
    ok, report = passes(written(tmp_path, name), name, groups, ratio=ratio)
    assert ok, report


def test_route_b_outputs_are_mirror_images(tmp_path):
    ok, report = passes(written(tmp_path, "route_b"), "route_b", mirror=["outp", "outn"])
    assert ok, report
    assert "met2" in report and "not mirror" not in report


def test_every_matched_cell_is_listed():
    cells = {name for name, _ in matched()}
    assert set(PAIRS) | set(MIRRORS) | set(ARRAYS) <= cells
    assert {name for name, entry in ROUTES.items() if entry.get("pairs")} <= cells


# the 5 nm bound

@pytest.mark.parametrize("shift, ok", [((5, 0), True), ((10, 0), False), ((0, 5), True), ((0, 10), False),
                                       ((-5, 0), True), ((-10, 0), False)])
def test_one_unit_moved(tmp_path, shift, ok):
    gds = device_rows(tmp_path / "rows.gds", pattern="ABBA-BAAB", shifts={(0, 0): shift})
    result, report = passes(gds, "rows", ["da", "db"])
    assert result is ok, report
    if not ok:
        assert "has no partner of its group and size" in report


@pytest.mark.xfail(strict=True, reason="listed miss: in a one-row ABBA, a unit moved 10 nm along the row moves "
                                       "its group's centroid by 5 nm and leaves it and its partner 5 nm off their "
                                       "images, which the 5 nm bound allows")
def test_one_unit_of_abba_moved_along_the_row(tmp_path):
    gds = device_rows(tmp_path / "rows.gds", pattern="ABBA", shifts={(0, 0): (10, 0)})
    assert not passes(gds, "rows", ["da", "db"])[0]


@pytest.mark.parametrize("shift", [5, 6, 12])
def test_a_whole_group_moved(tmp_path, shift):
    shifts = {(row, column): (shift, 0) for row, column in [(0, 0), (0, 3), (1, 1), (1, 2)]}
    gds = device_rows(tmp_path / "rows.gds", pattern="ABBA-BAAB", shifts=shifts)
    ok, report = passes(gds, "rows", ["da", "db"])
    assert worst_offset(report)[0] == pytest.approx(shift)
    assert ok is (shift <= 5)
    assert (f"the centroids of da and db are {shift:.2f} nm apart, over the 5 nm bound" in report) is (shift > 5)


@pytest.mark.parametrize("order", [["da", "db"], ["db", "da"]])
def test_unequal_groups_miss_in_either_order(tmp_path, order):
    gds = device_rows(tmp_path / "rows.gds", pattern="ABBA", widths={(0, 0): 2000})
    ok, report = passes(gds, "rows", order)
    assert not ok
    offset, names = worst_offset(report)
    assert names == {"da", "db"}
    # A holds gates 2 and 1 um wide at x = 0 and 9 um, with their middles 1 and 0.5 um up, and B
    # two 1 um gates at 3 and 6 um, 0.5 um up
    assert offset == pytest.approx(math.hypot(1500, 1000 / 3), abs=0.01)
    assert "over the 5 nm bound" in report


@pytest.mark.parametrize("order", list(itertools.permutations(["da", "db", "dc"])))
def test_the_worst_pair_of_three_groups_in_any_order(tmp_path, order):
    # B moves 20 nm right and C 10 nm left, so B and C are 30 nm apart
    gds = device_rows(tmp_path / "rows.gds", pattern="ABCCBA", shifts={(0, 1): (40, 0), (0, 2): (-20, 0)})
    ok, report = passes(gds, "rows", list(order))
    assert not ok
    offset, names = worst_offset(report)
    assert offset == pytest.approx(30.0, abs=0.01)
    assert names == {"db", "dc"}


def device(x, y=0, size=(1000, 150), nets=frozenset({1})):
    return Device("nfet_01v8", size, nets, 150000, Fraction(x), Fraction(y))


@pytest.mark.parametrize("reverse", [False, True])
def test_the_nearest_partner_is_taken_in_either_order(reverse):
    near, far = device(103), device(110)
    candidates = [far, near][::-1] if reverse else [far, near]
    assert partners([device(-100)], candidates, (0, 0), False) == []
    near, far = device(108), device(120)
    candidates = [far, near][::-1] if reverse else [far, near]
    (lonely, miss), = partners([device(-100)], candidates, (0, 0), False)
    assert miss == pytest.approx(8.0)


def test_a_partner_of_another_size_does_not_count():
    (lonely, miss), = partners([device(-100)], [device(100, size=(2000, 150))], (0, 0), False)
    assert miss is None


def test_half_turn_and_mirror_partners(tmp_path):
    gds = device_rows(tmp_path / "rows.gds", pattern="AB-BA")
    assert passes(gds, "rows", ["da", "db"], partner="turn")[0]
    ok, report = passes(gds, "rows", ["da", "db"])
    assert not ok and "mirrored about the axis in their own row" in report


@pytest.mark.parametrize("pattern, mirrored", [("ABBA-ABBA", True), ("AABB-BBAA", False), ("ABAB-BABA", False)])
def test_centred_patterns_of_the_pair_generator(tmp_path, pattern, mirrored):
    built = pair(new_layout(), "cell", device="nfet_01v8", w=1.0, l=0.15, fingers=2, pattern=pattern)
    gds, _ = built.write(tmp_path / "gds", tmp_path / "spice")
    for partner, ok in (("mirror", mirrored), ("turn", True)):
        result, report = passes(gds, "cell", ["da", "db"], partner=partner)
        assert result is ok, report
        assert "worst offset 0.00 nm" in report


def test_a_centred_row_without_symmetry_fails_both_rules(tmp_path):
    gds = device_rows(tmp_path / "rows.gds", pattern="ABBABAAB")
    for partner in ("mirror", "turn"):
        ok, report = passes(gds, "rows", ["da", "db"], partner=partner)
        assert not ok and "worst offset 0.00 nm" in report


# mirrored nets

def test_mirrored_devices_on_unlike_metal(tmp_path):
    # the two drains rise to buses at different heights, so only the devices are mirror images
    gds = device_rows(tmp_path / "rows.gds", pattern="AB")
    ok, report = passes(gds, "rows", mirror=["da", "db"])
    assert "2 of 2 devices have their image on the other net" in report
    assert not ok and "met2 of da and db are not mirror images" in report


@pytest.mark.parametrize("extra, ok", [(5, True), (6, False), (100, False)])
def test_extra_metal_on_one_output(tmp_path, extra, ok):
    # the outp port is the end of its met2 stub, so the strip is added on the stub's outer edge
    built = build("route_b")
    port = built.ports["outp"]
    assert port.layer == "met2"
    box = port.box
    built.cell.shapes(built.layout.layer(*layers.MET2)).insert(kdb.Box(box.left - extra, box.bottom,
                                                                       box.left, box.top))
    gds, _ = built.write(tmp_path / "gds", tmp_path / "spice")
    result, report = passes(gds, "route_b", mirror=["outp", "outn"])
    assert result is ok, report
    assert ("met2 of outp and outn are not mirror images" in report) is not ok


def test_catalogue_run_fails_on_a_missing_layout(tmp_path, capsys):
    assert cells_main(["cells", "centroid", str(tmp_path)]) == 1
    count = len(list(matched()))
    assert f"centroid check: {count} of {count} runs failed" in capsys.readouterr().out


# hand calculations from the generators' own placement

def test_pair_centroid_by_hand(tmp_path):
    params = PAIRS["pair_d"]
    built = build("pair_d")
    rows = params["pattern"].split("-")
    plan = FingerPlan(round(params["w"] * 1000), round(params["l"] * 1000))
    bottoms = sorted({box.bottom for box in built.cell.begin_shapes_rec(built.layout.layer(*layers.DIFF)).each()
                      for box in [box.shape().bbox()]})
    places = [(plan.gate_x(params["dummies"] + column * params["fingers"] + finger) + plan.length / 2,
               bottoms[number] + plan.width / 2)
              for number, row in enumerate(rows) for column, letter in enumerate(row) if letter == "A"
              for finger in range(params["fingers"])]
    x = sum(place[0] for place in places) / len(places)
    y = sum(place[1] for place in places) / len(places)
    gds, _ = built.write(tmp_path / "gds", tmp_path / "spice")
    _, report = passes(gds, "pair_d", ["da", "db"])
    assert centre_of(report, "da") == pytest.approx((x / 1000, y / 1000), abs=1e-4)
    assert len(places) == 8 and len(bottoms) == 2


def test_array_centroid_by_hand(tmp_path):
    params = ARRAYS["caparray_d"]
    width, length = round(params["w"] * 1000), round(params["l"] * 1000)
    rows = mim.generate(params["groups"], width, length)
    grid = mim.Grid(width, length, len(rows), len(rows[0]), len(params["groups"]),
                    mim.segments(rows, params["groups"]))
    sites = [grid.site(column + 1, number + 1).center() for number, row in enumerate(rows)
             for column, letter in enumerate(row) if letter == "D"]
    x = sum(site.x for site in sites) / len(sites)
    y = sum(site.y for site in sites) / len(sites)
    _, report = passes(written(tmp_path, "caparray_d"), "caparray_d", ["ta", "tb", "tc", "td"])
    assert len(sites) == 8
    assert centre_of(report, "td") == pytest.approx((x / 1000, y / 1000), abs=1e-4)
    row = next(line.split() for line in report.splitlines() if line.startswith("td "))
    assert row[1:4] == ["8", "cap_mim_m3_1", "200.0000"]


def test_moments_of_an_l_and_a_ring():
    shape = kdb.Region(kdb.Box(0, 0, 30, 10)) + kdb.Region(kdb.Box(0, 10, 10, 30))
    area, x, y = moments(shape)
    # 300 at (15, 5) and 200 at (5, 20)
    assert (area, x, y) == (500, Fraction(11), Fraction(11))
    ring = kdb.Region(kdb.Box(0, 0, 40, 40)) - kdb.Region(kdb.Box(10, 10, 20, 20))
    area, x, y = moments(ring)
    # 1600 at (20, 20) less 100 at (15, 15)
    assert (area, x, y) == (1500, Fraction(20 * 1600 - 15 * 100, 1500), Fraction(20 * 1600 - 15 * 100, 1500))


# inputs that cannot be checked

def refused(gds, cell, groups=("da", "db"), mirror=None):
    with pytest.raises(Refused) as caught:
        check(gds, cell, list(groups), mirror)
    return str(caught.value)


def test_missing_file(tmp_path):
    assert "no such file" in refused(tmp_path / "none.gds", "rows")


def test_truncated_and_garbled_files(tmp_path):
    whole = device_rows(tmp_path / "rows.gds").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    assert "not a readable layout" in refused(cut, "rows")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream\n")
    assert "not a readable layout" in refused(garbled, "rows")


def test_another_database_unit(tmp_path):
    layout = kdb.Layout()
    layout.read(str(device_rows(tmp_path / "rows.gds")))
    layout.dbu = 0.0005
    layout.write(str(tmp_path / "half.gds"))
    assert "a database unit of 0.0005 um" in refused(tmp_path / "half.gds", "rows")


def test_unknown_top_cell(tmp_path):
    assert "no cell other (top cells: rows)" in refused(device_rows(tmp_path / "rows.gds"), "other")


def test_group_net_not_found(tmp_path):
    gds = device_rows(tmp_path / "rows.gds", label={"db": False})
    assert "no label db in the top cell" in refused(gds, "rows")


def test_label_off_metal(tmp_path):
    gds = device_rows(tmp_path / "rows.gds", label={"db": (-90000, -90000)})
    assert "label db at (-90.000, -90.000) um lies on no met2 shape" in refused(gds, "rows")


def test_group_with_no_device(tmp_path):
    assert "group ga has no device" in refused(written(tmp_path, "pair_a"), "pair_a", ["da", "ga"])


def test_device_on_two_groups(tmp_path):
    assert "it joins da and s" in refused(device_rows(tmp_path / "rows.gds"), "rows", ["da", "s"])


def test_one_net_named_twice(tmp_path):
    assert "named twice" in refused(device_rows(tmp_path / "rows.gds"), "rows", ["da", "da"])


@pytest.mark.parametrize("kind", ["bare", "pfet_no_well"])
def test_device_it_cannot_classify(tmp_path, kind):
    gds = device_rows(tmp_path / "rows.gds", kind=kind)
    assert "cannot classify 8 device(s)" in refused(gds, "rows")


def test_plate_off_met3(tmp_path):
    gds = written(tmp_path, "caparray_a")
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell("caparray_a")
    cell.shapes(layout.layer(*layers.CAPM)).insert(kdb.Box(-90000, 0, -80000, 10000))
    layout.write(str(gds))
    assert "a capacitor plate that is not cap_mim_m3_1 over met3" in refused(gds, "caparray_a", ["ta", "tb"])


# the command line

def test_exit_codes(tmp_path, capsys):
    clean = device_rows(tmp_path / "clean.gds")
    moved = device_rows(tmp_path / "moved.gds", shifts={(0, 0): (10, 0)})
    assert main([str(clean), "rows", "--groups", "da", "db"]) == 0
    assert capsys.readouterr().out.endswith("rows: pass\n")
    assert main([str(moved), "rows", "--groups", "da", "db"]) == 1
    # the moved unit and its partner each miss by 7.5 nm, because the axis follows the unit by 1.25 nm
    printed = capsys.readouterr().out
    assert printed.count("(nearest 7.50 nm off)") == 2 and printed.endswith("rows: FAIL, 2 misses\n")
    assert main([str(tmp_path / "none.gds"), "rows", "--groups", "da"]) == 2
    assert "no such file" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stopped:
        main([str(clean), "rows"])
    assert stopped.value.code == 2


def test_long_lists_are_cut_but_counted(tmp_path, capsys):
    # every unit's image falls on the other letter, and A is centred a column left of B
    gds = device_rows(tmp_path / "rows.gds", pattern="ABABABABAB")
    assert main([str(gds), "rows", "--groups", "da", "db"]) == 1
    printed = capsys.readouterr().out
    assert printed.count("has no partner") == 8
    assert "and 2 more misses of this kind" in printed
    assert printed.endswith("rows: FAIL, 11 misses\n")


def test_module_runs(tmp_path):
    gds = device_rows(tmp_path / "rows.gds", shifts={(1, 1): (0, 10)})
    run = subprocess.run([sys.executable, "-m", "kulmo.check.centroid", str(gds), "rows", "--groups", "da", "db"],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "has no partner of its group and size" in run.stdout


# dummies, sizes and the ratio of areas

def edited(tmp_path, name, edit):
    """A copy of a built catalogue cell, flattened and changed by edit(layout, top)."""
    layout = kdb.Layout()
    layout.read(str(written(tmp_path, name)))
    top = layout.cell(name)
    top.flatten(-1, True)
    edit(layout, top)
    path = tmp_path / f"{name}_edited.gds"
    layout.write(str(path))
    return path


def gates_of(layout, top):
    """Poly over diffusion of the flat cell, one box a finger, left to right."""
    poly = kdb.Region(top.shapes(layout.find_layer(*layers.POLY)))
    diff = kdb.Region(top.shapes(layout.find_layer(*layers.DIFF)))
    return sorted((poly & diff).each(), key=lambda polygon: polygon.bbox().left)


def delete_left_dummy(layout, top):
    box = gates_of(layout, top)[0].bbox()
    shapes = top.shapes(layout.find_layer(*layers.POLY))
    gate = kdb.Region(box)
    for shape in list(shapes.each()):
        if not kdb.Region(shape.polygon).interacting(gate).is_empty():
            shapes.erase(shape)


def widen_finger(index, step=5):
    def edit(layout, top):
        box = gates_of(layout, top)[index].bbox()
        top.shapes(layout.find_layer(*layers.POLY)).insert(kdb.Box(box.right, box.bottom, box.right + step, box.top))
    return edit


def test_a_deleted_dummy_finger_leaves_its_partner_alone(tmp_path):
    groups, ratio = catalogue_arguments("pair_a")
    ok, report = passes(edited(tmp_path, "pair_a", delete_left_dummy), "pair_a", groups, ratio=ratio)
    assert not ok
    assert "dummies: 1, 1 without a partner" in report
    assert "miss: the dummy nfet_01v8 at" in report


def test_a_deleted_corner_dummy_unit_of_an_array(tmp_path):
    def delete_corner(layout, top):
        shapes = top.shapes(layout.find_layer(*layers.CAPM))
        corner = min(shapes.each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
        shapes.erase(corner)

    groups, ratio = catalogue_arguments("caparray_b")
    ok, report = passes(edited(tmp_path, "caparray_b", delete_corner), "caparray_b", groups, ratio=ratio)
    assert not ok
    assert "without a partner half a turn" in report and "miss: the dummy cap_mim_m3_1" in report


@pytest.mark.parametrize("step, ok", [(0, True), (5, False)])
def test_one_finger_a_grid_step_longer(tmp_path, step, ok):
    groups, ratio = catalogue_arguments("pair_a")
    found, report = passes(edited(tmp_path, "pair_a", widen_finger(1, step)), "pair_a", groups, ratio=ratio)
    assert found is ok, report
    if not ok:
        assert "W 1 um L 0.155 um, not W 1 um L 0.15 um" in report
        assert "miss: the areas are not in the ratio 1:1" in report


def test_a_unit_of_an_array_a_grid_step_wider(tmp_path):
    def widen(layout, top):
        shapes = top.shapes(layout.find_layer(*layers.CAPM))
        middle = top.bbox().center()
        unit = min(shapes.each(), key=lambda shape: shape.bbox().center().distance(middle))
        box = unit.bbox()
        shapes.insert(kdb.Box(box.right, box.bottom, box.right + 5, box.top))

    groups, ratio = catalogue_arguments("caparray_a")
    ok, report = passes(edited(tmp_path, "caparray_a", widen), "caparray_a", groups, ratio=ratio)
    assert not ok
    assert "miss: the cap_mim_m3_1 at" in report and "miss: the areas are not in the ratio 4:4" in report


@pytest.mark.parametrize("order", [("da", "db"), ("db", "da")])
def test_a_ratio_a_grid_step_off_in_either_order(tmp_path, order):
    gds = device_rows(tmp_path / "rows.gds", pattern="ABBA", widths={(0, 0): 1005})
    ok, report = passes(gds, "rows", list(order), ratio="1:1")
    assert not ok
    assert "da 0.3008 um2 (1, +0.1248 %)" in report and "db 0.3000 um2 (1, -0.1248 %)" in report
    assert "miss: the areas are not in the ratio 1:1" in report


@pytest.mark.parametrize("groups, ratio, ok", [(["ref", "out"], "1:4", True), (["out", "ref"], "4:1", True),
                                               (["ref", "out"], "4:1", False), (["out", "ref"], "1:4", False),
                                               (["ref", "out"], None, False)])
def test_declared_ratio_of_a_mirror(tmp_path, groups, ratio, ok):
    found, report = passes(written(tmp_path, "mirror_b"), "mirror_b", groups, ratio=ratio)
    assert found is ok, report


@pytest.mark.parametrize("ratio", ["1:x", "1:1:1", "0:1", "1:", "-1:1"])
def test_a_garbled_ratio_is_refused(tmp_path, ratio):
    with pytest.raises(Refused, match="ratio"):
        check(written(tmp_path, "pair_a"), "pair_a", ["da", "db"], ratio=ratio)


def test_gate_nets_are_grouped_by_their_gates():
    from kulmo.check.centroid import members

    def fet(x, gate, drain):
        return Device("nfet_01v8", (1000, 150), frozenset({drain, 9}), Fraction(150000), Fraction(x), Fraction(0),
                      gate)

    devices = [fet(0, 1, 5), fet(1000, 2, 6), fet(2000, 1, 7)]
    found = members(devices, ["inp", "inn"], {"inp": 1, "inn": 2}, gates=True)
    assert [len(found["inp"]), len(found["inn"])] == [2, 1]
    with pytest.raises(Refused, match="group inp has no device"):
        members(devices, ["inp", "inn"], {"inp": 1, "inn": 2})
