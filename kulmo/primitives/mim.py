import string

import klayout.db as kdb

from kulmo.primitives.base import Canvas, interleave, render, snap_down, snap_up, to_nm
from kulmo.sky130 import layers
from kulmo.sky130.rules import nm, um

BOTTOM = "bot"
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# every track, shield, bus and joint is one width, wide enough to hold a via3 with the
# met3 and met4 enclosures on both sides
LINE = nm("via3.1") + 2 * max(nm("via3.4"), nm("m4.3")) + 2 * 5
LINE_SPACE = max(nm("m3.2"), nm("m4.2"))
LINE_PITCH = LINE + LINE_SPACE

# a met3 line runs on past a via3 at its end, for via3.5
LINE_END = nm("via3.5") - (LINE - nm("via3.1")) // 2

# the met4 over a unit is wide metal, so m4.5ab asks 0.4 um of everything near it
WIDE_SPACE = nm("m4.5ab")
PLATE_INSET = nm("capm.4") - nm("m4.3")

# Magic keeps met3 that is not the plate 1.34 um from a capacitor (its capm.11), and the
# KLayout deck 1.2 um from the capacitor sized by 0.14 um (capm.2b_a); both end at 1.34 um
UNRELATED_MET3 = nm("capm.2b") + nm("capm.3")

# a shield piece between two stubs holds a via3 and meets the met4 area rule
PIECE = max(nm("via3.1") + 2 * nm("m4.3"), snap_up(-(-round(um("m4.4a") * 1e6) // LINE)))

MAX_ASPECT = 20
MAX_SHORT_SIDE = 40.0


def group_letters(count):
    return string.ascii_lowercase[:count]


def top_ports(count):
    """Top-plate port of each group, in the order of the subcircuit's pins."""
    return [f"t{letter}" for letter in group_letters(count)]


def check_groups(groups):
    if not isinstance(groups, (tuple, list)) or not groups or len(groups) > 26:
        raise ValueError(f"groups = {groups!r} must be a list of 1 to 26 unit counts")
    for count in groups:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"groups = {groups!r} must hold whole unit counts of at least 1")
    odd = [index for index, count in enumerate(groups) if count % 2]
    if len(odd) > 1:
        letters = ", ".join(string.ascii_uppercase[index] for index in odd)
        raise ValueError(f"groups = {tuple(groups)!r}: groups {letters} have odd unit counts, and only "
                         f"one group can hold the centre unit of a common centroid")
    return list(groups)


def shapes(total):
    """Rows and columns of every grid of a unit count, the most nearly square first, rows the fewer."""
    rows = [divisor for divisor in range(1, total + 1) if total % divisor == 0 and divisor ** 2 <= total]
    return [(count, total // count) for count in reversed(rows)]


def direction(row, column, rows, columns):
    """Whether a unit's track leaves the array at the top, and its depth from that edge.

    Units above the middle leave at the top and those below it at the bottom. In a middle
    row the left half goes up and the right half down, so a unit and its partner under a
    half turn always leave at opposite edges, the same number of rows in.
    """
    if 2 * row > rows - 1:
        return True, rows - 1 - row
    if 2 * row < rows - 1:
        return False, row
    return 2 * column <= columns - 1, row


def upper_half(rows, columns):
    """Sites of the upper half by depth, each with its partner under a half turn left out."""
    levels = [[] for _ in range((rows + 1) // 2)]
    for row in range(rows - 1, -1, -1):
        for column in range(columns):
            up, depth = direction(row, column, rows, columns)
            if up and (rows - 1 - row, columns - 1 - column) != (row, column):
                levels[depth].append((row, column))
    return levels


def deal(groups, rows, columns):
    """Units of each group at each depth of the upper half, and how far the depth sums are from even.

    A unit's stub and track both grow with its depth, so a group's wiring follows the sum
    of its units' depths. The units are first shared out level by level in proportion,
    then two units of different depth are exchanged between two groups while that brings
    the groups' depth sums closer to their shares of the total.
    """
    cells = [len(level) for level in upper_half(rows, columns)]
    levels = len(cells)
    halves = [count // 2 for count in groups]
    total = sum(groups)
    odd = [index for index, count in enumerate(groups) if count % 2]

    # level by level in proportion, the largest remainders first
    table = [[0] * levels for _ in groups]
    left = list(halves)
    for level in range(levels):
        want = [left[index] * cells[level] / max(1, sum(left)) for index in range(len(groups))]
        share = [int(value) for value in want]
        order = sorted(range(len(groups)), key=lambda index: share[index] - want[index])
        for index in order[:cells[level] - sum(share)]:
            share[index] += 1
        for index in range(len(groups)):
            table[index][level] = share[index]
            left[index] -= share[index]

    def spread():
        sums = [2 * sum(level * count for level, count in enumerate(row)) for row in table]
        if odd:
            sums[odd[0]] += levels - 1
        everything = sum(sums)
        return sum(abs(total * value - count * everything) for value, count in zip(sums, groups))

    def swap(first, second, deep, shallow, sign):
        table[first][deep] -= sign
        table[first][shallow] += sign
        table[second][shallow] -= sign
        table[second][deep] += sign

    best = spread()
    for _ in range(total * levels):
        found = None
        for first in range(len(groups)):
            for second in range(len(groups)):
                for deep in range(levels):
                    for shallow in range(deep):
                        if first == second or not table[first][deep] or not table[second][shallow]:
                            continue
                        swap(first, second, deep, shallow, 1)
                        score = spread()
                        swap(first, second, deep, shallow, -1)
                        if score < best and (found is None or score < found[0]):
                            found = (score, first, second, deep, shallow)
        if found is None:
            break
        best = found[0]
        swap(*found[1:], 1)
    return table, best


def generate(groups):
    """A common-centroid placement, bottom row first.

    The grid is the most nearly square one on which every group's depth sum can be made
    even. Half of each group's units go to the upper half, spread along each row, and each
    row is turned by half the group count so that a group does not stay in one column.
    The lower half is the upper half turned about the centre, and an odd group takes the
    centre unit.
    """
    letters = string.ascii_uppercase[:len(groups)]
    # a single row has every unit at depth 0, so the search always ends
    for rows, columns in shapes(sum(groups)):
        table, spread = deal(groups, rows, columns)
        if spread == 0:
            break

    grid = [[None] * columns for _ in range(rows)]
    turn = max(1, len(groups) // 2)
    for level, places in enumerate(upper_half(rows, columns)):
        counts = {letters[index]: table[index][level] for index in range(len(groups)) if table[index][level]}
        sequence = interleave(counts)
        shift = level * turn % max(1, len(sequence))
        sequence = sequence[shift:] + sequence[:shift]
        for (row, column), letter in zip(places, sequence):
            grid[row][column] = letter
            grid[rows - 1 - row][columns - 1 - column] = letter
    odd = [letters[index] for index, count in enumerate(groups) if count % 2]
    if odd:
        grid[rows // 2][columns // 2] = odd[0]
    return ["".join(row) for row in grid]


def parse_placement(pattern, groups):
    """Rows of a given placement, refused unless it holds each group's units around one centroid."""
    letters = string.ascii_uppercase[:len(groups)]
    if not isinstance(pattern, str) or not pattern:
        raise ValueError(f"pattern = {pattern!r} is not a string of rows such as 'ABAB-BABA'")
    rows = pattern.split("-")
    if not all(rows) or set("".join(rows)) - set(letters):
        raise ValueError(f"pattern = {pattern!r} may hold only the letters {letters} in rows joined by '-'")
    if len({len(row) for row in rows}) > 1:
        raise ValueError(f"pattern = {pattern!r} has rows of unequal length")
    height, width = len(rows), len(rows[0])
    for index, letter in enumerate(letters):
        spots = [(column, number) for number, row in enumerate(rows)
                 for column, found in enumerate(row) if found == letter]
        if len(spots) != groups[index]:
            raise ValueError(f"pattern = {pattern!r} has {len(spots)} {letter} units, and groups "
                             f"gives {groups[index]}")
        across = sum(2 * column - (width - 1) for column, _ in spots)
        along = sum(2 * number - (height - 1) for _, number in spots)
        if across or along:
            raise ValueError(f"pattern = {pattern!r}: the {letter} units are not centred on the array")
    return rows


def check_unit(w, l):
    width = to_nm("w", w, um("capm.1"), "capm.1")
    length = to_nm("l", l, um("capm.1"), "capm.1")
    if max(width, length) > MAX_ASPECT * min(width, length):
        raise ValueError(f"w = {w} um and l = {l} um are over the aspect ratio of {MAX_ASPECT} (capm.6)")
    if min(w, l) > MAX_SHORT_SIDE:
        raise ValueError(f"w = {w} um and l = {l} um are both over {MAX_SHORT_SIDE} um (capm.6)")
    return width, length


class Grid:
    """Where the units, channels and edge lines of an array lie, in database units."""

    def __init__(self, width, length, rows, columns, groups):
        self.width, self.length = width, length
        self.rows, self.columns, self.groups = rows, columns, groups

        # one slot a depth, between shields
        self.slots = (rows + 1) // 2
        self.channel = 2 * (WIDE_SPACE - PLATE_INSET) + (2 * self.slots + 1) * LINE \
            + 2 * self.slots * LINE_SPACE
        self.gap = max(nm("capm.2a"), 2 * (WIDE_SPACE - PLATE_INSET) + LINE,
                       PIECE + LINE + 2 * WIDE_SPACE - length)
        self.pitch_x = width + self.channel
        self.pitch_y = length + self.gap

        # sites with the dummy ring, and the edge lines above and below it
        self.top = (rows + 1) * self.pitch_y + length
        self.lines = 2 * groups + 1
        self.lines_bottom = self.top + UNRELATED_MET3
        self.right = (columns + 1) * self.pitch_x + width

    def site(self, column, row):
        """The capacitor of a site, the dummy ring included (0 and columns + 1)."""
        x0, y0 = column * self.pitch_x, row * self.pitch_y
        return kdb.Box(x0, y0, x0 + self.width, y0 + self.length)

    def line_x(self, channel, line):
        """Left edge of line 0 (a shield) to 2 * slots in the channel left of a site column."""
        return (channel - 1) * self.pitch_x + self.width + WIDE_SPACE - PLATE_INSET + line * LINE_PITCH

    def edge_y(self, line, top):
        """Bottom edge of an edge line counted outward from the array, above or below it."""
        if top:
            return self.lines_bottom + line * LINE_PITCH
        return -UNRELATED_MET3 - line * LINE_PITCH - LINE

    def joint_x(self, line, left):
        """Left edge of a side line counted outward from the array, left or right of it."""
        if left:
            return PLATE_INSET - WIDE_SPACE - line * LINE_PITCH - LINE
        return self.right - PLATE_INSET + WIDE_SPACE + line * LINE_PITCH

    def stub_y(self, row):
        """Bottom edge of the stub that leaves a site's row."""
        return row * self.pitch_y + snap_down(self.length // 2) - snap_down(LINE // 2)


def via3(canvas, x0, y0, x1, y1, margin):
    canvas.cuts(layers.VIA3, x0, y0, x1, y1, nm("via3.1"), nm("via3.2"), margin, margin)


def crossing(canvas, x, y):
    """A via3 where a vertical line at x meets a horizontal line at y."""
    margin = (LINE - nm("via3.1")) // 2
    canvas.rect(layers.VIA3, x + margin, y + margin, x + margin + nm("via3.1"), y + margin + nm("via3.1"))


class Drawing:
    """The canvas of one array with the placement, grid and what the steps hand on to each other."""

    def __init__(self, layout, name, width, length, groups, rows):
        self.groups = groups
        self.rows = rows
        self.letters = string.ascii_uppercase[:len(groups)]
        self.grid = Grid(width, length, len(rows), len(rows[0]), len(groups))
        self.canvas = Canvas(layout, name)
        self.routes = {letter: 0 for letter in self.letters}
        self.plate = None
        self.bus_y = {}
        self.left, self.right = {}, {}
        self.far_left = self.far_right = None
        self.outer_top = self.outer_bottom = None
        self.shields_y = []
        self.cuts = {}


def draw_plate(drawing):
    """The met3 sheet under every unit and dummy, the bottom plate of all of them."""
    grid, canvas = drawing.grid, drawing.canvas
    drawing.plate = kdb.Box(0, 0, grid.right, grid.top).enlarged(nm("capm.3"), nm("capm.3"))
    plate = drawing.plate
    canvas.rect(layers.MET3, plate.left, plate.bottom, plate.right, plate.top)


def draw_units(drawing):
    """Units and dummies, with the met4 over each and its via3 array."""
    grid, canvas = drawing.grid, drawing.canvas
    for column in range(grid.columns + 2):
        for row in range(grid.rows + 2):
            box = grid.site(column, row)
            canvas.rect(layers.CAPM, box.left, box.bottom, box.right, box.top)
            inner = box.enlarged(-PLATE_INSET, -PLATE_INSET)
            canvas.rect(layers.MET4, inner.left, inner.bottom, inner.right, inner.top)
            via3(canvas, box.left, box.bottom, box.right, box.top, nm("capm.4"))


def draw_edge_lines(drawing):
    """Shields on even lines and group buses on odd ones, outward from the array above and below."""
    grid, canvas, letters = drawing.grid, drawing.canvas, drawing.letters
    count = len(letters)
    top_order = list(letters)
    bottom_order = list(reversed(letters))
    drawing.left = {letter: grid.joint_x(2 * index + 1, True) for index, letter in enumerate(letters)}
    drawing.right = {letter: grid.joint_x(2 * index + 1, False)
                     for index, letter in enumerate(reversed(letters))}
    drawing.far_left = grid.joint_x(2 * count, True) - LINE_END
    drawing.far_right = grid.joint_x(2 * count, False) + LINE + LINE_END
    for top, order in ((True, top_order), (False, bottom_order)):
        for line in range(grid.lines):
            y = grid.edge_y(line, top)
            if line % 2 == 0:
                canvas.rect(layers.MET3, drawing.far_left, y, drawing.far_right, y + LINE)
                continue
            letter = order[line // 2]
            canvas.rect(layers.MET3, drawing.left[letter] - LINE_END, y,
                        drawing.right[letter] + LINE + LINE_END, y + LINE)
            drawing.bus_y[letter, top] = y
    drawing.outer_top = grid.edge_y(grid.lines - 1, True) + LINE
    drawing.outer_bottom = grid.edge_y(grid.lines - 1, False)
    drawing.shields_y = [grid.edge_y(line, top) for top in (True, False) for line in range(0, grid.lines, 2)]


def draw_joints(drawing):
    """Side joints between each group's two buses, with shields between them."""
    grid, canvas, letters, bus_y = drawing.grid, drawing.canvas, drawing.letters, drawing.bus_y
    for side in (True, False):
        for line in range(grid.lines):
            x = grid.joint_x(line, side)
            if line % 2 == 0:
                canvas.rect(layers.MET4, x, drawing.outer_bottom, x + LINE, drawing.outer_top)
                for y in drawing.shields_y:
                    crossing(canvas, x, y)
                continue
            order = letters if side else list(reversed(letters))
            letter = order[line // 2]
            y0, y1 = bus_y[letter, False], bus_y[letter, True]
            canvas.rect(layers.MET4, x, y0, x + LINE, y1 + LINE)
            crossing(canvas, x, y0)
            crossing(canvas, x, y1)
            drawing.routes[letter] += y1 + LINE - y0


def draw_tracks(drawing):
    """Tracks and stubs of every unit, and the cuts they make in the channel shields."""
    grid, canvas, bus_y = drawing.grid, drawing.canvas, drawing.bus_y
    for number, text in enumerate(drawing.rows):
        for column, letter in enumerate(text):
            up, depth = direction(number, column, grid.rows, grid.columns)
            site = grid.site(column + 1, number + 1)
            y = grid.stub_y(number + 1)
            if up:
                channel, slot = column + 1, grid.slots - 1 - depth
                crossed = range(2 * slot + 2, 2 * grid.slots + 1, 2)
                x = grid.line_x(channel, 2 * slot + 1)
                canvas.rect(layers.MET4, x, y, site.left + PLATE_INSET, y + LINE)
                stub = site.left + PLATE_INSET - x
                end = bus_y[letter, True]
                canvas.rect(layers.MET4, x, y, x + LINE, end + LINE)
                track = end + LINE - y
            else:
                channel, slot = column + 2, depth
                crossed = range(0, 2 * slot + 1, 2)
                x = grid.line_x(channel, 2 * slot + 1)
                canvas.rect(layers.MET4, site.right - PLATE_INSET, y, x + LINE, y + LINE)
                stub = x + LINE - site.right + PLATE_INSET
                end = bus_y[letter, False]
                canvas.rect(layers.MET4, x, end, x + LINE, y + LINE)
                track = y + LINE - end
            crossing(canvas, x, end)
            drawing.routes[letter] += stub + track
            for line in crossed:
                drawing.cuts.setdefault((channel, line), []).append(y)


def tie_dummies(drawing):
    """Dummies join the shield beside them, so their plates sit on the bottom plate."""
    grid, canvas = drawing.grid, drawing.canvas
    for column in range(grid.columns + 2):
        for row in range(grid.rows + 2):
            if 0 < column <= grid.columns and 0 < row <= grid.rows:
                continue
            site = grid.site(column, row)
            y = grid.stub_y(row)
            if column == 0:
                x0, x1 = site.right - PLATE_INSET, grid.line_x(1, 0)
            else:
                x0, x1 = grid.line_x(column, 2 * grid.slots) + LINE, site.left + PLATE_INSET
            canvas.rect(layers.MET4, x0, y, x1, y + LINE)


def draw_row_shields(drawing):
    """Shields between the rows, because two units above each other face across the gap."""
    grid, canvas = drawing.grid, drawing.canvas
    for column in range(1, grid.columns + 1):
        for row in range(grid.rows + 1):
            site = grid.site(column, row)
            y = site.top + snap_down((grid.gap - LINE) // 2)
            x0, x1 = grid.line_x(column, 2 * grid.slots), grid.line_x(column + 1, 0) + LINE
            canvas.rect(layers.MET4, x0, y, x1, y + LINE)
            via3(canvas, site.left, y, site.right, y + LINE, (LINE - nm("via3.1")) // 2)


def draw_channel_shields(drawing):
    """Channel shields, cut around each stub that crosses them."""
    grid, canvas, plate = drawing.grid, drawing.canvas, drawing.plate
    for channel in range(1, grid.columns + 2):
        for line in range(0, 2 * grid.slots + 1, 2):
            x = grid.line_x(channel, line)
            edges = [drawing.outer_bottom]
            for y in sorted(drawing.cuts.get((channel, line), [])):
                edges += [y - WIDE_SPACE, y + LINE + WIDE_SPACE]
            edges.append(drawing.outer_top)
            for y0, y1 in zip(edges[::2], edges[1::2]):
                canvas.rect(layers.MET4, x, y0, x + LINE, y1)
                inside = max(y0, plate.bottom), min(y1, plate.top)
                if inside[1] - inside[0] >= PIECE:
                    via3(canvas, x, inside[0], x + LINE, inside[1], (LINE - nm("via3.1")) // 2)
            for y in drawing.shields_y:
                crossing(canvas, x, y)


def label_ports(drawing):
    """Each group at the top of its left joint, the bottom plate on the outer shield."""
    grid, canvas = drawing.grid, drawing.canvas
    for letter in drawing.letters:
        x, y = drawing.left[letter], drawing.bus_y[letter, True]
        canvas.port(f"t{letter.lower()}", "met4", kdb.Box(x, y, x + LINE, y + LINE))
    y = grid.edge_y(grid.lines - 1, True)
    canvas.port(BOTTOM, "met3", kdb.Box(drawing.far_left, y, drawing.far_left + 2 * LINE, y + LINE))


def netlist(drawing, name, w, l):
    """The subcircuit from the parameters, one line a group and one for the dummies."""
    grid, letters, rows = drawing.grid, drawing.letters, drawing.rows
    pins = top_ports(len(letters)) + [BOTTOM]
    dummies = 2 * (grid.rows + grid.columns) + 4
    devices = [(f"X{letter}", f"t{letter.lower()}", drawing.groups[index]) for index, letter in enumerate(letters)]
    params = {"w": w, "l": l, "groups": drawing.groups, "pattern": "-".join(rows), "dummies": dummies,
              "route_um": {letter: drawing.routes[letter] / 1000 for letter in letters}}
    text = render("mim_array.spice.j2", name=name, pins=pins, model=MODEL, devices=devices,
                  dummies=dummies, bottom=BOTTOM, w=w, l=l,
                  title=f"cap_mim_m3_1 array {'-'.join(rows)}, units of w={w} l={l} um, "
                        f"{dummies} dummies in a ring")
    return text, pins, params


def mim_array(layout, name, w, l, groups, pattern=None):
    """An array of cap_mim_m3_1 units in groups on a common centroid, inside a ring of dummies.

    groups gives the unit count of each group A, B, ... and pattern may give the
    placement, rows joined by '-' from the bottom; by default it is generated. The bottom
    plates are one met3 sheet. Each unit's top plate leaves on its own met4 track in the
    channel beside it, to its group's met3 bus above or below the array, and each group's
    two buses are joined by met4 at both sides.
    """
    width, length = check_unit(w, l)
    groups = check_groups(groups)
    rows = parse_placement(pattern, groups) if pattern is not None else generate(groups)
    drawing = Drawing(layout, name, width, length, groups, rows)
    draw_plate(drawing)
    draw_units(drawing)
    draw_edge_lines(drawing)
    draw_joints(drawing)
    draw_tracks(drawing)
    tie_dummies(drawing)
    draw_row_shields(drawing)
    draw_channel_shields(drawing)
    label_ports(drawing)
    text, pins, params = netlist(drawing, name, w, l)
    return drawing.canvas.built(text, pins, params)
