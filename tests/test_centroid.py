import itertools

import klayout.db as kdb
import pytest

from kulmo.primitives.centroid import mirror, mirror_sequence, pair, parse_pattern
from kulmo.sky130 import layers
from tests.shapes import REACH, beyond_reach, off_grid, region

PAIR = {"device": "nfet_01v8", "w": 1.0, "l": 0.15, "fingers": 2, "pattern": "ABBA", "dummies": 1}
MIRROR = {"device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 2, "ratio": (1, 4), "dummies": 1}


def refused(maker, layout, tmp_path, **change):
    base = PAIR if maker is pair else MIRROR
    with pytest.raises(ValueError) as error:
        maker(layout, "cell", **{**base, **change})
    assert layout.cells() == 0
    assert list(tmp_path.iterdir()) == []
    return str(error.value)


def devices(netlist):
    found = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = (fields[1:5], dict(field.split("=") for field in fields[6:]))
    return found


# patterns

@pytest.mark.parametrize("pattern", ["ABAB", "AABB", "ABBA-BAAB-AABB", "AB-AB"])
def test_pattern_off_centroid_is_refused(layout, tmp_path, pattern):
    message = refused(pair, layout, tmp_path, pattern=pattern)
    assert repr(pattern) in message and "centroid" in message


@pytest.mark.parametrize("pattern", ["ABBABAAB", "ABBABAAB-ABBABAAB"])
def test_pattern_without_symmetry_is_refused(layout, tmp_path, pattern):
    message = refused(pair, layout, tmp_path, pattern=pattern)
    assert repr(pattern) in message and "neither mirror symmetric" in message


@pytest.mark.parametrize("pattern", ["ABCA", "abba", "ABBA BAAB", "ABBA--BAAB", "ABBA-"])
def test_pattern_with_other_letters_is_refused(layout, tmp_path, pattern):
    assert repr(pattern) in refused(pair, layout, tmp_path, pattern=pattern)


@pytest.mark.parametrize("pattern", ["", None, 4])
def test_pattern_that_is_no_text_is_refused(layout, tmp_path, pattern):
    assert "pattern" in refused(pair, layout, tmp_path, pattern=pattern)


def test_rows_of_unequal_length_are_refused(layout, tmp_path):
    assert "unequal" in refused(pair, layout, tmp_path, pattern="ABBA-BA")


def test_unequal_unit_counts_are_refused(layout, tmp_path):
    message = refused(pair, layout, tmp_path, pattern="ABBBA")
    assert "2 A units and 3 B units" in message


@pytest.mark.parametrize("pattern", ["ABBA", "ABBA-BAAB", "AB-BA", "BAAB", "ABBAABBA", "AABB-BBAA-AABB-BBAA"])
def test_centred_patterns_are_drawn(layout, pattern):
    built = pair(layout, "cell", **{**PAIR, "pattern": pattern})
    assert built.params["pattern"] == pattern
    assert region(built.cell, layers.DIFF).count() == len(pattern.split("-"))


def test_parse_pattern_gives_rows():
    assert parse_pattern("ABBA-BAAB") == ["ABBA", "BAAB"]


# sizes

def test_odd_fingers_are_refused(layout, tmp_path):
    message = refused(pair, layout, tmp_path, fingers=3)
    assert "fingers = 3" in message and "even" in message


def test_zero_fingers_are_refused(layout, tmp_path):
    assert "fingers = 0" in refused(pair, layout, tmp_path, fingers=0)


def test_width_off_grid_is_refused(layout, tmp_path):
    assert "w = 1.003" in refused(pair, layout, tmp_path, w=1.003)


def test_length_under_rule_is_refused(layout, tmp_path):
    assert "poly.1a" in refused(pair, layout, tmp_path, l=0.145)


def test_unknown_device_is_refused(layout, tmp_path):
    assert "nokit" in refused(pair, layout, tmp_path, device="nokit")


@pytest.mark.parametrize("device, rule", [("nfet_01v8", "LU.2"), ("pfet_01v8", "LU.3")])
def test_widest_pair_is_reached_from_both_sides(layout, device, rule):
    built = pair(layout, "cell", **{**PAIR, "device": device, "w": 27.66, "pattern": "ABBA-BAAB"})
    assert beyond_reach(built.cell).is_empty()
    assert not beyond_reach(built.cell, REACH - 10).is_empty()


@pytest.mark.parametrize("device, rule", [("nfet_01v8", "LU.2"), ("pfet_01v8", "LU.3")])
def test_one_step_wider_is_refused(layout, tmp_path, device, rule):
    message = refused(pair, layout, tmp_path, device=device, w=27.665)
    assert "w = 27.665" in message and rule in message


def test_wide_pair_without_tap_is_drawn(layout):
    built = pair(layout, "cell", **{**PAIR, "w": 40.0}, tap=False)
    assert built.cell.shapes(layout.layer(*layers.TAP)).is_empty()
    assert "b" not in built.ports


def test_odd_width_puts_the_source_vias_on_the_grid(layout):
    built = pair(layout, "cell", **{**PAIR, "w": 1.005})
    assert off_grid(built.cell) == []


# drawn shapes

def drawn(cell, layer):
    return region(cell, layer)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_two_row_pair_turns_into_itself(layout, device):
    """A half turn about the centre takes every A unit and route onto a B one."""
    built = pair(layout, "cell", **{**PAIR, "device": device, "pattern": "ABBA-BAAB"})
    box = built.cell.bbox()
    turn = kdb.Trans(kdb.Trans.R180, box.left + box.right, box.bottom + box.top)
    for layer in (layers.DIFF, layers.POLY, layers.LICON, layers.LI, layers.MCON, layers.MET1,
                  layers.VIA, layers.MET2, layers.TAP, layers.NPC):
        shapes = drawn(built.cell, layer)
        assert (shapes ^ shapes.transformed(turn)).is_empty(), layer


def test_pair_has_every_finger_on_diffusion(layout):
    built = pair(layout, "cell", **{**PAIR, "pattern": "ABBA-BAAB", "fingers": 4, "dummies": 2})
    gates = drawn(built.cell, layers.POLY) & drawn(built.cell, layers.DIFF)
    assert gates.count() == 2 * (4 * 4 + 2 * 2)


def test_sources_of_all_rows_are_one_met2_net(layout):
    built = pair(layout, "cell", **{**PAIR, "pattern": "ABBA-BAAB"})
    met2 = drawn(built.cell, layers.MET2)
    source = met2.interacting(kdb.Region(built.ports["s"].box))
    assert source.count() == 1
    assert drawn(built.cell, layers.DIFF).interacting(source).count() == 2


# netlists

def test_pair_netlist(layout):
    built = pair(layout, "cell", **{**PAIR, "pattern": "ABBA-BAAB", "fingers": 4, "dummies": 2})
    found = devices(built.netlist)
    assert found["XA"] == (["da", "ga", "s", "b"], {"W": "1.0", "L": "0.15", "m": "16"})
    assert found["XB"] == (["db", "gb", "s", "b"], {"W": "1.0", "L": "0.15", "m": "16"})
    assert found["XD"] == (["s", "s", "s", "b"], {"W": "1.0", "L": "0.15", "m": "8"})
    assert built.pins == ("da", "db", "ga", "gb", "s", "b")


@pytest.mark.parametrize("ratio, reference, output", [((1, 4), 2, 8), ((2, 3), 4, 6), ((3, 1), 6, 2)])
def test_mirror_netlist(layout, ratio, reference, output):
    fingers = 4 if ratio[0] % 2 and ratio[1] % 2 else 2
    built = mirror(layout, "cell", **{**MIRROR, "ratio": ratio, "fingers": fingers})
    found = devices(built.netlist)
    scale = fingers // 2
    assert found["XR"] == (["ref", "ref", "s", "b"], {"W": "1.0", "L": "0.5", "m": str(reference * scale)})
    assert found["XO"] == (["out", "ref", "s", "b"], {"W": "1.0", "L": "0.5", "m": str(output * scale)})


# mirror ratios

@pytest.mark.parametrize("ratio", [(0, 4), (4, 0), (1.5, 2), (2, 2.0), (True, 1), (-1, 2), "1:4", (1, 2, 3), None])
def test_ratio_with_a_bad_term_is_refused(layout, tmp_path, ratio):
    assert "ratio" in refused(mirror, layout, tmp_path, ratio=ratio)


def test_two_odd_terms_need_fingers_in_fours(layout, tmp_path):
    message = refused(mirror, layout, tmp_path, ratio=(1, 1), fingers=2)
    assert "fingers = 2" in message and "1:1" in message
    built = mirror(layout, "cell", **{**MIRROR, "ratio": (1, 1), "fingers": 4})
    assert built.params["sequence"] == "ORRO"


@pytest.mark.parametrize("ratio, sequence", [((1, 4), "OOROO"), ((2, 3), "ORORO"), ((4, 1), "RRORR"),
                                             ((2, 2), "ORRO")])
def test_mirror_sequences(ratio, sequence):
    assert mirror_sequence(*ratio) == sequence


def test_two_odd_counts_have_no_palindrome():
    with pytest.raises(ValueError, match="3:5"):
        mirror_sequence(3, 5)


@pytest.mark.parametrize("reference, output", [pair for pair in itertools.product(range(1, 8), repeat=2)
                                               if not (pair[0] % 2 and pair[1] % 2)])
def test_mirror_sequence_is_a_centred_palindrome(reference, output):
    sequence = mirror_sequence(reference, output)
    assert sequence == sequence[::-1]
    assert sequence.count("R") == reference and sequence.count("O") == output
