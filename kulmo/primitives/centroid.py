import klayout.db as kdb

from kulmo.primitives.base import (STRAP, STRAP_MARGIN, Canvas, interleave, join_straps, render, snap_down, strap,
                                   tap_reach, tap_row, to_count, to_nm)
from kulmo.primitives.mos import BAR, BUS, FingerPlan, check_device, implants
from kulmo.sky130 import layers
from kulmo.sky130.rules import nm, um

PAIR_LETTERS = "AB"

# via1 with its met1 and met2 enclosures, half sizes
VIA_HALF = nm("via.1a") // 2
VIA_SIDE = VIA_HALF + max(nm("via.4a"), nm("m2.4"))
VIA_END = VIA_HALF + max(nm("via.5a"), nm("m2.5"))
# centre to centre of two side joins, so their met1 pads keep m1.2 and their met2 keeps m2.2
JOIN_PITCH = 2 * VIA_END + max(nm("m1.2"), nm("m2.2"))


class Route:
    """Where a letter's drains and gates leave the row, and whether its drain is on its gate."""

    def __init__(self, drain_side, gate_side, diode=False):
        self.drain_side, self.gate_side, self.diode = drain_side, gate_side, diode


def parse_pattern(pattern):
    """Rows of a pair pattern such as ABBA-BAAB, refused unless A and B share a centroid and every
    unit has a partner of its letter at its mirror image in its row or under a half turn."""
    if not isinstance(pattern, str) or not pattern:
        raise ValueError(f"pattern = {pattern!r} is not a string of rows such as 'ABBA-BAAB'")
    rows = pattern.split("-")
    if any(set(row) - set(PAIR_LETTERS) for row in rows) or not all(rows):
        raise ValueError(f"pattern = {pattern!r} may hold only A and B in rows joined by '-'")
    if len({len(row) for row in rows}) > 1:
        raise ValueError(f"pattern = {pattern!r} has rows of unequal length")
    places = {letter: [(2 * column + 1, 2 * number) for number, row in enumerate(rows)
                       for column, found in enumerate(row) if found == letter]
              for letter in PAIR_LETTERS}
    if len(places["A"]) != len(places["B"]):
        raise ValueError(f"pattern = {pattern!r} has {len(places['A'])} A units and "
                         f"{len(places['B'])} B units")
    sums = {letter: tuple(map(sum, zip(*spots))) for letter, spots in places.items()}
    if sums["A"] != sums["B"]:
        raise ValueError(f"pattern = {pattern!r}: the A and B units do not share a centroid")
    mirrored = all(row == row[::-1] for row in rows)
    turned = [row[::-1] for row in reversed(rows)] == rows
    if not (mirrored or turned):
        raise ValueError(f"pattern = {pattern!r} is neither mirror symmetric in each row nor unchanged by a "
                         f"half turn, so some units have no partner at their image")
    return rows


def mirror_sequence(reference, output):
    """A palindrome of R and O units, so that both groups are centred on the row."""
    if reference % 2 and output % 2:
        raise ValueError(f"ratio {reference}:{output} has two odd terms and no palindrome")
    # the output goes first on a tie
    half = interleave({"O": output // 2, "R": reference // 2})
    middle = "R" if reference % 2 else "O" if output % 2 else ""
    return "".join(half) + middle + "".join(reversed(half))


def check_ratio(ratio):
    if not isinstance(ratio, (tuple, list)) or len(ratio) != 2:
        raise ValueError(f"ratio = {ratio!r} is not a pair of unit counts such as (1, 4)")
    for term in ratio:
        if isinstance(term, bool) or not isinstance(term, int) or term < 1:
            raise ValueError(f"ratio = {ratio!r} must be two whole numbers of at least 1")
    return ratio


def centroid_rows(layout, name, device, w, l, fingers, rows, routes, dummies, tap):
    """Rows of unit devices on one diffusion each, with the source shared on met2.

    Every unit has an even number of fingers, so it begins and ends on a source
    column and units abut on them. Letters routed "top" leave their drains on a
    met1 bus above the row and those routed "bottom" on a bus below it. Both
    buses span the same drain columns, and both gate bars span every unit finger,
    so the two sides see the same wiring. Between rows, nets leaving at the top
    are joined on met2 at the left and nets leaving at the bottom at the right.
    The left dummies are contacted in the bottom gate band and the right ones in
    the top band.
    """
    spec = check_device(device)
    width = to_nm("w", w, um("difftap.2"), "difftap.2")
    length = to_nm("l", l, um("poly.1a"), "poly.1a")
    to_count("fingers", fingers, 2)
    if fingers % 2:
        raise ValueError(f"fingers = {fingers} must be even, so that every unit ends on the source")
    to_count("dummies", dummies, 0)

    plan = FingerPlan(width, length)
    units = len(rows[0])
    active = units * fingers
    count = active + 2 * dummies
    right = plan.right(count)
    cut, half_cut = plan.cut, plan.cut // 2
    space = nm("m1.2")

    # bands above the diffusion, as distances from its edge, mirrored below it
    over = max(plan.column_metal.top - width, -plan.column_metal.bottom)
    bus_near = over + space
    bus_far = bus_near + BUS
    gate_near = bus_far + space + nm("m1.4")
    gate_far = gate_near + nm("li.1")
    tap_near = gate_far + nm("licon.9")
    tap_far = tap_near + STRAP
    row_pitch = width + tap_near + tap_far

    rule = "LU.2" if spec["type"] == "n" else "LU.3"
    if tap:
        # the tap rows either side of a row must cover it between them
        reach = tap_reach(rule)
        covered = 2 * (reach - tap_near - STRAP_MARGIN)
        if width > covered:
            raise ValueError(f"w = {w} um is wider than the tap rows either side reach under {rule}")

    canvas = Canvas(layout, name)
    enclosure = nm("licon.8a")
    npc_margin = nm("licon.15") - enclosure
    first_unit, last_unit = plan.gate_x(dummies), plan.gate_x(dummies + active - 1) + length

    def column_net(column):
        """The letter whose drain a column is, or None for the source."""
        local = column - dummies
        if local <= 0 or local >= active or local % 2 == 0:
            return None
        return local // fingers

    drain_columns = [column for column in range(count + 1) if column_net(column) is not None]
    bus_left = plan.column_x(drain_columns[0]) - nm("m1.4")
    bus_right = plan.column_x(drain_columns[-1]) + cut + nm("m1.4")
    sides = {side for route in routes.values() for side in (route.drain_side, route.gate_side)}

    buses, gates, sources, taps = [], [], [], []
    for number, row in enumerate(rows):
        base = number * row_pitch
        top = base + width

        def band(distance, side):
            return top + distance if side == "top" else base - distance

        canvas.rect(layers.DIFF, 0, base, right, top)

        # diffusion columns, each source with a via up to the met2 strap
        centre = base + snap_down(width // 2)
        via_columns = []
        strips = []
        for column in range(count + 1):
            x0 = plan.column_x(column)
            strips.append(strap(canvas, x0, base + plan.column_bottom, x0 + cut,
                                base + plan.column_top, horizontal=False))
            if column_net(column) is None:
                middle = x0 + half_cut
                canvas.rect(layers.MET1, middle - VIA_SIDE, centre - VIA_END,
                            middle + VIA_SIDE, centre + VIA_END)
                canvas.rect(layers.VIA, middle - VIA_HALF, centre - VIA_HALF,
                            middle + VIA_HALF, centre + VIA_HALF)
                via_columns.append(middle)
        sources.append(canvas.rect(layers.MET2, via_columns[0] - VIA_END, centre - VIA_SIDE,
                                   via_columns[-1] + VIA_END, centre + VIA_SIDE))

        # drain buses and gate straps of this row
        row_buses, row_gates, bars = {}, {}, {"top": [], "bottom": []}
        for side in ("top", "bottom"):
            if side not in sides:
                continue
            near, far = sorted((band(bus_near, side), band(bus_far, side)))
            row_buses[side] = canvas.rect(layers.MET1, bus_left, near, bus_right, far)
            if any(route.gate_side == side for route in routes.values()):
                low, high = sorted((band(gate_near, side), band(gate_far, side)))
                bar = canvas.rect(layers.POLY, first_unit, low - enclosure, last_unit, high + enclosure)
                bars[side].append(bar)
                row_gates[side] = strap(canvas, first_unit, low, last_unit, high, horizontal=True)

        # columns up or down to their bus, a diode's through to its gate strap
        for column, strip in enumerate(strips):
            unit = column_net(column)
            if unit is None:
                continue
            route = routes[row[unit]]
            if route.drain_side == "top":
                reach_to = row_gates["top"].top if route.diode else row_buses["top"].top
                canvas.rect(layers.MET1, strip.left, strip.bottom, strip.right, reach_to)
            else:
                reach_to = row_gates["bottom"].bottom if route.diode else row_buses["bottom"].bottom
                canvas.rect(layers.MET1, strip.left, reach_to, strip.right, strip.top)

        # gate fingers, each from its own bar to an endcap past the diffusion
        for index in range(active):
            route = routes[row[index // fingers]]
            x0 = plan.gate_x(dummies + index)
            bar = bars[route.gate_side][0]
            if route.gate_side == "top":
                canvas.rect(layers.POLY, x0, base - nm("poly.8"), x0 + length, bar.top)
            else:
                canvas.rect(layers.POLY, x0, bar.bottom, x0 + length, top + nm("poly.8"))

        # dummies, on the source: the left ones in the bottom gate band, the right ones in the top
        for side, indices in (("bottom", range(dummies)), ("top", range(dummies + active, count))):
            if not dummies:
                break
            x0 = plan.gate_x(indices[0])
            x1 = plan.gate_x(indices[-1]) + length
            if x1 - x0 < BAR:
                x0, x1 = (x1 - BAR, x1) if side == "bottom" else (x0, x0 + BAR)
            low, high = sorted((band(gate_near, side), band(gate_far, side)))
            bar = canvas.rect(layers.POLY, x0, low - enclosure, x1, high + enclosure)
            bars[side].append(bar)
            metal = strap(canvas, x0, low, x1, high, horizontal=True)
            columns = range(dummies) if side == "bottom" else range(dummies + active + 1, count + 1)
            for column in columns:
                strip = strips[column]
                if side == "bottom":
                    canvas.rect(layers.MET1, strip.left, metal.bottom, strip.right, strip.top)
                else:
                    canvas.rect(layers.MET1, strip.left, strip.bottom, strip.right, metal.top)
            reach_left = min(metal.left, strips[columns[0]].left)
            reach_right = max(metal.right, strips[columns[-1]].right)
            canvas.rect(layers.MET1, reach_left, metal.bottom, reach_right, metal.top)
            for index in indices:
                gx = plan.gate_x(index)
                if side == "bottom":
                    canvas.rect(layers.POLY, gx, bar.bottom, gx + length, top + nm("poly.8"))
                else:
                    canvas.rect(layers.POLY, gx, base - nm("poly.8"), gx + length, bar.top)

        # one npc over each band's bars, because separate ones would be closer than npc.2
        for side_bars in bars.values():
            if side_bars:
                box = kdb.Region(side_bars).bbox()
                canvas.rect(layers.NPC, box.left - npc_margin, box.bottom - npc_margin,
                            box.right + npc_margin, box.top + npc_margin)

        implants(canvas, spec, kdb.Box(0, base, right, top))

        buses.append(row_buses)
        gates.append(row_gates)
        via_left, via_right = via_columns[0], via_columns[-1]

    # joins between rows: the sources over the outer source vias, top nets at the left
    # and bottom nets at the right
    if len(rows) > 1:
        for middle in (via_left, via_right):
            canvas.rect(layers.MET2, middle - VIA_END, sources[0].bottom,
                        middle + VIA_END, sources[-1].top)
        for side, start, step in (("top", via_left, -1), ("bottom", via_right, 1)):
            offset = 0
            for boxes in (buses, gates):
                pieces = [row[side] for row in boxes if side in row]
                if not pieces:
                    continue
                offset += 1
                x = start + step * offset * JOIN_PITCH
                for piece in pieces:
                    y = piece.center().y
                    if step < 0:
                        canvas.rect(layers.MET1, x - VIA_END, piece.bottom, piece.left, piece.top)
                    else:
                        canvas.rect(layers.MET1, piece.right, piece.bottom, x + VIA_END, piece.top)
                    canvas.rect(layers.MET1, x - VIA_END, y - VIA_SIDE, x + VIA_END, y + VIA_SIDE)
                    canvas.rect(layers.VIA, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
                y_low = pieces[0].center().y - VIA_END
                y_high = pieces[-1].center().y + VIA_END
                canvas.rect(layers.MET2, x - VIA_SIDE, y_low, x + VIA_SIDE, y_high)

    # tap rows between and around the rows, joined on met1 at both ends
    well_bottom, well_top = -nm("difftap.8"), (len(rows) - 1) * row_pitch + width + nm("difftap.8")
    if tap:
        implant = layers.PSDM if spec["type"] == "n" else layers.NSDM
        metal = kdb.Region(canvas.cell.shapes(canvas.index(layers.MET1))).bbox()
        taps = [tap_row(canvas, right, number * row_pitch - tap_far, implant)
                for number in range(len(rows) + 1)]
        join_straps(canvas, taps, metal.left, -1)
        join_straps(canvas, taps, metal.right, 1)
        well_bottom = -tap_far - nm("difftap.10")
        well_top = len(rows) * row_pitch - tap_far + STRAP + nm("difftap.10")
    if spec["type"] == "p":
        margin = nm("difftap.8")
        canvas.rect(layers.NWELL, -margin, well_bottom, right + margin, well_top)

    return canvas, {"buses": buses, "gates": gates, "source": sources[0], "taps": taps if tap else [],
                    "model": spec["model"]}


def pair(layout, name, device, w, l, fingers, pattern="ABBA", dummies=1, tap=True):
    """A common-centroid pair of unit devices A and B with a shared source.

    pattern gives the units of each row from the left, rows joined by '-' from the
    bottom (ABBA, ABBA-BAAB). A unit is fingers fingers of w per finger.
    """
    rows = parse_pattern(pattern)
    routes = {"A": Route("top", "top"), "B": Route("bottom", "bottom")}
    canvas, drawn = centroid_rows(layout, name, device, w, l, fingers, rows, routes, dummies, tap)

    canvas.port("da", "met1", drawn["buses"][-1]["top"])
    canvas.port("ga", "met1", drawn["gates"][-1]["top"])
    canvas.port("db", "met1", drawn["buses"][0]["bottom"])
    canvas.port("gb", "met1", drawn["gates"][0]["bottom"])
    canvas.port("s", "met2", drawn["source"])
    if tap:
        canvas.port("b", "met1", drawn["taps"][0])

    units = pattern.count("A")
    devices = [("XA", "da", "ga", units * fingers), ("XB", "db", "gb", units * fingers)]
    params = {"device": device, "w": w, "l": l, "fingers": fingers, "pattern": pattern,
              "dummies": dummies, "tap": tap}
    netlist = render("centroid.spice.j2", name=name, pins=("da", "db", "ga", "gb", "s", "b"),
                     model=drawn["model"], devices=devices, dummies=2 * dummies * len(rows),
                     title=f"{device} common-centroid pair {pattern}, units of {fingers} x "
                           f"W={w} L={l}, {dummies} dummies at each row end", w=w, l=l)
    return canvas.built(netlist, ("da", "db", "ga", "gb", "s", "b"), params)


def mirror(layout, name, device, w, l, fingers, ratio=(1, 1), dummies=1, tap=True):
    """A current mirror of reference and output units in the ratio m:n, in one row.

    The units form a palindrome, so both groups share the row's centre. Where both
    terms are odd, every unit is split into two halves of fingers / 2.
    """
    reference, output = check_ratio(ratio)
    to_count("fingers", fingers, 2)
    split = reference % 2 and output % 2
    if split:
        if fingers % 4:
            raise ValueError(f"fingers = {fingers} must be a multiple of 4, because ratio "
                             f"{reference}:{output} has two odd terms and each unit is split in two")
        sequence = mirror_sequence(2 * reference, 2 * output)
        drawn_fingers = fingers // 2
    else:
        sequence = mirror_sequence(reference, output)
        drawn_fingers = fingers
    routes = {"R": Route("top", "top", diode=True), "O": Route("bottom", "top")}
    canvas, drawn = centroid_rows(layout, name, device, w, l, drawn_fingers, [sequence], routes,
                                  dummies, tap)

    canvas.port("ref", "met1", drawn["gates"][0]["top"])
    canvas.port("out", "met1", drawn["buses"][0]["bottom"])
    canvas.port("s", "met2", drawn["source"])
    if tap:
        canvas.port("b", "met1", drawn["taps"][0])

    devices = [("XR", "ref", "ref", reference * fingers), ("XO", "out", "ref", output * fingers)]
    params = {"device": device, "w": w, "l": l, "fingers": fingers, "ratio": [reference, output],
              "dummies": dummies, "tap": tap, "sequence": sequence}
    netlist = render("centroid.spice.j2", name=name, pins=("ref", "out", "s", "b"),
                     model=drawn["model"], devices=devices, dummies=2 * dummies,
                     title=f"{device} current mirror {reference}:{output} ({sequence}), units of "
                           f"{fingers} x W={w} L={l}, {dummies} dummies at each row end", w=w, l=l)
    return canvas.built(netlist, ("ref", "out", "s", "b"), params)
