import itertools

import klayout.db as kdb

from kulmo.primitives.base import GRID_NM, Canvas, snap_down, to_nm, wrap
from kulmo.route import draw, lef
from kulmo.route.channel import branch_widths, clearance, cut_count, layer_pair, plan
from kulmo.sky130 import layers
from kulmo.sky130.rules import DBU, nm, um

ROWS = ("bottom", "top")
# met1 under a via1, enclosed by via.4a across and via.5a along the port
LANDING = nm("via.1a") + 2 * nm("via.4a")
LANDING_END = max(nm("via.5a"), nm("m2.5"))
FLIPS = {(False, False): kdb.Trans.R0, (True, False): kdb.Trans.M90,
         (False, True): kdb.Trans.M0, (True, True): kdb.Trans.R180}


def placements(rows, gap):
    """The transformation of every unit, both rows laid out symmetrically about the cell's centre line.

    A mirrored unit is flipped about its own vertical centre line, and the top row is turned
    upside down so that its units face the channel. The cell is a whole number of 10 nm steps
    wide, so that the centre line lies on the grid.
    """
    flips, boxes, totals, spots = {}, {}, {}, {}
    for row in ROWS:
        flips[row] = [kdb.Trans(FLIPS[mirrored, row == "top"]) for _, mirrored in rows[row]]
        boxes[row] = [unit.cell.bbox().transformed(flip) for (unit, _), flip in zip(rows[row], flips[row])]
        totals[row] = sum(box.width() for box in boxes[row]) + gap * (len(rows[row]) - 1)
    width = max(total + total % (2 * GRID_NM) for total in totals.values())

    # left edges at twice their size, from the centre line
    for row in ROWS:
        spots[row] = []
        twice = width - totals[row]
        for box, flip in zip(boxes[row], flips[row]):
            left = twice
            # a row an odd number of grid steps wide puts every edge half a step off the grid, so each unit
            # moves half a step away from the centre line, which keeps mirror images and widens only the
            # gap at the centre by one step
            if left % (2 * GRID_NM):
                left += -GRID_NM if left + box.width() <= width else GRID_NM
            spots[row].append(kdb.Trans(left // 2 - box.left, -box.bottom) * flip)
            twice += 2 * (box.width() + gap)
    return spots, width


def landing(port, x, width, outward):
    """The met1 under a row of via1 at x on a port, grown outward where the port is lower than a via needs."""
    box = kdb.Box(x - width // 2, port.bottom, x + width // 2, port.top)
    if port.height() < LANDING:
        if outward > 0:
            box.top = port.bottom + LANDING
        else:
            box.bottom = port.top - LANDING
    return box


def slots(ports, widths, reach):
    """Centre x of a stub on each port box, in the first left-to-right order in which all fit.

    reach[i] is how far stub i keeps others off its centre. Returns None if no order fits.
    """
    for order in itertools.permutations(range(len(ports))):
        centres, edge = {}, None
        for index in order:
            port, half = ports[index], widths[index] // 2
            centre = port.left + half
            if edge is not None:
                centre = max(centre, edge + reach[index])
            if centre + half > port.right:
                break
            centres[index] = centre
            edge = centre + reach[index]
        else:
            slack = min(ports[index].right - widths[index] // 2 - centres[index] for index in order)
            shift = snap_down(slack // 2)
            return [centres[index] + shift for index in range(len(ports))]
    return None


def check_units(layout, rows):
    """Units whose every pin is a met1 port and which hold no met2, which the stubs cross."""
    for row in ROWS:
        if not isinstance(rows.get(row), (list, tuple)) or not rows[row]:
            raise ValueError(f"rows: the {row} row holds no unit")
        for entry in rows[row]:
            if not isinstance(entry, (tuple, list)) or len(entry) != 2 or not isinstance(entry[1], bool):
                raise ValueError(f"rows: {entry!r} in the {row} row is not (built unit, mirrored)")
            unit = entry[0]
            if unit.cell.layout() is not layout:
                raise ValueError(f"unit {unit.name} is not in this layout")
            for pin in unit.pins:
                if pin not in unit.ports or unit.ports[pin].layer != "met1":
                    raise ValueError(f"unit {unit.name}: pin {pin} is not a met1 port")
            if not unit.cell.begin_shapes_rec(layout.layer(*layers.MET2)).at_end():
                raise ValueError(f"unit {unit.name} holds met2, which the stubs would cross")


def check_substrate(rows, taken):
    """nfet bodies meet in the substrate, so they must all be on one net."""
    bodies = {}
    for row in ROWS:
        for index, (unit, _) in enumerate(rows[row]):
            if unit.params.get("device", "").startswith("nfet") and "b" in unit.pins:
                bodies[row, index] = taken.get((row, index, "b"))
    if len(bodies) > 1 and (None in bodies.values() or len(set(bodies.values())) > 1):
        found = ", ".join(f"{row} {index}: {net or 'open'}" for (row, index), net in bodies.items())
        raise ValueError(f"the nfet bodies share the substrate and must be on one net ({found})")


def port_names(rows, nets, taken, labels):
    """The net of every unit port, open ports named by labels or after their unit."""
    for key in labels:
        if key in taken or not any(key == (row, index, pin) for row in ROWS
                                   for index, (unit, _) in enumerate(rows[row]) for pin in unit.pins):
            raise ValueError(f"labels: {key!r} is not an open port of a unit in the rows")
    # LVS takes names without case, so owners are keyed in lower case
    names, owners = {}, {}
    for net in nets:
        if net.lower() in owners:
            raise ValueError(f"nets {owners[net.lower()]} and {net} differ only in case")
        owners[net.lower()] = net
    owners = {key: "a routed net" for key in owners}
    for row in ROWS:
        for index, (unit, _) in enumerate(rows[row]):
            for pin in unit.pins:
                key = (row, index, pin)
                if key in taken:
                    names[key] = taken[key]
                    continue
                name = labels.get(key, f"{row[0]}{index}_{pin}")
                if not isinstance(name, str) or not name:
                    raise ValueError(f"labels: {key!r} = {name!r} is not a name")
                if name.lower() in owners:
                    raise ValueError(f"open port {key!r} would be named {name}, which is already "
                                     f"{owners[name.lower()]}, as LVS takes names without case")
                owners[name.lower()] = f"the name of open port {key!r}"
                names[key] = name
    return names


def connections(rows, nets):
    """The net that takes each connected port, keyed (row, unit index, port)."""
    if not isinstance(nets, dict):
        raise ValueError(f"nets = {nets!r} is not a mapping of net names to ports")
    taken = {}
    for net, ports in nets.items():
        if not isinstance(net, str) or not net or not isinstance(ports, (list, tuple)):
            raise ValueError(f"nets: {net!r} = {ports!r} is not a net name and its ports")
        for connection in ports:
            if not isinstance(connection, (tuple, list)) or len(connection) != 3:
                raise ValueError(f"net {net}: {connection!r} is not (row, unit index, port)")
            row, index, port = connection = tuple(connection)
            if (row not in ROWS or isinstance(index, bool) or not isinstance(index, int)
                    or not 0 <= index < len(rows[row]) or port not in rows[row][index][0].pins):
                raise ValueError(f"net {net}: {connection!r} is not a port of a unit in the rows")
            if connection in taken:
                raise ValueError(f"nets {taken[connection]} and {net} both take {connection!r}")
            taken[connection] = net
    return taken


def check_pairs(pairs, nets):
    paired = set()
    for pair in pairs:
        if (not isinstance(pair, (tuple, list)) or len(pair) != 2 or any(net not in nets for net in pair)
                or pair[0] == pair[1]):
            raise ValueError(f"pairs: {pair!r} is not two of the nets")
        for net in pair:
            if net in paired:
                raise ValueError(f"pairs: net {net} is in two pairs")
            paired.add(net)
    return [tuple(pair) for pair in pairs]


def image_unit(rows, spots, width, row, index):
    """The index of the unit at the image of a unit about the cell's centre line, and why it is no mirror
    image of it (None where it is)."""
    boxes = [spots[row][number] * unit.cell.bbox() for number, (unit, _) in enumerate(rows[row])]
    box = boxes[index]
    twin = next((number for number, place in enumerate(boxes)
                 if (place.left, place.right) == (width - box.right, width - box.left)), None)
    if twin is None:
        return None, f"no unit of the {row} row lies at its image"
    (unit, mirrored), (partner, flipped) = rows[row][index], rows[row][twin]
    if twin == index:
        return twin, "its unit is its own image"
    if partner.params != unit.params:
        return twin, f"unit {twin} at its image has other parameters"
    if flipped == mirrored:
        return twin, f"unit {twin} at its image is not mirrored against it"
    return twin, None


def check_images(rows, spots, width, nets, taken, pairs):
    """Every port of each net of a pair with its image on the other net; returns the unit at the image of each
    unit that holds one."""
    twins = {}
    for first, second in pairs:
        for net, other in ((first, second), (second, first)):
            for row, index, port in nets[net]:
                twin, reason = image_unit(rows, spots, width, row, index)
                found = taken.get((row, twin, port))
                if reason is None and found != other:
                    reason = f"port {port} of unit {twin} at its image is on {found or 'no net'}"
                if reason:
                    raise ValueError(f"pair ({first}, {second}): port {(row, index, port)!r} of {net} has no image "
                                     f"on {other} about x = {width / 2 * DBU:g} um, because {reason}")
                twins[row, index] = twin
    return twins


def stub_widths(nets, pairs, currents, layers_pair, technology):
    """Each net's stub, as wide as its branch or as the row of via1 that its current needs on a port."""
    flowing = {net: currents.get(net, 0.0) for net in nets}
    widths = branch_widths(flowing, layers_pair, pairs, technology)
    for first, second in pairs:
        flowing[first] = flowing[second] = max(flowing[first], flowing[second])
    via = technology.cuts[technology.between["met1", "met2"]]
    for net in nets:
        count = cut_count(via, flowing[net])
        row = count * nm("via.1a") + (count - 1) * nm("via.2") + 2 * LANDING_END
        widths[net] = max(widths[net], row)
    return widths


def place_stubs(layout, rows, spots, taken, widths, branch, twins):
    """(row, unit index, port, net, centre x, width, landing) of every stub, the top row not yet lifted.

    twins maps each unit that holds a port of a mirrored pair to the unit at its image.
    """
    stubs = []
    for row in ROWS:
        for index, (unit, _) in enumerate(rows[row]):
            trans = spots[row][index]
            used = {port: net for (side, number, port), net in taken.items() if side == row and number == index}
            if not used:
                continue

            # slots are found on the unit as drawn, so that a mirrored unit has mirrored stubs. A unit of a pair
            # keeps room for the stubs of its twin as well, so that other nets on the two cannot shift them apart.
            sizes = {port: widths[net] for port, net in used.items()}
            twin = twins.get((row, index))
            for (side, number, port), net in taken.items():
                if (side, number) == (row, twin):
                    sizes[port] = max(sizes.get(port, 0), widths[net])
            ports = sorted(sizes, key=unit.pins.index)
            reach = [sizes[port] // 2 + clearance(branch, sizes[port]) for port in ports]
            centres = slots([unit.ports[port].box for port in ports], [sizes[port] for port in ports], reach)
            if centres is None:
                beside = "" if twin is None else f" with those of unit {twin} at its image"
                raise ValueError(f"unit {index} of the {row} row ({unit.name}) is too narrow for stubs to "
                                 f"{', '.join(ports)}{beside}")

            diffusion = kdb.Region(unit.cell.begin_shapes_rec(layout.layer(*layers.DIFF))).bbox().transformed(trans)
            for port, centre in zip(ports, centres):
                if port not in used:
                    continue
                net, size = used[port], widths[used[port]]
                centre = (trans * kdb.Point(centre, 0)).x
                box = unit.ports[port].box.transformed(trans)
                outward = box.center().y - diffusion.center().y
                stubs.append((row, index, port, net, centre, size, landing(box, centre, size, outward)))
    return stubs


def draw_stubs(canvas, stubs, base, top, lift):
    """Each stub from its landing to the channel edge (base or top), the first of each net labelled with the net."""
    labelled = set()
    for row, _, _, net, centre, size, pad in stubs:
        if row == "top":
            pad = pad.moved(kdb.Vector(0, lift))
            stub = kdb.Box(centre - size // 2, top, centre + size // 2, pad.top)
        else:
            stub = kdb.Box(centre - size // 2, pad.bottom, centre + size // 2, base)
        canvas.rect(layers.MET1, pad.left, pad.bottom, pad.right, pad.top)
        canvas.rect(layers.MET2, stub.left, stub.bottom, stub.right, stub.top)
        canvas.cuts(layers.VIA, pad.left, pad.bottom, pad.right, pad.top, nm("via.1a"), nm("via.2"),
                    LANDING_END, nm("via.4a"))
        if net not in labelled:
            canvas.port(net, "met2", stub)
            labelled.add(net)


def routed_rows(layout, name, rows, nets, layers_pair=("met1", "met2"), pairs=(), currents=None, gap=1.27,
                labels=None, technology=None):
    """Two rows of built units with a routed channel between them.

    rows maps "bottom" and "top" to lists of (built unit, mirrored). nets maps each net to its
    (row, unit index, port) connections, pairs lists nets routed as mirror images about the
    cell's centre line, and currents gives mA by net. Each connected port is reached by a met2
    stub from the channel edge with one row of via1 on the port, the stub as wide as the net's
    branch or as the row of via1 that its current needs. Every port left unconnected
    becomes a pin of the cell, named by labels (keyed like a connection) or else after its
    unit (b0_d is port d of the first bottom unit).
    """
    technology = technology or lef.read()
    spacing = to_nm("gap", gap, um("nwell.2a"), "nwell.2a")
    check_units(layout, rows)
    _, branch, _ = layer_pair(layers_pair, technology)
    if branch.name != "met2":
        raise ValueError(f"layers = {layers_pair!r}: the stubs to the units are met2, so the branches must be")
    taken = connections(rows, nets)
    pairs = check_pairs(pairs, nets)
    check_substrate(rows, taken)
    names = port_names(rows, nets, taken, labels or {})

    # stubs, then the channel from the top of the bottom row
    widths = stub_widths(nets, pairs, currents or {}, layers_pair, technology)
    spots, width = placements(rows, spacing)
    twins = check_images(rows, spots, width, nets, taken, pairs)
    stubs = place_stubs(layout, rows, spots, taken, widths, branch, twins)
    base = max((spots["bottom"][index] * unit.cell.bbox()).top for index, (unit, _) in enumerate(rows["bottom"]))
    edge_pins = [(net, centre * DBU, row) for row, _, _, net, centre, _, _ in stubs]
    axis = width // 2 * DBU
    channel = plan(edge_pins, 0, width * DBU, layers_pair, [(first, second, axis) for first, second in pairs],
                   currents, technology)
    # the rows keep the unit spacing across a low channel, because both may hold nwell up to their edges
    lift = base + max(channel.height, spacing)
    spots["top"] = [kdb.Trans(0, lift) * trans for trans in spots["top"]]

    canvas = Canvas(layout, name)
    draw(canvas, channel, technology.cuts[channel.cut], base)
    for row in ROWS:
        for index, (unit, _) in enumerate(rows[row]):
            canvas.cell.insert(kdb.CellInstArray(unit.cell.cell_index(), spots[row][index]))
    draw_stubs(canvas, stubs, base, base + channel.height, lift)

    # ports left open become pins of the cell
    for (row, index, pin), net in names.items():
        if (row, index, pin) not in taken:
            unit = rows[row][index][0]
            canvas.port(net, unit.ports[pin].layer, unit.ports[pin].box.transformed(spots[row][index]))

    # wrap writes each unit's subcircuit once
    units = [unit for unit, _ in rows["bottom"] + rows["top"]]
    instances = [(unit.name, [names[row, index, pin] for pin in unit.pins])
                 for row in ROWS for index, (unit, _) in enumerate(rows[row])]
    pins = list(nets) + [net for net in names.values() if net not in nets]
    params = {"layers": list(layers_pair), "nets": len(nets), "tracks": len(channel.tracks),
              "density": channel.density, "depth": channel.depth, "channel_height": round(channel.height * DBU, 3)}
    netlist = wrap(name, pins, instances, units,
                   f"{len(instances)} units in two rows, {len(nets)} nets routed on {' and '.join(layers_pair)}")
    built = canvas.built(netlist, tuple(pins), params)
    built.channel = channel
    return built
