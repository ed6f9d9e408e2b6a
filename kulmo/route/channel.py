"""Track assignment and shapes of a two-layer channel, planned before anything is drawn."""

import bisect
import math
from dataclasses import dataclass, field

import klayout.db as kdb

from kulmo.primitives.base import GRID_NM, fit, snap_up, to_nm
from kulmo.sky130.rules import DBU

EDGES = ("bottom", "top")
# trunk and branch layers by the unordered pair, the trunk on the LEF's horizontal layer
LAYER_PAIRS = {frozenset(("met1", "met2")), frozenset(("met2", "met3"))}


@dataclass(frozen=True)
class Pin:
    net: str
    x: float
    edge: str


@dataclass
class Array:
    """count_x by count_y cuts from (left, bottom) at one pitch."""

    left: int
    bottom: int
    count_x: int
    count_y: int

    def reflected(self, axis2, size, pitch):
        right = self.left + (self.count_x - 1) * pitch + size
        return Array(axis2 - right, self.bottom, self.count_x, self.count_y)


@dataclass
class Net:
    name: str
    # (x in nm, edge)
    pins: list
    current: float
    branch_width: int = 0
    trunk_width: int = 0
    cuts: int = 0
    left: int = 0
    right: int = 0
    track: int = -1
    bottom: int = 0
    top: int = 0
    trunk: kdb.Box = None
    branches: list = field(default_factory=list)
    fills: list = field(default_factory=list)
    arrays: list = field(default_factory=list)

    @property
    def length(self):
        """Trunk and branch lengths along their centre lines, in nm."""
        return self.trunk.width() + sum(branch.height() for branch in self.branches)


@dataclass
class Node:
    """One net, or the two nets of a mirrored pair, on one track."""

    nets: list
    left: int
    right: int
    below: set = field(default_factory=set)
    above: set = field(default_factory=set)

    @property
    def names(self):
        return [net.name for net in self.nets]


@dataclass
class Channel:
    left: int
    right: int
    height: int
    trunk: str
    branch: str
    cut: str
    nets: dict
    tracks: list
    density: int
    # nodes on the longest path of the vertical constraint graph
    depth: int
    pairs: list


def spacing(metal, width):
    """The metal's spacing to a shape of this width, wide-metal rows included."""
    return [space for above, space in metal.spacing if width > above or above == 0][-1]


def clearance(metal, width):
    """Half of the spacing each shape keeps, so that any two keep the spacing the wider needs."""
    narrow = spacing(metal, 0)
    own = spacing(metal, width)
    return snap_up(narrow // 2 if own == narrow else own - narrow // 2)


def wire_width(metal, current, minimum):
    """The larger of the minimum and the current over the layer's limit, in whole 10 nm steps."""
    needed = current / metal.current / DBU if current else 0
    step = 2 * GRID_NM
    return max(minimum, step * math.ceil(needed / step - 1e-9), metal.width)


def cut_count(cut, current):
    return max(1, math.ceil(current / cut.current - 1e-9)) if current else 1


def junction_array(cut, box):
    """The cuts of a junction box, each the cut's margin inside it."""
    count_x, offset_x = fit(box.width() - 2 * cut.margin, cut.size, cut.space)
    count_y, offset_y = fit(box.height() - 2 * cut.margin, cut.size, cut.space)
    return Array(box.left + cut.margin + offset_x, box.bottom + cut.margin + offset_y, count_x, count_y)


def check_current(name, current):
    if (isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current)
            or current < 0):
        raise ValueError(f"currents: {name} = {current!r} is not a current of 0 mA or more")
    return float(current)


def layer_pair(layers, technology):
    """Trunk and branch metals of a layer pair, and the cut between them."""
    if not isinstance(layers, (tuple, list)) or len(layers) != 2:
        raise ValueError(f"layers = {layers!r} is not a pair of metal names")
    metals = [technology.metal(name) for name in layers]
    if frozenset(layers) not in LAYER_PAIRS:
        raise ValueError(f"layers = {layers!r} is not met1 and met2 or met2 and met3")
    trunk, branch = sorted(metals, key=lambda metal: metal.direction != "HORIZONTAL")
    if trunk.direction != "HORIZONTAL" or branch.direction != "VERTICAL":
        raise ValueError(f"layers = {layers!r}: {technology.path} does not make one horizontal and one vertical")
    lower, upper = sorted(layers)
    if (lower, upper) not in technology.between:
        raise ValueError(f"layers = {layers!r}: {technology.path} gives no cut layer between them")
    cut = technology.cuts[technology.between[lower, upper]]
    for layer in (trunk, branch, cut):
        if layer.current is None:
            raise ValueError(f"{technology.path} gives no DCCURRENTDENSITY for {layer.name}")
    return trunk, branch, cut


def check_inputs(pins, left, right, layers, pairs, currents, technology):
    """Channel edges in nm, trunk and branch metals, the cut, and the nets with their pins."""
    left_nm = to_nm("left", left)
    right_nm = to_nm("right", right)
    if right_nm <= left_nm:
        raise ValueError(f"right = {right} um is not right of left = {left} um")
    trunk, branch, cut = layer_pair(layers, technology)

    nets = {}
    for pin in pins:
        if not isinstance(pin, Pin):
            if not isinstance(pin, (tuple, list)) or len(pin) != 3:
                raise ValueError(f"pin {pin!r} is not (net, x, edge)")
            pin = Pin(*pin)
        if not isinstance(pin.net, str) or not pin.net:
            raise ValueError(f"pin {pin!r} has no net name")
        if pin.edge not in EDGES:
            raise ValueError(f"pin {pin!r}: edge must be 'bottom' or 'top'")
        x = to_nm(f"pin {pin.net} at x", pin.x)
        nets.setdefault(pin.net, Net(pin.net, [], 0.0)).pins.append((x, pin.edge))
    if not nets:
        raise ValueError("pins = []: the channel has no net")
    for net in nets.values():
        if len(net.pins) < 2:
            raise ValueError(f"net {net.name} has one pin, at x = {net.pins[0][0] * DBU:g} um")

    currents = dict(currents or {})
    for name, current in currents.items():
        if name not in nets:
            raise ValueError(f"currents: net {name!r} has no pin")
        nets[name].current = check_current(name, current)

    checked = []
    paired = set()
    for entry in pairs or ():
        if not isinstance(entry, (tuple, list)) or len(entry) != 3:
            raise ValueError(f"pair {entry!r} is not (net, net, axis)")
        first, second, axis = entry
        for name in (first, second):
            if name not in nets:
                raise ValueError(f"pair ({first}, {second}): net {name!r} has no pin")
            if name in paired:
                raise ValueError(f"pair ({first}, {second}): net {name} is already in a pair")
        if first == second:
            raise ValueError(f"pair ({first}, {second}) names one net twice")
        paired.update((first, second))
        checked.append((first, second, to_nm(f"pair ({first}, {second}) axis", axis)))
    return left_nm, right_nm, trunk, branch, cut, nets, checked


def size_nets(nets, pairs, trunk, branch, cut):
    """Widths and cut counts for each net's current, a pair taking the larger of its two."""
    for net in nets.values():
        net.branch_width = wire_width(branch, net.current, cut.pad)
        net.trunk_width = wire_width(trunk, net.current, cut.pad)
        net.cuts = cut_count(cut, net.current)
        # a junction short of cuts grows the trunk by whole cut pitches
        while True:
            array = junction_array(cut, kdb.Box(0, 0, net.branch_width, net.trunk_width))
            if array.count_x * array.count_y >= net.cuts:
                break
            net.trunk_width += cut.size + cut.space
    for first, second, _ in pairs:
        a, b = nets[first], nets[second]
        for attribute in ("branch_width", "trunk_width", "cuts"):
            value = max(getattr(a, attribute), getattr(b, attribute))
            setattr(a, attribute, value)
            setattr(b, attribute, value)


def branch_widths(currents, layers, pairs, technology):
    """Branch width in nm of each named net, for a caller that lays out pins before routing."""
    trunk, branch, cut = layer_pair(layers, technology)
    nets = {name: Net(name, [], check_current(name, current)) for name, current in currents.items()}
    for pair in pairs:
        if any(name not in nets for name in pair):
            raise ValueError(f"pair {pair!r} names a net that has no current given")
    size_nets(nets, [(first, second, 0) for first, second in pairs], trunk, branch, cut)
    return {name: net.branch_width for name, net in nets.items()}


def check_pins(nets, left, right, branch):
    """Every pin inside the channel, and the pins of each edge their branch spacing apart."""
    for edge in EDGES:
        spans = []
        for net in nets.values():
            half = net.branch_width // 2
            for x, side in net.pins:
                if side != edge:
                    continue
                if x - half < left or x + half > right:
                    raise ValueError(f"pin {net.name} at x = {x * DBU:g} um on the {edge} edge lies outside "
                                     f"the channel from {left * DBU:g} to {right * DBU:g} um")
                room = clearance(branch, net.branch_width)
                spans.append((x - half - room, x + half + room, x, net.name))
        spans.sort()
        for index, (low, high, x, name) in enumerate(spans):
            for other_low, _, other_x, other in spans[index + 1:]:
                if other_low >= high:
                    break
                if other_x == x:
                    raise ValueError(f"nets {name} and {other} have pins on one position, "
                                     f"x = {x * DBU:g} um on the {edge} edge")
                raise ValueError(f"pins {name} at x = {x * DBU:g} um and {other} at x = {other_x * DBU:g} um "
                                 f"on the {edge} edge are closer than {branch.name} spacing allows")


def extend_trunks(nets, trunk, left, right):
    """Each trunk over its outermost branches, lengthened to the layer's minimum area inside the channel."""
    area = round(trunk.area / DBU**2)
    for net in nets.values():
        half = net.branch_width // 2
        xs = [x for x, _ in net.pins]
        net.left, net.right = min(xs) - half, max(xs) + half
        short = -(-area // net.trunk_width) - (net.right - net.left)
        if short > 0:
            grow = snap_up(-(-short // 2))
            net.left -= grow
            net.right += grow
        if net.left < left or net.right > right:
            raise ValueError(f"net {net.name}: its trunk, lengthened to the {trunk.name} area rule, runs from "
                             f"{net.left * DBU:g} to {net.right * DBU:g} um, outside the channel")


def check_pairs(nets, pairs, trunk):
    """Pins of each pair mirror images about the axis, each net on its own side of it."""
    for first, second, axis in pairs:
        a, b = nets[first], nets[second]
        mirrored = sorted((2 * axis - x, edge) for x, edge in a.pins)
        if mirrored != sorted(b.pins):
            raise ValueError(f"pair ({first}, {second}): the pins are not mirror images about "
                             f"x = {axis * DBU:g} um")
        room = clearance(trunk, a.trunk_width)
        if not (a.right + room <= axis or a.left - room >= axis):
            raise ValueError(f"pair ({first}, {second}): the trunk of {first} crosses the axis at "
                             f"x = {axis * DBU:g} um")


def build_nodes(nets, pairs, trunk):
    owner = {}
    nodes = []
    for first, second, _ in pairs:
        node = Node([nets[first], nets[second]], 0, 0)
        nodes.append(node)
        owner[first] = owner[second] = node
    for net in nets.values():
        if net.name not in owner:
            node = Node([net], 0, 0)
            nodes.append(node)
            owner[net.name] = node
    for node in nodes:
        node.left = min(net.left - clearance(trunk, net.trunk_width) for net in node.nets)
        node.right = max(net.right + clearance(trunk, net.trunk_width) for net in node.nets)
    return nodes, owner


def constrain(nets, owner, branch):
    """Vertical constraints: a top pin whose branch would meet another net's bottom branch puts its net above."""
    bottoms = []
    for net in nets.values():
        room = clearance(branch, net.branch_width)
        half = net.branch_width // 2
        for x, edge in net.pins:
            if edge == "bottom":
                bottoms.append((x - half - room, x + half + room, net.name))
    bottoms.sort()
    starts = [low for low, _, _ in bottoms]
    widest = max((high - low for low, high, _ in bottoms), default=0)
    for net in nets.values():
        room = clearance(branch, net.branch_width)
        half = net.branch_width // 2
        for x, edge in net.pins:
            if edge != "top":
                continue
            low, high = x - half - room, x + half + room
            first = bisect.bisect_left(starts, low - widest)
            for other_low, other_high, other in bottoms[first:]:
                if other_low >= high:
                    break
                if other_high <= low or other == net.name:
                    continue
                upper, lower = owner[net.name], owner[other]
                upper.below.add(id(lower))
                lower.above.add(id(upper))


def find_cycle(nodes):
    """The nets of one cycle of the constraint graph, or None, searched in order of net names so that one
    input always gives one cycle."""
    by_id = {id(node): node for node in nodes}

    def ordered(keys):
        return iter(sorted(keys, key=lambda key: by_id[key].names))

    state = {}
    for start in sorted(nodes, key=lambda node: node.names):
        if id(start) in state:
            continue
        path, stack = [], [(id(start), ordered(start.below))]
        state[id(start)] = 1
        path.append(id(start))
        while stack:
            current, children = stack[-1]
            child = next(children, None)
            if child is None:
                state[current] = 2
                stack.pop()
                path.pop()
                continue
            if state.get(child) == 1:
                loop = path[path.index(child):]
                return [name for key in loop for name in by_id[key].names]
            if child not in state:
                state[child] = 1
                path.append(child)
                stack.append((child, ordered(by_id[child].below)))
    return None


def left_edge(nodes):
    """Tracks from the top, each filled by the left-edge rule with the nodes whose upper neighbours are placed."""
    by_id = {id(node): node for node in nodes}
    waiting = {id(node): len(node.above) for node in nodes}
    unplaced = set(waiting)
    tracks = []
    while unplaced:
        ready = sorted((by_id[key] for key in unplaced if waiting[key] == 0), key=lambda node: (node.left, node.right))
        track, edge = [], None
        for node in ready:
            if edge is None or node.left >= edge:
                track.append(node)
                edge = node.right
        for node in track:
            unplaced.discard(id(node))
            for key in node.below:
                waiting[key] -= 1
        tracks.append(track)
    return tracks


def density(nodes):
    """The most node spans over any one point of the channel."""
    events = sorted([(node.left, 1) for node in nodes] + [(node.right, -1) for node in nodes],
                    key=lambda event: (event[0], event[1]))
    count = most = 0
    for _, step in events:
        count += step
        most = max(most, count)
    return most


def chain_depth(nodes):
    """Nodes on the longest path of the constraint graph."""
    by_id = {id(node): node for node in nodes}
    depth = {}
    order, waiting = [], {id(node): len(node.above) for node in nodes}
    ready = [key for key, count in waiting.items() if count == 0]
    while ready:
        key = ready.pop()
        order.append(key)
        for child in by_id[key].below:
            waiting[child] -= 1
            if waiting[child] == 0:
                ready.append(child)
    for key in order:
        depth[key] = 1 + max((depth[parent] for parent in by_id[key].above), default=0)
    return max(depth.values(), default=0)


def place_tracks(tracks, trunk, branch):
    """Trunk boxes from the top edge down; returns the channel height."""
    # caller metal beyond an edge may be wide, so the outer tracks keep the widest spacing
    margin = max(space for _, space in trunk.spacing)
    thickness = [max(net.trunk_width for node in track for net in node.nets) for track in tracks]
    reach = [max(max(clearance(trunk, net.trunk_width), clearance(branch, net.branch_width))
                 for node in track for net in node.nets) for track in tracks]
    offsets, y = [], margin
    for index, thick in enumerate(thickness):
        if index:
            y += reach[index - 1] + reach[index]
        offsets.append(y)
        y += thick
    height = y + margin
    for index, track in enumerate(tracks):
        centre = height - offsets[index] - thickness[index] // 2
        for node in track:
            for net in node.nets:
                net.track = index
                net.bottom = centre - net.trunk_width // 2
                net.top = net.bottom + net.trunk_width
    return height


def shapes(net, height, branch, cut):
    """Trunk, branches, junction fills and cut arrays of one net, in channel coordinates."""
    net.trunk = kdb.Box(net.left, net.bottom, net.right, net.top)
    half = net.branch_width // 2
    net.branches = [kdb.Box(x - half, net.bottom, x + half, height) if edge == "top"
                    else kdb.Box(x - half, 0, x + half, net.top) for x, edge in sorted(net.pins)]

    # junctions of one net closer than a cut spacing or a branch spacing merge into one
    gap = max(cut.space, spacing(branch, net.branch_width))
    merged = []
    for x in sorted({x for x, _ in net.pins}):
        low, high = x - half, x + half
        if merged and low - merged[-1][1] < gap:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    junctions = [kdb.Box(low, net.bottom, high, net.top) for low, high in merged]
    net.fills = [box for box in junctions if box.width() > net.branch_width]
    net.arrays = [junction_array(cut, box) for box in junctions]


def mirror_shapes(source, target, axis, cut):
    """target's shapes as source's reflected about x = axis."""
    flip = kdb.Trans(kdb.Trans.M90, 2 * axis, 0)
    target.trunk = source.trunk.transformed(flip)
    target.branches = sorted((box.transformed(flip) for box in source.branches), key=lambda box: box.left)
    target.fills = [box.transformed(flip) for box in source.fills]
    target.arrays = sorted((array.reflected(2 * axis, cut.size, cut.size + cut.space) for array in source.arrays),
                           key=lambda array: array.left)


def plan(pins, left, right, layers, pairs, currents, technology):
    """Everything the channel will hold, or ValueError with nothing drawn."""
    left, right, trunk, branch, cut, nets, pairs = check_inputs(pins, left, right, layers, pairs, currents,
                                                                technology)
    size_nets(nets, pairs, trunk, branch, cut)
    check_pins(nets, left, right, branch)
    extend_trunks(nets, trunk, left, right)
    check_pairs(nets, pairs, trunk)
    nodes, owner = build_nodes(nets, pairs, trunk)
    constrain(nets, owner, branch)
    cycle = find_cycle(nodes)
    if cycle:
        raise ValueError(f"the vertical constraints of nets {', '.join(cycle)} form a cycle")
    tracks = left_edge(nodes)
    height = place_tracks(tracks, trunk, branch)

    mirrored = {second: (first, axis) for first, second, axis in pairs}
    for net in nets.values():
        if net.name not in mirrored:
            shapes(net, height, branch, cut)
    for name, (first, axis) in mirrored.items():
        mirror_shapes(nets[first], nets[name], axis, cut)
    return Channel(left, right, height, trunk.name, branch.name, cut.name, nets,
                   [[net.name for node in track for net in node.nets] for track in tracks],
                   density(nodes), chain_depth(nodes), pairs)
