"""Synthetic transistor rows for the centroid and symmetry checks, flat and drawn only for extraction."""

from pathlib import Path

import klayout.db as kdb

from kulmo.catalogue import new_layout
from kulmo.sky130 import layers

COLUMN = 3000
ROW = 8000
SIDE = 500
PAD = 150
BUS = 300
LANE = 700

IMPLANTS = {
    "nfet": [layers.NSDM],
    "nlvt": [layers.NSDM, layers.LVTN],
    "pfet": [layers.PSDM, layers.NWELL],
    "bare": [],
    "pfet_no_well": [layers.PSDM],
}


def device_rows(path, name="rows", pattern="ABBA-BAAB", kind="nfet", w=1000, l=150,
                shifts=None, widths=None, label=True):
    """Write a flat cell of single-gate units placed by pattern, bottom row first, and return the path.

    The drain of every unit of letter X is on net dx, every source on s and every gate on g.
    Drains go up on met1 to one met2 bus per letter above each row, and the buses of a letter are
    joined by a met3 vertical on the left. Sources go down on li to a bus below each row, joined by
    a met1 vertical on the right. Gates go down to a poly bar below each row, joined on the left.
    The label argument is True, False or a dict from net name to False or an (x, y) point in nm."""
    if kind not in IMPLANTS:
        raise ValueError(f"unknown kind {kind!r}")
    rows = pattern.split("-")
    letters = sorted(set(pattern.replace("-", "")))
    if not all(row for row in rows) or not all("A" <= letter <= "Z" for letter in letters):
        raise ValueError(f"pattern {pattern!r} is not rows of letters A to Z")
    shifts = shifts or {}
    widths = widths or {}

    layout = new_layout()
    cell = layout.create_cell(name)

    def draw(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(kdb.Box(left, bottom, right, top))

    def cut(layer, x, y, size):
        draw(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    # rows and lanes
    tallest = max([w, *widths.values()])
    lanes = {letter: tallest + 800 + index * LANE for index, letter in enumerate(letters)}
    pitch = max(ROW, tallest + 800 + len(letters) * LANE + 2600)
    end = (max(len(row) for row in rows) - 1) * COLUMN + 1500
    verticals = {letter: -1500 - index * 800 for index, letter in enumerate(letters)}
    start = min(verticals.values()) - 300

    # units
    for row, units in enumerate(rows):
        base = row * pitch
        for column, letter in enumerate(units):
            dx, dy = shifts.get((row, column), (0, 0))
            width = widths.get((row, column), w)
            x = column * COLUMN + dx
            y = base + dy
            gate = x - l // 2
            draw(layers.DIFF, gate - SIDE, y, gate + l + SIDE, y + width)
            draw(layers.POLY, gate, base - 1200, gate + l, y + width + 200)
            middle = y + width // 2
            source = gate - SIDE // 2
            drain = gate + l + SIDE // 2
            for contact in (source, drain):
                cut(layers.LICON, contact, middle, 170)
                draw(layers.LI, contact - PAD, middle - PAD, contact + PAD, middle + PAD)
                cut(layers.MCON, contact, middle, 170)
                draw(layers.MET1, contact - PAD, middle - PAD, contact + PAD, middle + PAD)
            draw(layers.LI, source - PAD, base - 2000, source + PAD, middle)
            lane = base + lanes[letter]
            draw(layers.MET1, drain - PAD, middle, drain + PAD, lane + BUS)
            cut(layers.VIA, drain, lane + BUS // 2, 150)

        # buses of the row
        draw(layers.POLY, -1200, base - 1200, end, base - 1000)
        draw(layers.LI, -1000, base - 2000, end + 800, base - 1700)
        cut(layers.MCON, end + 650, base - 1850, 170)
        for letter, lane in lanes.items():
            draw(layers.MET2, start, base + lane, end, base + lane + BUS)
            cut(layers.VIA2, verticals[letter], base + lane + BUS // 2, 200)

    # joins between rows
    top = (len(rows) - 1) * pitch
    draw(layers.POLY, -1200, -1200, -900, top - 1000)
    draw(layers.MET1, end + 500, -2000, end + 800, top - 1700)
    for letter, lane in lanes.items():
        left = verticals[letter] - PAD
        draw(layers.MET3, left, lane, left + 2 * PAD, top + lane + BUS)

    # implants and well
    for layer in IMPLANTS[kind]:
        draw(layer, start - 1000, -3000, end + 2000, top + pitch)

    # labels
    places = {f"d{letter.lower()}": ("met2", (end - 300, lanes[letter] + BUS // 2)) for letter in letters}
    places["s"] = ("li", (end - 300, -1850))
    choices = label if isinstance(label, dict) else {}
    for net, (metal, point) in places.items():
        choice = choices.get(net, True)
        if label is False or choice is False:
            continue
        if isinstance(choice, tuple):
            point = choice
        cell.shapes(layout.layer(*layers.TEXT[metal])).insert(kdb.Text(net, kdb.Trans(*point)))

    path = Path(path)
    layout.write(str(path))
    return path


def along(side, distance):
    """The point at a distance along the centre line of a square ring of a side, from its lower left
    corner and anticlockwise."""
    half = side // 2
    leg, rest = divmod(distance, side)
    corners = [(-half, -half), (half, -half), (half, half), (-half, half)]
    x, y = corners[leg % 4]
    step = [(1, 0), (0, 1), (-1, 0), (0, -1)][leg % 4]
    return x + step[0] * rest, y + step[1] * rest


def ringed_device(path, name="ringed", device="nfet", ring="p", side=6120, band=290, licon_spacing=340,
                  mcon_spacing=360, gap=0, well=None, slot=None, bridge=0, nwell=()):
    """Write one gate in the middle of a square tap ring and return the path.

    ring is "p" or "n", or a list of (kind, side) for nested rings, and contacts are placed on the
    centre line at the given spacings from the lower left corner. gap cuts a slit that wide across the
    left side of the outermost ring. well is "ring" (nwell over the outermost ring and all inside it),
    "device" (over the gate only) or "none", and by default the first for an outer n+ ring, else the
    second for a pfet and the last for an nfet. slot is (half, width) in nm and cuts a square frame that
    wide through the well from half its side out, less a bridge that wide across its left side at the
    gate's height. nwell lists further nwell boxes (left, bottom, right, top) in nm."""
    layout = new_layout()
    cell = layout.create_cell(name)

    def draw(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(kdb.Box(left, bottom, right, top))

    # the gate
    draw(layers.DIFF, -500, -250, 500, 250)
    draw(layers.POLY, -75, -450, 75, 450)
    draw(layers.NSDM if device == "nfet" else layers.PSDM, -700, -450, 700, 450)

    # rings, with their contacts on the centre line
    rings = [(ring, side)] if isinstance(ring, str) else list(ring)
    tap = kdb.Region()
    for kind, length in rings:
        half = length // 2
        outer = kdb.Box(-half - band // 2, -half - band // 2, half + band // 2, half + band // 2)
        frame = kdb.Region(outer) - kdb.Region(outer.enlarged(-band, -band))
        tap += frame
        implant = frame.sized(130)
        cell.shapes(layout.layer(*(layers.PSDM if kind == "p" else layers.NSDM))).insert(implant)
        line = kdb.Region(outer.enlarged(-band // 2 + 85, -band // 2 + 85)) - kdb.Region(outer.enlarged(-band // 2 - 85, -band // 2 - 85))
        cell.shapes(layout.layer(*layers.LI)).insert(line)
        cell.shapes(layout.layer(*layers.MET1)).insert(frame)
        for layer, spacing in ((layers.LICON, licon_spacing), (layers.MCON, mcon_spacing)):
            for distance in range(0, 4 * length, spacing):
                x, y = along(length, distance)
                draw(layer, x - 85, y - 85, x + 85, y + 85)
    if gap:
        half = rings[-1][1] // 2
        tap -= kdb.Region(kdb.Box(-half - band, -(gap // 2), -half + band, gap - gap // 2))
    cell.shapes(layout.layer(*layers.TAP)).insert(tap)

    # well
    reach = max(length for _, length in rings) // 2 + band
    if well is None:
        well = "ring" if rings[-1][0] == "n" else "device" if device == "pfet" else "none"
    shapes = kdb.Region()
    if well == "ring":
        shapes.insert(kdb.Box(-reach - 200, -reach - 200, reach + 200, reach + 200))
    elif well == "device":
        shapes.insert(kdb.Box(-700, -450, 700, 450))
    if slot:
        half, width = slot
        frame = kdb.Region(kdb.Box(-half - width, -half - width, half + width, half + width))
        frame -= kdb.Region(kdb.Box(-half, -half, half, half))
        shapes -= frame - kdb.Region(kdb.Box(-half - width, 0, -half, bridge))
    for box in nwell:
        shapes.insert(kdb.Box(*box))
    cell.shapes(layout.layer(*layers.NWELL)).insert(shapes)

    path = Path(path)
    layout.write(str(path))
    return path
