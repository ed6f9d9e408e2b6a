"""Centroid and symmetry check of matched devices, read back from a GDS:
python3 -m kulmo.check.centroid GDS CELL --groups NET ... [--ratio N:N...] [--mirror NET NET]
[--partner mirror|turn]"""

import argparse
import itertools
import sys
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb

from kulmo.check.layout import (CLASSES, MOS_KINDS, STRAY_GATE, Refused, gate_classes, read, refuse_stray,
                                verdict)
from kulmo.sky130 import layers

BOUND_NM = 5
SHOWN = 8

CAP_KIND = "cap_mim_m3_1"
ROUTING = ("li", "met1", "met2", "met3", "met4", "met5")

# conductors and the cuts between them, bottom up; via3 over capm lands on the top plate, not on met3
STACK = [("sd", "licon"), ("poly", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
         ("met3", "via3_free"), ("via3_free", "met4"), ("capm", "via3_plate"), ("via3_plate", "met4"),
         ("met4", "via4"), ("via4", "met5")]
DRAWN = {**CLASSES, "tap": layers.TAP, "licon": layers.LICON,
         "li": layers.LI, "mcon": layers.MCON, "met1": layers.MET1, "via": layers.VIA,
         "met2": layers.MET2, "via2": layers.VIA2, "met3": layers.MET3, "via3": layers.VIA3,
         "met4": layers.MET4, "via4": layers.VIA4, "met5": layers.MET5, "capm": layers.CAPM,
         "cap2m": layers.CAP2M}


@dataclass
class Device:
    kind: str
    size: tuple
    nets: frozenset
    area: Fraction
    x: Fraction
    y: Fraction
    gate: object = None

    def at(self):
        return f"({float(self.x) / 1000:.4f}, {float(self.y) / 1000:.4f}) um"


@dataclass
class Group:
    name: str
    devices: list

    @property
    def area(self):
        return sum(device.area for device in self.devices)

    @property
    def centre(self):
        return weighted(self.devices)


def weighted(devices):
    area = sum(device.area for device in devices)
    return (sum(device.area * device.x for device in devices) / area,
            sum(device.area * device.y for device in devices) / area)


def distance_over(dx, dy):
    return dx * dx + dy * dy > BOUND_NM * BOUND_NM


def length(dx, dy):
    return float(dx * dx + dy * dy) ** 0.5


def moments(region):
    """Area and centroid of a region in nm, exact, from the outline of each merged polygon."""
    area2 = first_x = first_y = 0
    for polygon in region.merged().each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for number, points in enumerate(contours):
            twice = sum_x = sum_y = 0
            for p, q in zip(points, points[1:] + points[:1]):
                cross = p.x * q.y - q.x * p.y
                twice += cross
                sum_x += (p.x + q.x) * cross
                sum_y += (p.y + q.y) * cross
            # hulls count positive and holes negative, whichever way the points run
            sign = (1 if twice > 0 else -1) * (1 if number == 0 else -1)
            area2 += sign * twice
            first_x += sign * sum_x
            first_y += sign * sum_y
    if area2 <= 0:
        return 0, None, None
    return Fraction(area2, 2), Fraction(first_x, 3 * area2), Fraction(first_y, 3 * area2)


def top_labels(layout, top):
    """Texts of the cell itself on the text and pin purposes of each routing layer, before flattening."""
    found = []
    for metal in ROUTING:
        for purpose in (layers.TEXT[metal], layers.PIN[metal]):
            index = layout.find_layer(*purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each(kdb.Shapes.STexts):
                position = shape.text_pos
                found.append((shape.text_string, metal, kdb.Point(position.x, position.y)))
    return found


class Extraction:
    """Devices and nets of a flattened cell."""

    def __init__(self, layout, top):
        top.flatten(-1, True)
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.regions = {}
        for name, layer in DRAWN.items():
            index = layout.find_layer(*layer)
            if index is None:
                index = layout.layer(*layer)
            self.regions[name] = self.l2n.make_layer(index, name)
        self.derive()
        self.refuse_unknown()
        self.extract_devices()
        self.connect()
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        self.devices = [self.read_device(device) for device in self.circuit.each_device()]

    def derive(self):
        r, l2n = self.regions, self.l2n
        self.gates, self.stray = gate_classes(r)
        self.stray_plates = (r["capm"] - r["capm"].inside(r["met3"])) + r["cap2m"]
        derived = {"sd": r["diff"] - r["poly"], "via3_free": r["via3"] - r["capm"],
                   "via3_plate": r["via3"] & r["capm"]}
        for name, region in derived.items():
            l2n.register(region, name)
            r[name] = region
        for kind, region in self.gates.items():
            l2n.register(region, f"gate_{kind}")

    def refuse_unknown(self):
        refuse_stray(self.stray, STRAY_GATE)
        refuse_stray(self.stray_plates, "a capacitor plate that is not cap_mim_m3_1 over met3")

    def extract_devices(self):
        r = self.regions
        for kind, region in self.gates.items():
            self.l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor(kind),
                                     {"SD": r["sd"], "G": region, "P": r["poly"]})
        # stray plates are refused before this, so every capm lies wholly over met3
        self.l2n.extract_devices(kdb.DeviceExtractorCapacitor(CAP_KIND, 1.0),
                                 {"P1": r["capm"], "P2": r["met3"]})

    def connect(self):
        r = self.regions
        for name in ("sd", "poly", "tap", "li", "met1", "met2", "met3", "met4", "met5", "capm"):
            self.l2n.connect(r[name])
        for lower, upper in STACK:
            self.l2n.connect(r[lower], r[upper])

    def read_device(self, device):
        kind = device.device_class().name
        terminal = device.device_class().terminal_id("G" if kind in MOS_KINDS else "A")
        shapes = self.l2n.shapes_of_terminal(device.terminal_ref(terminal))
        area, x, y = moments(sum(shapes.values(), kdb.Region()))
        if area == 0:
            raise Refused(f"cannot classify the {kind} device {device.id()}: its terminal has no shape")
        if kind in MOS_KINDS:
            size = (round(device.parameter("W") * 1000), round(device.parameter("L") * 1000))
            ends = ("S", "D")
        else:
            size = (round(device.parameter("A") * 1e6), round(device.parameter("P") * 1000))
            ends = ("A",)
        nets = frozenset(self.net_id(device.net_for_terminal(device.device_class().terminal_id(end)))
                         for end in ends)
        gate = self.net_id(device.net_for_terminal(terminal)) if kind in MOS_KINDS else None
        return Device(kind, size, nets, area, x, y, gate)

    @staticmethod
    def net_id(net):
        return None if net is None else net.cluster_id

    def resolve(self, labels, name):
        """The net that the top cell's labels of one name sit on."""
        spots = [(metal, point) for text, metal, point in labels if text == name]
        if not spots:
            raise Refused(f"no label {name} in the top cell")
        nets = set()
        for metal, point in spots:
            net = self.l2n.probe_net(self.regions[metal], point)
            if net is None:
                raise Refused(f"label {name} at ({point.x / 1000:.3f}, {point.y / 1000:.3f}) um "
                              f"lies on no {metal} shape")
            nets.add(net.cluster_id)
        if len(nets) > 1:
            raise Refused(f"the labels {name} lie on {len(nets)} different nets")
        return nets.pop()

    def mirrored_metal(self, first, second, axis2):
        """Each routing layer of two nets: their areas and a spot where one is not the mirror of the other."""
        nets = {net.cluster_id: net for net in self.circuit.each_net()}
        flip = kdb.Trans(kdb.Trans.M90, kdb.Vector(axis2, 0))
        rows = []
        for metal in ROUTING:
            one = self.l2n.shapes_of_net(nets[first], self.regions[metal], True).merged()
            other = self.l2n.shapes_of_net(nets[second], self.regions[metal], True).merged()
            image = one.transformed(flip)
            off = (image - other.sized(BOUND_NM)) + (other - image.sized(BOUND_NM))
            spot = off.bbox().center() if not off.is_empty() else None
            rows.append((metal, one.area(), other.area(), spot))
        return rows


def members(devices, names, nets, gates=False):
    """Devices of each named net, by their source and drain or with gates=True by their gate, and a
    refusal for one that joins two of them."""
    found = {name: [] for name in names}
    for device in devices:
        joined = [name for name in names if (device.gate == nets[name] if gates else nets[name] in device.nets)]
        if len(joined) > 1:
            raise Refused(f"cannot classify the {device.kind} at {device.at()}: it joins {' and '.join(joined)}")
        if joined:
            found[joined[0]].append(device)
    for name in names:
        if not found[name]:
            raise Refused(f"group {name} has no device")
    return found


def partners(devices, candidates, axis, turn):
    """Devices whose image about the axis has no candidate of the same kind and size within the bound."""
    x0, y0 = axis
    lonely = []
    for device in devices:
        target_x = 2 * x0 - device.x
        target_y = 2 * y0 - device.y if turn else device.y
        same = [other for other in candidates if (other.kind, other.size) == (device.kind, device.size)]
        best = min(same, key=lambda other: length(other.x - target_x, other.y - target_y), default=None)
        if best is None or distance_over(best.x - target_x, best.y - target_y):
            miss = None if best is None else length(best.x - target_x, best.y - target_y)
            lonely.append((device, miss))
    return lonely


def table(groups):
    lines = [f"{'net':8s} {'devices':>7s}  {'kind':20s} {'area um2':>12s} {'x um':>12s} {'y um':>12s}"]
    for group in groups:
        x, y = group.centre
        kinds = "+".join(sorted({device.kind for device in group.devices}))
        lines.append(f"{group.name:8s} {len(group.devices):7d}  {kinds:20s} {float(group.area) / 1e6:12.4f} "
                     f"{float(x) / 1000:12.4f} {float(y) / 1000:12.4f}")
    return lines


def listed(misses):
    """The first misses of one kind, and a line that counts the rest."""
    shown = misses[:SHOWN]
    if len(misses) > SHOWN:
        shown.append(f"and {len(misses) - SHOWN} more misses of this kind")
    return shown


def nearest(miss):
    return "" if miss is None else f" (nearest {miss:.2f} nm off)"


def parse_ratio(text, count):
    """Whole numbers of the declared ratio of the groups' areas, one a group."""
    if text is None:
        return [1] * count
    parts = text.split(":")
    if len(parts) != count or not all(part.isdigit() and int(part) > 0 for part in parts):
        raise Refused(f"ratio {text} must give {count} positive whole numbers joined by ':'")
    return [int(part) for part in parts]


def check_sizes(groups, ratio):
    """Lines, the misses of devices of another size, and the miss of areas out of the ratio or None."""
    lines, misses = [], []
    everything = [device for group in groups for device in group.devices]
    counts = {}
    for device in everything:
        counts[(device.kind, device.size)] = counts.get((device.kind, device.size), 0) + 1
    common = max(counts, key=lambda size: (counts[size], size))
    odd = [device for device in everything if (device.kind, device.size) != common]
    lines.append(f"sizes: {len(everything) - len(odd)} of {len(everything)} devices are {common[0]} "
                 f"{describe(common)}")
    misses += [f"miss: the {device.kind} at {device.at()} is {describe((device.kind, device.size))}, "
               f"not {describe(common)}" for device in odd]

    # areas against the declared ratio, exact
    share = sum(group.area for group in groups) / sum(ratio)
    errors = [(group.area / (share * part) - 1) * 100 for group, part in zip(groups, ratio)]
    lines.append("ratio: " + ", ".join(f"{group.name} {float(group.area) / 1e6:.4f} um2 ({part}, "
                                       f"{float(error):+.4f} %)" for group, part, error in zip(groups, ratio, errors)))
    off = [(group, error) for group, error in zip(groups, errors) if error != 0]
    areas = None
    if off:
        worst, error = max(off, key=lambda item: abs(item[1]))
        areas = (f"miss: the areas are not in the ratio {':'.join(map(str, ratio))}, {worst.name} is "
                 f"{float(error):+.4f} % off its share")
    return lines, misses, areas


def describe(size):
    kind, (first, second) = size
    if kind in MOS_KINDS:
        return f"W {first / 1000:g} um L {second / 1000:g} um"
    return f"{first / 1e6:g} um2 with {second / 1000:g} um of edge"


def check_groups(extraction, nets, names, partner, ratio=None):
    """Report lines, miss lines, the miss count and the common centroid of groups that must share one."""
    found = members(extraction.devices, names, nets)
    groups = [Group(name, found[name]) for name in names]
    everything = [device for group in groups for device in group.devices]
    parts = parse_ratio(ratio, len(groups))
    axis = weighted(everything)
    lines, misses = table(groups), []

    # centroids
    worst = None
    for one, other in itertools.combinations(groups, 2):
        (x1, y1), (x2, y2) = one.centre, other.centre
        gap = length(x2 - x1, y2 - y1)
        if worst is None or gap > worst[0]:
            worst = (gap, one.name, other.name, distance_over(x2 - x1, y2 - y1))
    if worst is None:
        lines.append("centroids: one group")
    else:
        gap, one, other, over = worst
        lines.append(f"centroids: worst offset {gap:.2f} nm ({one} to {other}), bound {BOUND_NM} nm")
        if over:
            misses.append(f"miss: the centroids of {one} and {other} are {gap:.2f} nm apart, "
                          f"over the {BOUND_NM} nm bound")

    # partners
    turn = partner == "turn" if partner else all(device.kind == CAP_KIND for device in everything)
    where = "half a turn about the common centroid" if turn else "mirrored about the axis in their own row"
    lonely = [miss for group in groups for miss in partners(group.devices, group.devices, axis, turn)]
    lines.append(f"axis: x = {float(axis[0]) / 1000:.4f} um, y = {float(axis[1]) / 1000:.4f} um")
    lines.append(f"partners: {len(everything) - len(lonely)} of {len(everything)} devices {where}")
    count = len(misses) + len(lonely)
    misses += listed([f"miss: the {device.kind} at {device.at()} has no partner of its group and size "
                      f"{where}{nearest(miss)}" for device, miss in lonely])

    # dummies, every device in no group, under the same rule
    dummies = [device for device in extraction.devices if not any(device is other for other in everything)]
    alone = partners(dummies, dummies, axis, turn)
    lines.append(f"dummies: {len(dummies)}, {len(alone)} without a partner {where}")
    count += len(alone)
    misses += listed([f"miss: the dummy {device.kind} at {device.at()} has no partner of its size "
                      f"{where}{nearest(miss)}" for device, miss in alone])

    # one size, areas in the ratio
    found, sizes, areas = check_sizes(groups, parts)
    lines += found
    misses += listed(sizes) + ([areas] if areas else [])
    count += len(sizes) + (1 if areas else 0)
    return lines, misses, count, axis


def check_mirror(extraction, nets, pair, axis):
    """Report lines, miss lines and the miss count of two nets that must be mirror images, about the given
    axis or their own."""
    first, second = pair

    # a pair of input nets reaches its devices through their gates alone
    on_gates = all(not any(nets[name] in device.nets for device in extraction.devices) for name in pair)
    found = members(extraction.devices, list(pair), nets, on_gates)
    sides = [Group(name, found[name]) for name in pair]
    (x1, y1), (x2, y2) = sides[0].centre, sides[1].centre
    if axis is None:
        axis = ((x1 + x2) / 2, (y1 + y2) / 2)
    lines, misses = table(sides), []
    title = f"mirror {first} {second}:"
    lines.append(f"{title} axis x = {float(axis[0]) / 1000:.4f} um")

    # devices
    if distance_over((x1 + x2) / 2 - axis[0], y2 - y1):
        misses.append(f"miss: the centroids of {first} and {second} are not mirror images about the axis "
                      f"({length((x1 + x2) / 2 - axis[0], y2 - y1):.2f} nm off)")
    lonely = partners(sides[0].devices, sides[1].devices, axis, False)
    lonely += partners(sides[1].devices, sides[0].devices, axis, False)
    total = len(sides[0].devices) + len(sides[1].devices)
    lines.append(f"{title} {total - len(lonely)} of {total} devices have their image on the other net")
    count = len(misses) + len(lonely)
    misses += listed([f"miss: the {device.kind} at {device.at()} has no image of its size on the other "
                      f"net of {first} and {second}{nearest(miss)}" for device, miss in lonely])

    # metal
    for metal, one, other, spot in extraction.mirrored_metal(nets[first], nets[second], round(2 * axis[0])):
        if not one and not other:
            continue
        state = "mirror images" if spot is None else "not mirror images"
        lines.append(f"{title} {metal} {one / 1e6:.4f} and {other / 1e6:.4f} um2, {state}")
        if spot is not None:
            misses.append(f"miss: {metal} of {first} and {second} are not mirror images about the axis, "
                          f"near ({spot.x / 1000:.3f}, {spot.y / 1000:.3f}) um")
            count += 1
    return lines, misses, count


def check(gds, cell, groups=(), mirror=None, partner=None, ratio=None):
    """Lines of the report and the number of misses."""
    layout, top = read(gds, cell)
    labels = top_labels(layout, top)
    extraction = Extraction(layout, top)
    names = list(groups) + list(mirror or ())
    if len(set(names)) != len(names):
        raise Refused(f"a net is named twice in {' '.join(names)}")
    nets = {name: extraction.resolve(labels, name) for name in names}
    for one, other in itertools.combinations(names, 2):
        if nets[one] == nets[other]:
            raise Refused(f"the labels {one} and {other} lie on one net")

    lines, misses, count, axis = [f"{cell}  {gds}"], [], 0, None
    if groups:
        found, missed, counted, axis = check_groups(extraction, nets, list(groups), partner, ratio)
        lines += found
        misses += missed
        count += counted
    if mirror:
        found, missed, counted = check_mirror(extraction, nets, mirror, axis)
        lines += found
        misses += missed
        count += counted
    return lines + misses, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kulmo.check.centroid")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--groups", nargs="+", default=[], metavar="NET")
    parser.add_argument("--mirror", nargs=2, metavar="NET")
    parser.add_argument("--partner", choices=("mirror", "turn"))
    parser.add_argument("--ratio", metavar="N:N", help="areas of the groups, 1:1:... when left out")
    args = parser.parse_args(argv)
    if not args.groups and not args.mirror:
        parser.error("give --groups, --mirror or both")
    if args.ratio and not args.groups:
        parser.error("--ratio needs --groups")
    return verdict("centroid", args.cell,
                   lambda: check(args.gds, args.cell, args.groups, args.mirror, args.partner, args.ratio))


if __name__ == "__main__":
    sys.exit(main())
