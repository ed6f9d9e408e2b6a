import subprocess
import sys

import klayout.db as kdb
import pytest

from kulmo.catalogue import RINGS, build, ringed
from kulmo.check.cells import main as cells_main
from kulmo.check.guard_ring import check, main
from kulmo.check.layout import Refused
from kulmo.primitives.mos import mos_unit
from kulmo.primitives.ring import guard_ring, spread
from kulmo.sky130 import layers
from tests.drawn import device_rows, ringed_device


def written(tmp_path, name, change=None):
    """A catalogue cell written to a GDS, with its top cell's own shapes changed first when asked."""
    built = build(name)
    if change:
        change(built.cell, built.layout)
    gds, _ = built.write(tmp_path / "gds", tmp_path / "spice")
    return gds


def report(gds, cell, regions=()):
    lines, count = check(gds, cell, regions)
    return count, "\n".join(lines)


def ring_of(text, kind):
    """The ring named on the table row of the first gate of a kind."""
    row = next(line for line in text.splitlines() if line.startswith(kind + " "))
    return " ".join(row.split()[-3:])


# catalogue cells

@pytest.mark.parametrize("name", list(RINGS))
def test_catalogue_rings_pass(tmp_path, name):
    count, text = report(written(tmp_path, name), name)
    assert count == 0, text
    kind = "p+" if RINGS[name]["kind"] == "p" else "n+"
    assert ring_of(text, RINGS[name]["unit"]["device"]) == f"{kind} ring 1"


def test_every_ring_cell_is_listed():
    assert [name for name, _ in ringed()] == list(RINGS)


def test_cell_run_fails_on_a_missing_layout(tmp_path, capsys):
    assert cells_main(["cells", "guard_ring", str(tmp_path)]) == 1
    assert f"guard_ring check: {len(RINGS)} of {len(RINGS)} runs failed" in capsys.readouterr().out


def slit(width):
    def change(cell, layout):
        tap = kdb.Region(cell.shapes(layout.layer(*layers.TAP)))
        box = tap.bbox()
        cut = kdb.Box(box.left - 10, box.center().y, box.left + 1000, box.center().y + width)
        cell.shapes(layout.layer(*layers.TAP)).clear()
        cell.shapes(layout.layer(*layers.TAP)).insert(tap - kdb.Region(cut))
    return change


@pytest.mark.parametrize("width", [5, 100])
def test_a_ring_broken_by_a_gap(tmp_path, width):
    count, text = report(written(tmp_path, "ring_nmos", slit(width)), "ring_nmos")
    assert count == 4
    assert f"lies in no closed ring, and the p+ ring around it is open at" in text
    assert f"a gap of {width} nm" in text


def swap(old, new):
    def change(cell, layout):
        shapes = kdb.Region(cell.shapes(layout.layer(*old)))
        cell.shapes(layout.layer(*old)).clear()
        cell.shapes(layout.layer(*new)).insert(shapes)
    return change


def test_nfet_in_an_n_ring(tmp_path):
    count, text = report(written(tmp_path, "ring_nmos", swap(layers.PSDM, layers.NSDM)), "ring_nmos")
    assert count == 4
    assert "lies in n+ ring 1, where a p+ ring is needed" in text


def test_pfet_in_a_p_ring(tmp_path):
    # the ring turns p+ inside the ring's own nwell
    count, text = report(written(tmp_path, "ring_pmos", swap(layers.NSDM, layers.PSDM)), "ring_pmos")
    assert count == 7
    assert "lies in p+ ring 1, where an n+ ring is needed" in text
    assert "p+ ring 1 touches nwell" in text


def test_n_ring_outside_nwell(tmp_path):
    # the unit keeps its own nwell, so only the ring leaves the well
    def change(cell, layout):
        cell.shapes(layout.layer(*layers.NWELL)).clear()
    count, text = report(written(tmp_path, "ring_pmos", change), "ring_pmos")
    assert count == 6
    assert "lies in an n+ ring that is not wholly in nwell" in text


def test_one_licon_taken_out(tmp_path):
    def change(cell, layout):
        cell.flatten(-1, True)
        licons = list(cell.shapes(layout.layer(*layers.LICON)).each())
        ring = kdb.Region(cell.shapes(layout.layer(*layers.TAP)))
        lowest = min((shape for shape in licons if ring.interacting(kdb.Region(shape.bbox())).count()),
                     key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
        cell.shapes(layout.layer(*layers.LICON)).erase(lowest)
    count, text = report(written(tmp_path, "ring_nmos", change), "ring_nmos")
    assert count == 1
    assert "p+ ring 1 leaves more than 0.34 um between its licons" in text


def split_well(bridge=0):
    """Cuts the ring's nwell all round between its hole and the unit's own well, less a bridge that wide."""
    def change(cell, layout):
        nwell = layout.layer(*layers.NWELL)
        tap = kdb.Region(cell.shapes(layout.layer(*layers.TAP))).merged()
        hole = (kdb.Region(tap.bbox()) - tap).bbox()
        unit = kdb.Region()
        for instance in cell.each_inst():
            unit += kdb.Region(instance.cell.begin_shapes_rec(nwell)).transformed(instance.trans)
        inner = unit.bbox().enlarged(50, 50)
        slot = kdb.Region(hole.enlarged(-50, -50)) - kdb.Region(inner)
        slot -= kdb.Region(kdb.Box(hole.left, inner.center().y, inner.left, inner.center().y + bridge))
        well = kdb.Region(cell.shapes(nwell))
        cell.shapes(nwell).clear()
        cell.shapes(nwell).insert(well - slot)
    return change


def well_over_tap(cell, layout):
    cell.shapes(layout.layer(*layers.NWELL)).insert(kdb.Region(cell.shapes(layout.layer(*layers.TAP))).merged())


SPLIT = "lies in n+ ring 1, but in an nwell apart from the ring's"
TOUCHED = "p+ ring 1 touches nwell near"


@pytest.mark.parametrize("name, change, message, count", [
    ("ring_pmos", split_well(), SPLIT, 6), ("ring_nmos", well_over_tap, f"{TOUCHED} (1.005, -0.950) um", 1)])
def test_planted_well_faults(tmp_path, capsys, name, change, message, count):
    assert main([str(written(tmp_path / "plain", name)), name]) == 0
    assert capsys.readouterr().out.endswith(f"{name}: pass\n")
    assert main([str(written(tmp_path / "planted", name, change)), name]) == 1
    out = capsys.readouterr().out
    assert out.count(message) == count and out.count("miss: ") == count, out
    assert out.endswith(f"{name}: FAIL, {count} miss{'es' if count > 1 else ''}\n")


def test_split_well_joined_by_one_grid_step(tmp_path):
    count, text = report(written(tmp_path, "ring_pmos", split_well(bridge=5)), "ring_pmos")
    assert count == 0, text


# drawn rings and the limits

@pytest.mark.parametrize("device, ring", [("nfet", "p"), ("pfet", "n")])
def test_drawn_rings_pass(tmp_path, device, ring):
    count, text = report(ringed_device(tmp_path / "ring.gds", device=device, ring=ring), "ringed")
    assert count == 0, text


@pytest.mark.parametrize("spacing, ok", [(340, True), (510, True), (515, False)])
def test_licon_spacing(tmp_path, spacing, ok):
    count, text = report(ringed_device(tmp_path / "ring.gds", licon_spacing=spacing), "ringed")
    assert (count == 0) is ok, text
    assert ("more than 0.34 um between its licons" in text) is not ok


@pytest.mark.parametrize("spacing, ok", [(360, True), (530, True), (535, False)])
def test_mcon_spacing(tmp_path, spacing, ok):
    count, text = report(ringed_device(tmp_path / "ring.gds", mcon_spacing=spacing), "ringed")
    assert (count == 0) is ok, text
    assert ("more than 0.36 um between its mcons" in text) is not ok


@pytest.mark.parametrize("gap, ok", [(0, True), (5, False)])
def test_drawn_ring_gap(tmp_path, gap, ok):
    count, text = report(ringed_device(tmp_path / "ring.gds", gap=gap), "ringed")
    assert (count == 0) is ok, text
    if not ok:
        assert "a gap of 5 nm" in text


@pytest.mark.parametrize("rings", [[("p", 3060), ("p", 6120)], [("p", 6120), ("p", 3060)]])
def test_the_innermost_ring_is_named_in_either_order(tmp_path, rings):
    count, text = report(ringed_device(tmp_path / "ring.gds", ring=rings), "ringed")
    assert count == 0, text
    assert ring_of(text, "nfet_01v8") == "p+ ring 1"
    row = next(line for line in text.splitlines() if line.startswith("p+ ring 1 "))
    assert "(-1.675, -1.675; 1.675, 1.675)" in row


@pytest.mark.parametrize("rings", [[("n", 3060), ("p", 6120)], [("p", 3060), ("n", 6120)]])
def test_nested_rings_of_both_kinds(tmp_path, rings):
    # without nwell, so the n+ ring is no ring for a pfet and the nfet stays an nfet
    count, text = report(ringed_device(tmp_path / "ring.gds", ring=rings, well="none"), "ringed")
    assert count == 0, text
    assert ring_of(text, "nfet_01v8") == "p+ ring 1"


@pytest.mark.parametrize("bridge, ok", [(5, True), (0, False)])
def test_drawn_well_bridge(tmp_path, bridge, ok):
    count, text = report(ringed_device(tmp_path / "ring.gds", device="pfet", ring="n", slot=(1500, 200),
                                       bridge=bridge), "ringed")
    assert (count == 0) is ok, text
    assert (SPLIT in text) is not ok


@pytest.mark.parametrize("rings", [[("n", 3060), ("n", 6120)], [("n", 6120), ("n", 3060)]])
@pytest.mark.parametrize("half, ok", [(2000, True), (1000, False)])
def test_split_well_in_nested_n_rings(tmp_path, rings, half, ok):
    # a slot between the rings leaves the outer ring a well of its own, which is allowed
    count, text = report(ringed_device(tmp_path / "ring.gds", device="pfet", ring=rings, slot=(half, 200)),
                         "ringed")
    assert ring_of(text, "pfet_01v8") == "n+ ring 1"
    assert count == (0 if ok else 1), text
    assert (SPLIT in text) is not ok


# the ring of side 6120 spans 2915 to 3205 nm from the middle
@pytest.mark.parametrize("place", [
    lambda space: (2000, -1000, 2915 - space, 1000),
    lambda space: (3205 + space, -1000, 4500, 1000),
    lambda space: (3205 + space, 3205 + space, 4500, 4500)], ids=["inside", "outside", "corner"])
@pytest.mark.parametrize("space, ok", [(5, True), (0, False), (-5, False)])
def test_nwell_near_a_p_ring(tmp_path, place, space, ok):
    count, text = report(ringed_device(tmp_path / "ring.gds", nwell=[place(space)]), "ringed")
    assert (count == 0) is ok, text
    assert (TOUCHED in text) is not ok


@pytest.mark.parametrize("order", [1, -1])
def test_nwell_touching_a_p_ring_twice(tmp_path, order):
    boxes = [(-4500, -1000, -3205, 1000), (3205, 500, 4500, 1000)][::order]
    count, text = report(ringed_device(tmp_path / "ring.gds", nwell=boxes), "ringed")
    assert count == 1, text
    assert f"{TOUCHED} (-3.205, 0.000) um and 1 more places" in text


def test_regions(tmp_path):
    gds = written(tmp_path, "ring_nmos")
    count, text = report(gds, "ring_nmos", [(0.2, 0.2, 0.5, 0.8)])
    assert count == 0 and text.count("nfet_01v8 ") == 1
    with pytest.raises(Refused) as caught:
        check(gds, "ring_nmos", [(20.0, 20.0, 21.0, 21.0)])
    assert "holds no MOS gate" in str(caught.value)


# inputs that cannot be checked

def refused(gds, cell):
    with pytest.raises(Refused) as caught:
        check(gds, cell)
    return str(caught.value)


def test_missing_file(tmp_path):
    assert "no such file" in refused(tmp_path / "none.gds", "ring_nmos")


def test_truncated_file(tmp_path):
    whole = written(tmp_path, "ring_nmos").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    assert "not a readable layout" in refused(cut, "ring_nmos")


def test_unknown_top_cell(tmp_path):
    assert "no cell ring_x" in refused(written(tmp_path, "ring_nmos"), "ring_x")


def test_gate_it_cannot_classify(tmp_path):
    assert "cannot classify 8 device(s)" in refused(device_rows(tmp_path / "rows.gds", kind="bare"), "rows")


def test_cell_without_gates(tmp_path):
    assert "holds no MOS gate" in refused(written(tmp_path, "caparray_a"), "caparray_a")


# the command line

def test_exit_codes(tmp_path, capsys):
    assert main([str(written(tmp_path, "ring_nmos")), "ring_nmos"]) == 0
    assert capsys.readouterr().out.endswith("ring_nmos: pass\n")
    assert main([str(written(tmp_path, "nmos_a")), "nmos_a"]) == 1
    assert capsys.readouterr().out.endswith("nmos_a: FAIL, 4 misses\n")
    assert main([str(tmp_path / "none.gds"), "ring_nmos"]) == 2
    assert "no such file" in capsys.readouterr().err


def test_module_runs(tmp_path):
    gds = ringed_device(tmp_path / "ring.gds", device="pfet", ring="p")
    run = subprocess.run([sys.executable, "-m", "kulmo.check.guard_ring", str(gds), "ringed"],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "where an n+ ring is needed" in run.stdout


# the ring generator's spread columns

@pytest.mark.parametrize("free", [340, 700, 1000, 2735, 3285, 5000, 12345])
def test_spread_gaps(free):
    places = spread(0, free, 170, 170)
    edges = [0] + [edge for y in places for edge in (y, y + 170)] + [free]
    gaps = [edges[index + 1] - edges[index] for index in range(0, len(edges), 2)]
    assert all(170 <= gap <= 340 for gap in gaps), gaps
    assert all(y % 5 == 0 for y in places)


@pytest.mark.parametrize("free", [345, 510])
def test_spread_refuses_a_side_it_cannot_contact(free):
    with pytest.raises(ValueError) as caught:
        spread(0, free, 170, 170)
    assert f"a ring side of {free} nm" in str(caught.value)


@pytest.mark.parametrize("device, kind, clearance, width", [
    ("nfet_01v8", "p", 0.27, 0.29), ("nfet_01v8_lvt", "p", 1.0, 0.71), ("pfet_01v8", "n", 0.55, 0.41),
    ("pfet_01v8", "n", 0.3, 0.5)])
def test_generated_rings_pass(tmp_path, layout, device, kind, clearance, width):
    inner = mos_unit(layout, "inner", device, 1.55, 0.2, 3, 1, tap=False)
    built = guard_ring(layout, "ring", inner, kind, clearance=clearance, width=width)
    gds, _ = built.write(tmp_path / "gds", tmp_path / "spice")
    count, text = report(gds, "ring")
    assert count == 0, text
