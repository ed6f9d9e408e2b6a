import klayout.db as kdb
import pytest

from kulmo.catalogue import MOS_UNITS, ROUTES, build, matched, unit
from kulmo.check.centroid import Extraction, check, top_labels
from kulmo.check.layout import Refused, read
from kulmo.primitives.mos import mos_unit
from kulmo.primitives.rows import routed_rows

NMOS, PMOS = MOS_UNITS["nmos_a"], MOS_UNITS["pmos_a"]
# three fingers end on a drain, so the unit is not its own mirror image
THREE = unit(device="pfet_01v8", w=1.0, l=0.15, fingers=3, dummies=1)
# the pair and load of route_b, wide enough for a 2 mA stub beside a 1 mA one
WIDE = MOS_UNITS["nmos_c"]
METALS = ("li", "met1", "via", "met2", "via2", "met3")


def twin_rows(layout, bottom=NMOS, top=PMOS, flips=(False, True)):
    """Two units a row, the right one mirrored against the left unless flips says otherwise."""
    lower = mos_unit(layout, "lower", **bottom)
    upper = mos_unit(layout, "upper", **top)
    return {"bottom": [(lower, flips[0]), (lower, flips[1])], "top": [(upper, flips[0]), (upper, flips[1])]}


SUB = {"sub": [("bottom", 0, "b"), ("bottom", 1, "b")]}
OUTPUTS = {"outp": [("bottom", 0, "d"), ("top", 0, "d")], "outn": [("bottom", 1, "d"), ("top", 1, "d")], **SUB}


def refused(layout, rows, nets, pairs, **options):
    with pytest.raises(ValueError) as error:
        routed_rows(layout, "rows", rows, nets, pairs=pairs, **options)
    assert layout.cell("rows") is None
    return str(error.value)


def net_images(tmp_path, built, first, second):
    """Each layer of two nets read back from the GDS: their areas in nm2 and whether one is the image of the
    other about the cell's centre line."""
    gds, _ = built.write(tmp_path / "gds", tmp_path / "spice")
    layout, top = read(str(gds), built.name)
    labels = top_labels(layout, top)
    axis2 = top.bbox().width()
    extraction = Extraction(layout, top)
    nets = {net.cluster_id: net for net in extraction.circuit.each_net()}
    one, other = (nets[extraction.resolve(labels, name)] for name in (first, second))
    flip = kdb.Trans(kdb.Trans.M90, kdb.Vector(axis2, 0))
    found = {}
    for metal in METALS:
        mine = extraction.l2n.shapes_of_net(one, extraction.regions[metal], True).merged()
        theirs = extraction.l2n.shapes_of_net(other, extraction.regions[metal], True).merged()
        found[metal] = (mine.area(), theirs.area(), (mine.transformed(flip) ^ theirs).is_empty())
    return gds, found


def assert_mirrored(tmp_path, built, pair):
    gds, found = net_images(tmp_path, built, *pair)
    for metal, (one, other, mirrored) in found.items():
        assert one == other and mirrored, (metal, one, other)
    assert found["met1"][0] > 0 and found["met2"][0] > 0
    lines, misses = check(str(gds), built.name, mirror=list(pair))
    assert misses == 0, "\n".join(lines)


# accepted pairs

@pytest.mark.parametrize("pair", [("outp", "outn"), ("outn", "outp")], ids="-".join)
@pytest.mark.parametrize("currents", [{}, {"outp": 0.2, "outn": 0.1}, {"outp": 0.1, "outn": 0.2}],
                         ids=["none", "outp-larger", "outn-larger"])
@pytest.mark.parametrize("gap", [1.27, 1.275])
def test_mirrored_pair_draws_equal_metal(layout, tmp_path, pair, currents, gap):
    built = routed_rows(layout, "rows", twin_rows(layout), OUTPUTS, pairs=[pair], currents=currents, gap=gap)
    assert_mirrored(tmp_path, built, pair)


def test_pair_stubs_stay_images_beside_other_nets(layout, tmp_path):
    # the left unit also carries a 2 mA tail and the right one nothing else, so each keeps room for the
    # other's stubs
    lower = mos_unit(layout, "lower", **WIDE)
    rows = {"bottom": [(lower, False), (lower, True)], "top": [(lower, False), (lower, True)]}
    nets = {"outp": [("bottom", 0, "d"), ("top", 0, "d")], "outn": [("bottom", 1, "d"), ("top", 1, "d")],
            "tail": [("bottom", 0, "s"), ("top", 0, "s")],
            "sub": [(row, index, "b") for row in ("bottom", "top") for index in range(2)]}
    built = routed_rows(layout, "rows", rows, nets, pairs=[("outp", "outn")],
                        currents={"outp": 1.0, "outn": 1.0, "tail": 2.0})
    assert_mirrored(tmp_path, built, ("outp", "outn"))


def test_twin_too_narrow_for_both_sets_of_stubs_is_refused(layout):
    rows = twin_rows(layout)
    nets = {**OUTPUTS, "tail": [("bottom", 0, "s"), ("top", 0, "s")]}
    message = refused(layout, rows, nets, [("outp", "outn")], currents={"tail": 2.0})
    assert "too narrow for stubs to d, s, b with those of unit 1 at its image" in message


@pytest.mark.parametrize("name", ROUTES)
def test_catalogue_pairs_run_in_make_centroid(tmp_path, name):
    runs = [arguments for cell, arguments in matched() if cell == name and "--mirror" in arguments]
    pairs = ROUTES[name].get("pairs", [])
    assert runs == [["--mirror", *pair] for pair in pairs]
    if pairs:
        built = build(name)
        for pair in pairs:
            assert_mirrored(tmp_path, built, pair)


def test_mirrored_gate_pair_passes_the_check(layout, tmp_path):
    nets = {"inp": [("bottom", 0, "g"), ("top", 0, "g")], "inn": [("bottom", 1, "g"), ("top", 1, "g")], **SUB}
    built = routed_rows(layout, "rows", twin_rows(layout), nets, pairs=[("inp", "inn")])
    assert_mirrored(tmp_path, built, ("inp", "inn"))


# pairs without images

def one_each(layout):
    lower = mos_unit(layout, "lower", **NMOS)
    upper = mos_unit(layout, "upper", **PMOS)
    return {"bottom": [(lower, False)], "top": [(upper, False)]}


# the first four were clean in DRC and LVS and failed the centroid check. Each case gives the port named and
# the reason for the pair (outp, outn) and then for (outn, outp).
MISSING = [
    pytest.param(one_each, {"outp": [("bottom", 0, "d"), ("top", 0, "d")],
                            "outn": [("bottom", 0, "s"), ("top", 0, "s")]},
                 ("('bottom', 0, 'd') of outp", "its unit is its own image"),
                 ("('bottom', 0, 's') of outn", "its unit is its own image"), id="own-image"),
    pytest.param(twin_rows, {"outp": [("bottom", 0, "d"), ("top", 0, "d")],
                             "outn": [("bottom", 1, "s"), ("top", 1, "s")], **SUB},
                 ("('bottom', 0, 'd') of outp", "port d of unit 1 at its image is on no net"),
                 ("('bottom', 1, 's') of outn", "port s of unit 0 at its image is on no net"), id="other-port"),
    pytest.param(lambda layout: twin_rows(layout, PMOS, PMOS),
                 {"outp": [("bottom", 0, "d"), ("top", 0, "g")], "outn": [("bottom", 1, "s"), ("top", 1, "b")]},
                 ("('bottom', 0, 'd') of outp", "port d of unit 1 at its image is on no net"),
                 ("('bottom', 1, 's') of outn", "port s of unit 0 at its image is on no net"), id="mixed-ports"),
    pytest.param(lambda layout: twin_rows(layout, THREE, THREE, (False, False)),
                 {"outp": [("bottom", 0, "d"), ("top", 0, "d")], "outn": [("bottom", 1, "d"), ("top", 1, "d")]},
                 ("('bottom', 0, 'd') of outp", "unit 1 at its image is not mirrored against it"),
                 ("('bottom', 1, 'd') of outn", "unit 0 at its image is not mirrored against it"), id="not-flipped"),
    pytest.param(lambda layout: {"bottom": [(mos_unit(layout, "left", **NMOS), False),
                                            (mos_unit(layout, "right", **{**NMOS, "w": 1.005}), True)],
                                 "top": [(mos_unit(layout, "upper", **PMOS), False),
                                         (mos_unit(layout, "upper_right", **PMOS), True)]},
                 OUTPUTS, ("('bottom', 0, 'd') of outp", "unit 1 at its image has other parameters"),
                 ("('bottom', 1, 'd') of outn", "unit 0 at its image has other parameters"), id="width-5nm-over"),
    pytest.param(lambda layout: twin_rows(layout, NMOS, NMOS),
                 {"outp": [("bottom", 0, "d"), ("top", 0, "g")], "outn": [("top", 1, "d"), ("bottom", 1, "g")],
                  "sub": [(row, index, "b") for row in ("bottom", "top") for index in range(2)]},
                 ("('bottom', 0, 'd') of outp", "port d of unit 1 at its image is on no net"),
                 ("('top', 1, 'd') of outn", "port d of unit 0 at its image is on no net"), id="other-row"),
    pytest.param(lambda layout: {"bottom": [(mos_unit(layout, "lower", **NMOS), False),
                                            (mos_unit(layout, "middle", **NMOS), False),
                                            (mos_unit(layout, "lower_b", **MOS_UNITS["nmos_b"]), True)],
                                 "top": [(mos_unit(layout, "upper", **PMOS), False)]},
                 {"outp": [("bottom", 0, "d"), ("top", 0, "d")], "outn": [("bottom", 2, "d"), ("top", 0, "s")],
                  "sub": [("bottom", index, "b") for index in range(3)]},
                 ("('bottom', 0, 'd') of outp", "no unit of the bottom row lies at its image"),
                 ("('bottom', 2, 'd') of outn", "no unit of the bottom row lies at its image"), id="nothing-there"),
    pytest.param(twin_rows, {**OUTPUTS, "outp": OUTPUTS["outp"] + [("bottom", 0, "g")]},
                 ("('bottom', 0, 'g') of outp", "port g of unit 1 at its image is on no net"),
                 ("('bottom', 0, 'g') of outp", "port g of unit 1 at its image is on no net"), id="extra-on-outp"),
    pytest.param(twin_rows, {**OUTPUTS, "outn": OUTPUTS["outn"] + [("bottom", 1, "g")]},
                 ("('bottom', 1, 'g') of outn", "port g of unit 0 at its image is on no net"),
                 ("('bottom', 1, 'g') of outn", "port g of unit 0 at its image is on no net"), id="extra-on-outn"),
]


@pytest.mark.parametrize("rows, nets, forward, backward", MISSING)
@pytest.mark.parametrize("pair", [("outp", "outn"), ("outn", "outp")], ids="-".join)
def test_pair_without_images_is_refused(layout, rows, nets, forward, backward, pair):
    port, reason = forward if pair == ("outp", "outn") else backward
    message = refused(layout, rows(layout), nets, [pair])
    assert message.startswith(f"pair ({pair[0]}, {pair[1]}): port {port} has no image")
    assert message.endswith(f"because {reason}")


@pytest.mark.parametrize("pairs, text", [
    pytest.param([("outp", "outp")], "pairs: ('outp', 'outp') is not two of the nets", id="one-net-twice"),
    pytest.param([("outp", "outn"), ("outn", "sub")], "pairs: net outn is in two pairs", id="net-in-two-pairs"),
    pytest.param([("outp",)], "pairs: ('outp',) is not two of the nets", id="one-net"),
    pytest.param([("outp", "outm")], "pairs: ('outp', 'outm') is not two of the nets", id="unknown-net"),
    pytest.param(["outp"], "pairs: 'outp' is not two of the nets", id="bare-name"),
])
def test_garbled_pairs_are_refused(layout, pairs, text):
    assert refused(layout, twin_rows(layout), OUTPUTS, pairs) == text


# rows at an odd gap

def unit_spans(built, rows):
    """(left, right) of the units of each row, left to right, with the cell's width."""
    names = {unit.name for row in rows.values() for unit, _ in row}
    spans = {}
    for instance in built.cell.each_inst():
        if instance.cell.name not in names:
            continue
        box = instance.bbox()
        spans.setdefault(box.bottom, []).append((box.left, box.right))
    return [sorted(row) for _, row in sorted(spans.items())], built.cell.bbox().width()


def spacings(row):
    return [following[0] - previous[1] for previous, following in zip(row, row[1:])]


@pytest.mark.parametrize("gap, gaps", [(1.27, [1270, 1270, 1270]), (1.275, [1275, 1280, 1275])])
def test_symmetric_row_keeps_images_at_an_odd_gap(layout, tmp_path, gap, gaps):
    outer = mos_unit(layout, "outer", **NMOS)
    inner = mos_unit(layout, "inner", **MOS_UNITS["nmos_b"])
    upper = mos_unit(layout, "upper", **PMOS)
    rows = {"bottom": [(outer, False), (inner, False), (inner, True), (outer, True)],
            "top": [(upper, False), (upper, True)]}
    nets = {"outp": [("bottom", 1, "d"), ("top", 0, "d")], "outn": [("bottom", 2, "d"), ("top", 1, "d")],
            "sub": [("bottom", index, "b") for index in range(4)]}
    built = routed_rows(layout, "rows", rows, nets, pairs=[("outp", "outn")], gap=gap)
    (bottom, top), width = unit_spans(built, rows)
    assert spacings(bottom) == gaps
    for row in (bottom, top):
        assert [(width - right, width - left) for left, right in reversed(row)] == row
    assert_mirrored(tmp_path, built, ("outp", "outn"))


def test_odd_unit_at_the_centre_moves_half_a_step_left(layout):
    # an nfet with two tap rows is an odd number of 5 nm steps wide
    wide = mos_unit(layout, "wide", "nfet_01v8", 15.0, 0.15, 2, 1)
    outer = mos_unit(layout, "outer", **NMOS)
    assert wide.cell.bbox().width() % 10 == 5
    upper = mos_unit(layout, "upper", **PMOS)
    rows = {"bottom": [(outer, False), (wide, False), (outer, True)], "top": [(upper, False)]}
    nets = {"outp": [("bottom", 0, "d"), ("bottom", 0, "g")], "outn": [("bottom", 2, "d"), ("bottom", 2, "g")],
            "sub": [("bottom", index, "b") for index in range(3)]}
    built = routed_rows(layout, "rows", rows, nets, pairs=[("outp", "outn")])
    (bottom, _), width = unit_spans(built, rows)
    assert spacings(bottom) == [1270, 1275]
    assert (width - bottom[2][1], width - bottom[2][0]) == bottom[0]
