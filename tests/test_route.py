import itertools
import math
import random
import shutil
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from kulmo.catalogue import MOS_UNITS, ROUTES, build, new_layout
from kulmo.primitives.base import Canvas
from kulmo.primitives.mos import mos_unit
from kulmo.primitives.rows import routed_rows, stub_widths
from kulmo.route import lef, plan, route
from kulmo.route.channel import branch_widths
from kulmo.sky130 import layers

CASES = Path(__file__).parent / "cases" / "lef"

# Black's equation with n = 2 and Ea = 0.9 eV, from Tj = 90 C in the LEF to 125 C
BOLTZMANN = 8.617333262e-5
DERATE = math.exp(0.9 / (2 * BOLTZMANN) * (1 / 398.15 - 1 / 363.15))

# the kit's LEF at 90 C, mA per um of width and mA per cut
DENSITY = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "via": 0.29, "via2": 0.48}
# narrow and wide spacing in nm, the wide one for shapes over 3 um
SPACING = {"met1": (140, 280), "met2": (140, 280), "met3": (300, 400)}
DRAWN = {"met1": layers.MET1, "via": layers.VIA, "met2": layers.MET2, "via2": layers.VIA2, "met3": layers.MET3}
PAIRS = [("met1", "met2"), ("met2", "met3")]


@pytest.fixture(scope="module")
def technology():
    return lef.read()


def draw(layout, technology, pins, left=0, right=20, **options):
    canvas = Canvas(layout, "channel")
    return canvas, route(canvas, pins, left, right, technology=technology, **options)


def refused(layout, technology, pins, left=0, right=20, **options):
    canvas = Canvas(layout, "channel")
    with pytest.raises(ValueError) as error:
        route(canvas, pins, left, right, technology=technology, **options)
    assert canvas.cell.is_empty()
    assert layout.cells() == 1
    return str(error.value)


def drawn(channel, net):
    """Every box of a net with its metal, in channel coordinates."""
    return [(channel.trunk, net.trunk)] + [(channel.branch, box) for box in net.branches + net.fills]


# read back from the drawn cell

def flattened(cell):
    layout = new_layout()
    top = layout.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(True)
    return layout, top


class Extraction:
    """Metal clusters of a cell joined through via and via2."""

    def __init__(self, cell):
        self.layout, self.cell = flattened(cell)
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.cell, []))
        self.layers = {name: self.l2n.make_layer(self.layout.layer(*layer), name) for name, layer in DRAWN.items()}
        for name in ("met1", "met2", "met3"):
            self.l2n.connect(self.layers[name])
        for lower, cut, upper in (("met1", "via", "met2"), ("met2", "via2", "met3")):
            self.l2n.connect(self.layers[lower], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[upper])
        self.l2n.extract_netlist()

    def probe(self, metal, point):
        net = self.l2n.probe_net(self.layers[metal], point)
        return None if net is None else net.cluster_id

    def clusters(self):
        return len(list(self.l2n.netlist().circuit_by_name(self.cell.name).each_net()))

    def shapes(self, metal, point):
        net = self.l2n.probe_net(self.layers[metal], point)
        return {name: self.l2n.shapes_of_net(net, layer, True) for name, layer in self.layers.items()}


def channel_clusters(extraction, channel, bottom=0):
    lift = kdb.Vector(0, bottom)
    return {net.name: {extraction.probe(metal, box.moved(lift).center()) for metal, box in drawn(channel, net)}
            for net in channel.nets.values()}


def net_shapes(extraction, channel, bottom=0):
    return {net.name: extraction.shapes(channel.trunk, net.trunk.moved(kdb.Vector(0, bottom)).center())
            for net in channel.nets.values()}


def unit_places(built, name):
    """The unit instance at each (row, index), rows told apart by height and units by x."""
    instances = [instance for instance in built.cell.each_inst() if instance.cell.name.startswith(f"{name}_")]
    low = min(instance.bbox().bottom for instance in instances)
    places = {}
    for row in ("bottom", "top"):
        members = sorted((instance for instance in instances if (instance.bbox().bottom == low) == (row == "bottom")),
                         key=lambda instance: instance.bbox().left)
        for index, instance in enumerate(members):
            places[row, index] = instance
    return places


def channel_base(built, name):
    places = unit_places(built, name)
    return max(instance.bbox().top for (row, _), instance in places.items() if row == "bottom")


def too_close(shapes, metals):
    """Pairs of nets closer on a metal than the spacing the wider of their shapes needs."""
    found = []
    for metal in metals:
        narrow, wide = SPACING[metal]
        for first, second in itertools.permutations(shapes, 2):
            mine, other = shapes[first][metal], shapes[second][metal]
            # an opening by just over 1.5 um keeps the parts of a shape wider than 3 um
            broad = mine.sized(-1502).sized(1502)
            if (not (mine & other).is_empty() or not mine.separation_check(other, narrow).is_empty()
                    or not broad.separation_check(other, wide).is_empty()):
                found.append((metal, first, second))
    return found


# random channels

def random_channel(seed, technology):
    """Nets of two to four pins on random edges, drawn again until the channel plans."""
    rng = random.Random(seed)
    for _ in range(200):
        pair = rng.choice(PAIRS)
        names = [f"n{index}" for index in range(rng.randint(3, 9))]
        currents = {name: rng.choice([0, 0, 0, 0.5, 1.0, 2.4, 3.0]) for name in names}
        widths = branch_widths(currents, pair, [], technology)
        edges = {"bottom": [], "top": []}
        for name in names:
            for _ in range(rng.randint(2, 4)):
                edges[rng.choice(list(edges))].append(name)
        pins, right = [], 0
        for edge, members in edges.items():
            rng.shuffle(members)
            x = 0
            for name in members:
                x += widths[name] // 2 + 500 + 5 * rng.randint(0, 300)
                pins.append((name, x / 1000, edge))
                x += widths[name] // 2
            right = max(right, x + 1000)
        if any(sum(pin[0] == name for pin in pins) < 2 for name in names):
            continue
        try:
            plan(pins, 0, right / 1000, pair, (), currents, technology)
        except ValueError:
            continue
        return pins, right / 1000, pair, currents
    raise AssertionError(f"no channel of seed {seed} plans")


def unconstrained_channel(seed):
    """Bottom pins on whole microns and top pins half way between, so no top branch meets a bottom one."""
    rng = random.Random(seed)
    bottoms = rng.sample(range(1, 30), 24)
    tops = rng.sample(range(1, 30), 24)
    pins = []
    for index in range(8):
        spots = [(bottoms.pop(), "bottom") if rng.random() < 0.5 else (tops.pop() + 0.5, "top")
                 for _ in range(rng.randint(2, 3))]
        pins += [(f"n{index}", x, edge) for x, edge in spots]
    return pins


# tracks and constraints

@pytest.mark.parametrize("seed", range(6))
def test_tracks_equal_density_without_vertical_constraints(layout, technology, seed):
    pins = unconstrained_channel(seed)
    _, channel = draw(layout, technology, pins, right=31)
    assert channel.depth == 1
    assert len(channel.tracks) == channel.density

    # met1 trunks of 0.32 um each keep half of the 0.14 um spacing
    events = sorted([(net.trunk.left - 70, 1) for net in channel.nets.values()]
                    + [(net.trunk.right + 70, -1) for net in channel.nets.values()])
    assert channel.density == max(itertools.accumulate(step for _, step in events))


def test_constraint_chain_stacks_the_tracks(layout, technology):
    pins = [("first", 1, "bottom"), ("first", 3, "top"), ("second", 3, "bottom"), ("second", 5, "top"),
            ("third", 5, "bottom"), ("third", 7, "top")]
    _, channel = draw(layout, technology, pins, right=8)
    nets = channel.nets
    assert channel.density == 2
    assert channel.depth == 3
    assert len(channel.tracks) >= 3
    assert nets["first"].track < nets["second"].track < nets["third"].track
    assert nets["first"].bottom > nets["second"].top
    assert nets["second"].bottom > nets["third"].top


def test_two_net_cycle_is_refused_naming_both(layout, technology):
    pins = [("sense", 1, "bottom"), ("sense", 3, "top"), ("drive", 3, "bottom"), ("drive", 1, "top")]
    message = refused(layout, technology, pins, right=5)
    assert "cycle" in message
    assert "sense" in message and "drive" in message


def test_cycle_is_named_in_order_of_net_names(technology):
    # sense lies in two cycles, with drive and with bias, so the search order decides which is named
    pins = [("sense", 2, "top"), ("sense", 6, "top"), ("sense", 4, "bottom"), ("sense", 8, "bottom"),
            ("drive", 6, "bottom"), ("drive", 8, "top"), ("bias", 2, "bottom"), ("bias", 4, "top")]
    rng = random.Random(5)
    messages = set()
    for attempt in range(60):
        order = list(pins)
        if attempt % 2:
            rng.shuffle(order)
        with pytest.raises(ValueError) as error:
            plan(order, 0, 10, ("met1", "met2"), (), None, technology)
        messages.add(str(error.value))
    assert messages == {"the vertical constraints of nets bias, sense form a cycle"}


@pytest.mark.parametrize("name", ROUTES)
def test_catalogue_tracks_cover_density_and_depth(name):
    channel = build(name).channel
    assert len(channel.tracks) >= max(channel.density, channel.depth)


def test_catalogue_scrambled_channel_is_seven_deep():
    assert build("route_c").channel.depth == 7


# mirrored pairs

def pair_pins(axis=10.0):
    return [("outp", 2, "bottom"), ("outp", 4, "top"), ("outn", 2 * axis - 2, "bottom"), ("outn", 2 * axis - 4, "top"),
            ("bias", 8, "bottom"), ("bias", 12, "top"), ("tail", 7, "bottom"), ("tail", 13.5, "bottom")]


@pytest.mark.parametrize("pair", PAIRS)
@pytest.mark.parametrize("currents", [{}, {"outp": 2.0, "outn": 0.5}, {"outp": 0.5, "outn": 2.0}],
                         ids=["equal", "outp-larger", "outn-larger"])
def test_mirrored_pair_shapes_reflect_onto_each_other(layout, technology, pair, currents):
    canvas, channel = draw(layout, technology, pair_pins(), layers=pair, pairs=[("outp", "outn", 10)],
                           currents=currents, bottom=1000)
    shapes = net_shapes(Extraction(canvas.cell), channel, 1000)
    flip = kdb.Trans(kdb.Trans.M90, 20000, 0)
    for metal in (channel.trunk, channel.cut, channel.branch):
        assert not shapes["outp"][metal].is_empty(), metal
        assert (shapes["outp"][metal].transformed(flip) ^ shapes["outn"][metal]).is_empty(), metal
    assert channel.nets["outp"].length == channel.nets["outn"].length


def test_catalogue_pair_is_mirrored_with_its_units():
    built = build("route_b")
    extraction = Extraction(built.cell)
    channel = built.channel
    _, _, axis = channel.pairs[0]
    base = channel_base(built, "route_b")
    shapes = net_shapes(extraction, channel, base)
    flip = kdb.Trans(kdb.Trans.M90, 2 * axis, 0)
    for metal in ("met1", "via", "met2"):
        assert (shapes["outp"][metal].transformed(flip) ^ shapes["outn"][metal]).is_empty(), metal
    assert channel.nets["outp"].length == channel.nets["outn"].length


@pytest.mark.parametrize("edge, shift", [("bottom", 0.005), ("top", -0.005)])
def test_pair_pin_off_mirror_image_is_refused(layout, technology, edge, shift):
    pins = [(net, x + shift, side) if (net, side) == ("outn", edge) else (net, x, side)
            for net, x, side in pair_pins()]
    message = refused(layout, technology, pins, pairs=[("outp", "outn", 10)])
    assert "pair (outp, outn)" in message
    assert "mirror images" in message


def test_pair_axis_off_the_mirror_line_is_refused(layout, technology):
    message = refused(layout, technology, pair_pins(), pairs=[("outp", "outn", 10.005)])
    assert "pair (outp, outn)" in message


@pytest.mark.parametrize("order", [("outp", "outn"), ("outn", "outp")], ids="-".join)
def test_pair_trunk_reaches_the_axis_at_its_spacing(layout, technology, order):
    # a met3 trunk over one 0.37 um junction is lengthened to 0.65 um for the area rule, so it ends
    # at 1.325 um and keeps half of the 0.3 um spacing from an axis at 1.475 um
    def pins(axis):
        return [("outp", 1, "bottom"), ("outp", 1, "top"), ("outn", 2 * axis - 1, "bottom"),
                ("outn", 2 * axis - 1, "top")]

    _, channel = draw(layout, technology, pins(1.475), right=4, layers=("met2", "met3"),
                      pairs=[(*order, 1.475)])
    assert channel.nets["outn"].trunk.left - channel.nets["outp"].trunk.right == 300

    message = refused(new_layout(), technology, pins(1.47), right=4, layers=("met2", "met3"),
                      pairs=[(*order, 1.47)])
    assert f"pair ({order[0]}, {order[1]})" in message
    assert "crosses the axis" in message


@pytest.mark.parametrize("currents", [{"outp": 2.0, "outn": 0.5}, {"outp": 0.5, "outn": 2.0}],
                         ids=["outp-larger", "outn-larger"])
def test_pair_takes_the_larger_sizes(technology, currents):
    channel = plan(pair_pins(), 0, 20, ("met1", "met2"), [("outp", "outn", 10)], currents, technology)
    for name in ("outp", "outn"):
        net = channel.nets[name]
        assert (net.branch_width, net.trunk_width, net.cuts) == (2530, 2530, 25), name
    widths = branch_widths(currents, ("met1", "met2"), [("outp", "outn")], technology)
    assert widths == {"outp": 2530, "outn": 2530}


# wire widths and cut counts

def junction_cuts(extraction, channel, net):
    """Cuts drawn in each junction of a net's trunk with its branches."""
    cuts = extraction.shapes(channel.trunk, net.trunk.center())[channel.cut]
    return [cuts.inside(kdb.Region(branch & net.trunk)).count() for branch in net.branches]


def test_two_milliamps_on_met1_and_met2(layout, technology):
    # 2 mA needs 2 / (2.8 x 0.2825) = 2.528 um, so 2.53 um, and ceil(2 / (0.29 x 0.2825)) = 25 via
    assert 2 / (DENSITY["met2"] * DERATE) == pytest.approx(2.528, abs=5e-4)
    assert math.ceil(2 / (DENSITY["via"] * DERATE)) == 25

    canvas, channel = draw(layout, technology, [("tail", 3, "bottom"), ("tail", 8, "top")], right=12,
                           currents={"tail": 2.0})
    net = channel.nets["tail"]
    assert (net.branch_width, net.trunk_width, net.cuts) == (2530, 2530, 25)
    assert min(junction_cuts(Extraction(canvas.cell), channel, net)) >= 25


def test_two_milliamps_on_met2_and_met3(layout, technology):
    # 2 mA needs 2 / (6.8 x 0.2825) = 1.041 um of met3, so 1.05 um, and ceil(2 / (0.48 x 0.2825)) = 15 via2.
    # a 2.53 by 1.05 um junction holds 6 x 2 of them at the 0.4 um pitch, so the trunk grows by one pitch
    # to 1.45 um and holds 6 x 3
    assert math.ceil(2 / (DENSITY["met3"] * DERATE) * 100) / 100 == 1.05
    assert math.ceil(2 / (DENSITY["via2"] * DERATE)) == 15

    canvas, channel = draw(layout, technology, [("tail", 3, "bottom"), ("tail", 8, "top")], right=12,
                           layers=("met2", "met3"), currents={"tail": 2.0})
    net = channel.nets["tail"]
    assert (channel.trunk, channel.branch, channel.cut) == ("met3", "met2", "via2")
    assert (net.branch_width, net.trunk_width, net.cuts) == (2530, 1450, 15)
    assert junction_cuts(Extraction(canvas.cell), channel, net) == [18, 18]


@pytest.mark.parametrize("pair, pad", [(("met1", "met2"), 320), (("met2", "met3"), 370)])
def test_current_past_the_minimum_width_widens_the_branch(technology, pair, pad):
    # the narrowest branch is the cut's pad, 0.15 + 2 x 0.085 um for via and 0.2 + 2 x 0.085 um for via2
    carried = pad / 1000 * DENSITY["met2"] * DERATE
    for current, width in ((0, pad), (carried, pad), (carried * 1.001, pad + 10)):
        channel = plan([("tail", 3, "bottom"), ("tail", 8, "top")], 0, 12, pair, (), {"tail": current}, technology)
        assert channel.nets["tail"].branch_width == width, current


@pytest.mark.parametrize("pair, cut", [(("met1", "met2"), "via"), (("met2", "met3"), "via2")])
def test_current_past_two_cuts_takes_a_third(technology, pair, cut):
    carried = 2 * DENSITY[cut] * DERATE
    for current, count in ((carried, 2), (carried * 1.001, 3)):
        channel = plan([("tail", 3, "bottom"), ("tail", 8, "top")], 0, 12, pair, (), {"tail": current}, technology)
        assert channel.nets["tail"].cuts == count, current


def test_current_past_one_cut_grows_the_trunk(technology):
    # a 0.32 um junction holds one via, so a second grows the met1 trunk by a 0.32 um pitch
    carried = DENSITY["via"] * DERATE
    for current, width in ((carried, 320), (carried * 1.001, 640)):
        channel = plan([("tail", 3, "bottom"), ("tail", 8, "top")], 0, 12, ("met1", "met2"), (), {"tail": current},
                       technology)
        assert channel.nets["tail"].trunk_width == width, current


def test_unloaded_met3_trunk_takes_the_via2_pad(technology):
    channel = plan([("tail", 3, "bottom"), ("tail", 8, "top")], 0, 12, ("met2", "met3"), (), None, technology)
    assert channel.nets["tail"].trunk_width == 370


def test_layer_order_is_free(technology):
    pins = [("tail", 3, "bottom"), ("tail", 8, "top")]
    forward = plan(pins, 0, 12, ("met1", "met2"), (), None, technology)
    backward = plan(pins, 0, 12, ("met2", "met1"), (), None, technology)
    assert (backward.trunk, backward.branch) == ("met1", "met2")
    assert backward.nets["tail"].trunk == forward.nets["tail"].trunk


# refused inputs

@pytest.mark.parametrize("pins, options, text", [
    pytest.param([("sense", 1.002, "bottom"), ("sense", 3, "top")], {}, "pin sense at x = 1.002 um is off",
                 id="pin-off-grid"),
    pytest.param([("sense", 0.155, "bottom"), ("sense", 3, "top")], {}, "pin sense at x = 0.155 um",
                 id="pin-left-of-channel"),
    pytest.param([("sense", 3, "bottom"), ("sense", 19.845, "top")], {}, "pin sense at x = 19.845 um",
                 id="pin-right-of-channel"),
    pytest.param([("sense", 1, "bottom"), ("drive", 2, "bottom"), ("drive", 4, "top")], {},
                 "net sense has one pin", id="one-pin"),
    pytest.param([("sense", 1, "bottom"), ("sense", 3, "top"), ("drive", 1, "bottom"), ("drive", 4, "top")], {},
                 ("sense", "drive", "pins on one position, x = 1 um"), id="shared-position"),
    pytest.param([("sense", 1, "bottom"), ("sense", 3, "top")], {"layers": ("met1", "metal2")},
                 "layer = 'metal2'", id="unknown-layer"),
    pytest.param([("sense", 1, "bottom"), ("sense", 3, "top")], {"layers": ("met1", "met3")},
                 "layers = ('met1', 'met3')", id="layers-not-adjacent"),
    pytest.param([("sense", 1, "left"), ("sense", 3, "top")], {}, "edge must be", id="unknown-edge"),
    pytest.param([], {}, "pins = []", id="no-pins"),
    pytest.param([("sense", 1, "bottom"), ("sense", 3, "top")], {"pairs": [("sense", "drive", 5)]},
                 "net 'drive' has no pin", id="pair-without-pins"),
    pytest.param([("sense", 1, "bottom"), ("sense", 3, "top")], {"currents": {"drive": 1.0}},
                 "net 'drive' has no pin", id="current-without-pins"),
    pytest.param([("sense", 1, "bottom"), ("sense", 3, "top")], {"currents": {"sense": -1.0}},
                 "sense = -1.0", id="negative-current"),
    pytest.param([("sense", 1, "bottom"), ("sense", 3, "top")], {"currents": {"sense": "2"}},
                 "sense = '2'", id="current-as-text"),
    pytest.param([("sense", 1, "bottom"), ("sense", 3, "top")], {"currents": {"sense": math.inf}},
                 "sense = inf", id="infinite-current"),
])
def test_bad_input_is_refused_before_drawing(layout, technology, pins, options, text):
    message = refused(layout, technology, pins, **options)
    for fragment in [text] if isinstance(text, str) else text:
        assert fragment in message


@pytest.mark.parametrize("left", [0, 5])
def test_pin_at_the_channel_edges_is_accepted(layout, technology, left):
    _, channel = draw(layout, technology, [("sense", left + 0.16, "bottom"), ("sense", 19.84, "top")], left=left)
    assert (channel.nets["sense"].trunk.left, channel.nets["sense"].trunk.right) == (left * 1000, 20000)


def test_pin_left_of_a_shifted_channel_is_refused(layout, technology):
    assert "pin sense at x = 5.155 um" in refused(layout, technology, [("sense", 5.155, "bottom"),
                                                                       ("sense", 9, "top")], left=5)


def test_trunk_lengthened_past_the_edge_is_refused(layout, technology):
    # 0.24 um2 of met3 over a 0.37 um junction needs 0.65 um, 0.14 um more each side
    _, channel = draw(layout, technology, [("sense", 0.325, "bottom"), ("sense", 0.325, "top")], right=4,
                      layers=("met2", "met3"))
    assert channel.nets["sense"].trunk.left == 0
    message = refused(new_layout(), technology, [("sense", 0.32, "bottom"), ("sense", 0.32, "top")], right=4,
                      layers=("met2", "met3"))
    assert "net sense" in message and "area rule" in message


def kit_tree(root, source=None):
    path = root / lef.LEF
    if source is not None:
        path.parent.mkdir(parents=True)
        shutil.copy(source, path)
    return path


def test_missing_kit_lef_is_refused_before_drawing(layout, monkeypatch, tmp_path):
    path = kit_tree(tmp_path / "nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert str(path) in refused(layout, None, [("sense", 1, "bottom"), ("sense", 3, "top")])


def test_garbled_kit_lef_is_refused_before_drawing(layout, monkeypatch, tmp_path):
    path = kit_tree(tmp_path, CASES / "width_word.lef")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert f"{path}:34:" in refused(layout, None, [("sense", 1, "bottom"), ("sense", 3, "top")])


def test_unset_pdk_root_is_refused_before_drawing(layout, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert "PDK_ROOT" in refused(layout, None, [("sense", 1, "bottom"), ("sense", 3, "top")])


# spacing

@pytest.mark.parametrize("gap, passes", [(0.46, True), (0.455, False)])
def test_narrow_pins_at_the_spacing_limit(layout, technology, gap, passes):
    pins = [("sense", 2, "bottom"), ("sense", 5, "top"), ("drive", 2 + gap, "bottom"), ("drive", 8, "top")]
    if passes:
        draw(layout, technology, pins)
    else:
        assert "closer than met2 spacing" in refused(layout, technology, pins)


# 2.38 mA needs 3.009 um of met2, so 3.01 um, and a 3 um branch carries 3 x 2.8 x 0.2825 mA exactly
@pytest.mark.parametrize("current, gap, passes", [
    pytest.param(2.38, 1.945, True, id="wide-at-limit"),
    pytest.param(2.38, 1.94, False, id="wide-5nm-closer"),
    pytest.param(3 * DENSITY["met2"] * DERATE, 1.8, True, id="three-um-at-limit"),
    pytest.param(3 * DENSITY["met2"] * DERATE, 1.795, False, id="three-um-5nm-closer"),
])
@pytest.mark.parametrize("side", [1, -1], ids=["narrow-right", "narrow-left"])
def test_pins_beside_a_wide_branch(layout, technology, current, gap, passes, side):
    pins = [("power", 6, "bottom"), ("power", 9, "top"), ("sense", 6 + side * gap, "bottom"), ("sense", 15, "top")]
    if passes:
        _, channel = draw(layout, technology, pins, currents={"power": current})
        assert channel.nets["power"].branch_width == (3010 if current == 2.38 else 3000)
    else:
        assert "closer than met2 spacing" in refused(layout, technology, pins, currents={"power": current})


# current of the wide net, half its met2 branch and half an unloaded branch in um (2.38 mA needs 3.01 um
# and 6 mA needs 7.59 um)
WIDE = {("met1", "met2"): (2.38, 1.505, 0.16), ("met2", "met3"): (6.0, 3.795, 0.185)}


def wide_case(pair, mirrored):
    """A wide net with a narrow one beside it on its track, at the wide trunk spacing, and a third net
    held under it by a vertical constraint."""
    trunk = "met1" if pair == ("met1", "met2") else "met3"
    current, half, narrow = WIDE[pair]
    top = half + 3
    beside = top + half + SPACING[trunk][1] / 1000 + narrow
    pins = [("power", top - 2, "bottom"), ("power", top, "top"), ("sense", beside, "bottom"),
            ("sense", beside + 3, "top"), ("under", top + half - 1, "bottom"), ("under", beside + 1.5, "top")]
    right = beside + 4
    if mirrored:
        pins = [(net, right - x, edge) for net, x, edge in pins]
    return [(net, round(x, 3), edge) for net, x, edge in pins], round(right, 3), {"power": current}


@pytest.mark.parametrize("pair", PAIRS, ids=["met1", "met3"])
@pytest.mark.parametrize("mirrored", [False, True], ids=["wide-left", "wide-right"])
def test_wide_net_keeps_the_wide_spacing(layout, technology, pair, mirrored):
    pins, right, currents = wide_case(pair, mirrored)
    canvas, channel = draw(layout, technology, pins, right=right, layers=pair, currents=currents)
    assert channel.nets["power"].trunk_width > 3000
    assert [set(track) for track in channel.tracks] == [{"power", "sense"}, {"under"}]
    assert too_close(net_shapes(Extraction(canvas.cell), channel), pair) == []


@pytest.mark.parametrize("mirrored", [False, True], ids=["thick-left", "thick-right"])
def test_thickest_trunk_sets_its_track(layout, technology, mirrored):
    pins, right, currents = wide_case(("met1", "met2"), mirrored)
    _, channel = draw(layout, technology, pins, right=right, currents=currents)
    power, sense, under = (channel.nets[name] for name in ("power", "sense", "under"))
    assert power.trunk.center().y == sense.trunk.center().y
    assert power.trunk_width > sense.trunk_width
    assert power.bottom - under.top >= 280
    assert channel.height - power.top >= 280


@pytest.mark.parametrize("seed", range(8))
def test_random_channel_keeps_spacing(layout, technology, seed):
    pins, right, pair, currents = random_channel(seed, technology)
    canvas, channel = draw(layout, technology, pins, right=right, layers=pair, currents=currents)
    assert too_close(net_shapes(Extraction(canvas.cell), channel), pair) == []


# connectivity

@pytest.mark.parametrize("seed", range(8))
def test_random_channel_nets_are_connected(layout, technology, seed):
    pins, right, pair, currents = random_channel(seed, technology)
    canvas, channel = draw(layout, technology, pins, right=right, layers=pair, currents=currents, bottom=10000)
    extraction = Extraction(canvas.cell)
    clusters = channel_clusters(extraction, channel, 10000)
    assert all(len(found) == 1 and None not in found for found in clusters.values()), clusters
    assert len(set.union(*clusters.values())) == len(clusters)
    assert extraction.clusters() == len(clusters)


def test_pair_channel_nets_are_connected(layout, technology):
    canvas, channel = draw(layout, technology, pair_pins(), pairs=[("outp", "outn", 10)],
                           currents={"outp": 2.0, "tail": 1.0})
    extraction = Extraction(canvas.cell)
    clusters = channel_clusters(extraction, channel)
    assert all(len(found) == 1 and None not in found for found in clusters.values()), clusters
    assert len(set.union(*clusters.values())) == len(clusters) == extraction.clusters()


@pytest.mark.parametrize("name", ROUTES)
def test_catalogue_nets_are_connected(name):
    entry = ROUTES[name]
    built = build(name)
    extraction = Extraction(built.cell)
    scratch = new_layout()
    units = {key: mos_unit(scratch, key, **params) for key, params in entry["cells"].items()}

    # every unit port, open or routed
    ports = {}
    for (row, index), instance in unit_places(built, name).items():
        unit = units[entry["units"][row][index][0]]
        for pin in unit.pins:
            ports[row, index, pin] = extraction.probe("met1", unit.ports[pin].box.transformed(instance.trans).center())
    assert None not in ports.values()

    channel = channel_clusters(extraction, built.channel, channel_base(built, name))
    clusters = {}
    for net, connections in entry["nets"].items():
        found = {ports[connection] for connection in connections} | channel[net]
        assert len(found) == 1, net
        clusters[net] = found.pop()
    assert len(set(clusters.values())) == len(clusters)
    routed = {connection for connections in entry["nets"].values() for connection in connections}
    assert not {ports[key] for key in ports if key not in routed} & set(clusters.values())


@pytest.mark.parametrize("name", ROUTES)
def test_stub_landings_hold_the_cuts_of_their_current(name):
    built = build(name)
    channel = built.channel
    base = channel_base(built, name)
    extraction = Extraction(built.cell)
    band = kdb.Region(kdb.Box(built.cell.bbox().left, base, built.cell.bbox().right, base + channel.height))
    for net in channel.nets.values():
        needed = math.ceil(net.current / (DENSITY["via"] * DERATE)) if net.current else 1
        cuts = extraction.shapes(channel.trunk, net.trunk.moved(kdb.Vector(0, base)).center())["via"] - band
        # via1 of one landing lie 0.17 um apart
        landings = cuts.sized(90).merged()
        counts = [cuts.interacting(kdb.Region(landing)).count() for landing in landings.each()]
        assert len(counts) == len(ROUTES[name]["nets"][net.name])
        assert min(counts) >= needed, (net.name, counts)


# routed rows

@pytest.mark.parametrize("current, cuts, width", [(2.0, 25, 8000), (1.0, 13, 4160), (0.0, 1, 320)])
def test_stub_is_as_wide_as_its_landing_row(technology, current, cuts, width):
    # one row of via1, 0.15 um cuts at 0.17 um spacing with 0.085 um of met1 and met2 at each end
    assert (math.ceil(current / (DENSITY["via"] * DERATE)) if current else 1) == cuts
    assert round((cuts * 0.15 + (cuts - 1) * 0.17 + 2 * 0.085) * 1000) == width
    nets = {"tail": [("bottom", 0, "s"), ("bottom", 1, "s")]}
    assert stub_widths(nets, [], {"tail": current}, ("met1", "met2"), technology) == {"tail": width}


@pytest.mark.parametrize("currents", [{"outp": 1.0, "outn": 2.0}, {"outp": 2.0, "outn": 1.0}])
def test_pair_stubs_take_the_larger_landing(technology, currents):
    nets = {"outp": [], "outn": []}
    assert stub_widths(nets, [("outp", "outn")], currents, ("met2", "met3"), technology) == {"outp": 8000, "outn": 8000}


def inverter_rows(layout):
    nmos = mos_unit(layout, "nmos", **MOS_UNITS["nmos_a"])
    pmos = mos_unit(layout, "pmos", **MOS_UNITS["pmos_a"])
    return {"bottom": [(nmos, False)] * 2, "top": [(pmos, False)] * 2}


INVERTERS = ROUTES["route_a"]["nets"]


def test_rows_at_the_least_gap_are_built(layout):
    built = routed_rows(layout, "rows", inverter_rows(layout), INVERTERS, gap=1.27)
    assert layout.cell("rows") is not None
    assert built.params["tracks"] == 4


def rows_refused(layout, rows, nets, text, **options):
    with pytest.raises(ValueError) as error:
        routed_rows(layout, "rows", rows, nets, **options)
    assert layout.cell("rows") is None
    assert text in str(error.value)


def test_rows_gap_under_nwell_spacing_is_refused(layout):
    rows_refused(layout, inverter_rows(layout), INVERTERS, "gap = 1.265 um is under 1.27 um", gap=1.265)


def test_unit_holding_met2_is_refused(layout):
    rows = inverter_rows(layout)
    unit = rows["bottom"][0][0]
    unit.cell.shapes(layout.layer(*layers.MET2)).insert(kdb.Box(0, 0, 500, 500))
    rows_refused(layout, rows, INVERTERS, "unit nmos holds met2")


def test_unit_with_a_met2_port_is_refused(layout):
    rows = inverter_rows(layout)
    unit = rows["top"][0][0]
    unit.ports["d"] = replace(unit.ports["d"], layer="met2")
    rows_refused(layout, rows, INVERTERS, "unit pmos: pin d is not a met1 port")


@pytest.mark.parametrize("bodies", [("vss", "gnd"), ("vss", None)], ids=["two-nets", "one-open"])
def test_nfet_bodies_on_two_nets_are_refused(layout, bodies):
    nets = {key: value for key, value in INVERTERS.items() if key != "vss"}
    for index, body in enumerate(bodies):
        if body:
            nets[body] = [("bottom", index, "s"), ("bottom", index, "b")]
    rows_refused(layout, inverter_rows(layout), nets, "nfet bodies")


def test_label_taking_a_net_name_is_refused(layout):
    nets = {**INVERTERS, "in": [("top", 0, "g"), ("top", 1, "g")]}
    rows_refused(layout, inverter_rows(layout), nets, "would be named vdd, which is already a routed net",
                 labels={("bottom", 0, "g"): "vdd"})


def test_open_port_named_like_a_net_is_refused(layout):
    nets = {**INVERTERS, "in": [("top", 0, "g"), ("top", 1, "g")], "b0_g": [("bottom", 1, "g"), ("top", 1, "d")]}
    nets["out"] = [("bottom", 0, "d"), ("bottom", 1, "d"), ("top", 0, "d")]
    rows_refused(layout, inverter_rows(layout), nets, "would be named b0_g")


@pytest.mark.parametrize("nets, labels, text", [
    ({"out": [("bottom", 0, "d"), ("top", 0, "d")], "OUT": [("bottom", 1, "d"), ("top", 1, "d")]}, None,
     "differ only in case"),
    ({"in": [("bottom", 0, "g"), ("top", 0, "g")]}, {("bottom", 1, "g"): "IN"}, "would be named IN"),
])
def test_names_that_differ_only_in_case_are_refused(layout, nets, labels, text):
    rows = {"bottom": [(mos_unit(layout, "nmos", **MOS_UNITS["nmos_a"]), False)] * 2,
            "top": [(mos_unit(layout, "nmos_top", **MOS_UNITS["nmos_a"]), False)] * 2}
    nets = {**nets, "vss": [("bottom", 0, "b"), ("bottom", 1, "b"), ("top", 0, "b"), ("top", 1, "b")]}
    with pytest.raises(ValueError, match=text):
        routed_rows(layout, "rows", rows, nets, labels=labels)
    assert layout.cell("rows") is None


@pytest.mark.parametrize("layers_pair", PAIRS)
def test_rows_keep_nwell_spacing_across_a_low_channel(layout, layers_pair):
    # a pfet wide enough for a second tap row has nwell up to its edge, and one track is under 1.27 um
    unit = mos_unit(layout, "pfet", "pfet_01v8", 14.175, 0.15, 1, 0)
    built = routed_rows(layout, "rows", {"bottom": [(unit, False)], "top": [(unit, False)]},
                        {"out": [("bottom", 0, "d"), ("top", 0, "d")]}, layers_pair)
    assert built.channel.height < 1270
    nwell = kdb.Region(built.cell.begin_shapes_rec(layout.layer(*layers.NWELL)))
    assert nwell.space_check(1270).is_empty()
    assert nwell.merged().count() == 2
