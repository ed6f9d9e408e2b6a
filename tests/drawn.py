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
