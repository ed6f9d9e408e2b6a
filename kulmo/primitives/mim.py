import itertools
import math
import string

import klayout.db as kdb

from kulmo.primitives.base import Canvas, interleave, render, snap_down, snap_up, to_nm
from kulmo.sky130 import layers
from kulmo.sky130.rules import nm, um

BOTTOM = "bot"
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# every track, shield, segment and filler is one width, wide enough to hold a via3 with the
# met3 and met4 enclosures on both sides
LINE = nm("via3.1") + 2 * max(nm("via3.4"), nm("m4.3")) + 2 * 5
LINE_SPACE = max(nm("m3.2"), nm("m4.2"))
LINE_PITCH = LINE + LINE_SPACE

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


def grids(total):
    """Rows and columns of every grid of a unit count."""
    return [(rows, total // rows) for rows in range(1, total + 1) if total % rows == 0]


def ring_span(outer, columns):
    """Channels from the first track to the last of a group whose outermost units lie in ring outer."""
    return 2 * outer + 1 + (columns + 1) % 2


def ring_pairs(rows, columns):
    """The pairs of sites of each ring that turn into each other under a half turn.

    A ring of two columns pairs row r of its left column with row rows - 1 - r of its right
    one, and the pairs are listed by r. The middle column of an odd column count pairs its
    lower half with its upper half, and its centre site has no partner.
    """
    rings = []
    for outer in range((columns + 1) // 2):
        left = (columns - 1) // 2 - outer
        right = columns - 1 - left
        count = rows if left != right else rows // 2
        rings.append([((row, left), (rows - 1 - row, right)) for row in range(count)])
    return rings


def least_cells(groups, rows, columns):
    """The smallest t for which segments of t * count / gcd cells can hold every group, and the
    outermost ring that each group may then use.

    A group's segment must cover its tracks, and tracks run in the channel left of their units,
    so a group confined to the inner rings needs fewer cells. The rings are nested, so the
    groups fit when, for every ring, the groups held inside it need no more pairs than it has.
    """
    share = math.gcd(*groups)
    rings = ring_pairs(rows, columns)
    need = [count // 2 for count in groups]
    # at t = the widest span every group may use every ring, so the search ends there
    for t in itertools.count(1):
        cells = [t * count // share for count in groups]
        allowed = [max([outer for outer in range(len(rings)) if ring_span(outer, columns) <= size],
                       default=-1) for size in cells]
        if any(pairs and outer < 0 for pairs, outer in zip(need, allowed)):
            continue
        inside = 0
        for outer, pairs in enumerate(rings):
            inside += len(pairs)
            if sum(count for count, limit in zip(need, allowed) if limit <= outer) > inside:
                break
        else:
            return t, allowed


def assign(groups, rows, columns, allowed):
    """Sites of each group, ring by ring from the outermost.

    Each ring's pairs are shared out among the groups allowed in it, in proportion to the
    pairs they still need, and spread up the ring, each ring turned by one place against the
    next so that neighbours across the rings differ. A group held to the inner rings is left
    the room it needs there. The group with an odd count takes the centre site.
    """
    need = [count // 2 for count in groups]
    sites = [[] for _ in groups]
    for outer, pairs in reversed(list(enumerate(ring_pairs(rows, columns)))):
        if not pairs:
            continue
        eligible = [index for index in range(len(groups)) if allowed[index] >= outer and need[index]]
        wanted = sum(need[index] for index in eligible)
        exact = {index: need[index] * len(pairs) / wanted for index in eligible}
        share = {index: int(exact[index]) for index in eligible}
        for index in sorted(eligible, key=lambda index: share[index] - exact[index])[:len(pairs) - sum(share.values())]:
            share[index] += 1
        sequence = interleave({index: share[index] for index in eligible if share[index]})
        turn = outer % len(sequence)
        for index, pair in zip(sequence[turn:] + sequence[:turn], pairs):
            sites[index].extend(pair)
            need[index] -= 1
    odd = [index for index, count in enumerate(groups) if count % 2]
    if odd:
        sites[odd[0]].append((rows // 2, columns // 2))
    return sites


def generate(groups, width, length):
    """A common-centroid placement, bottom row first, for units of width x length nm.

    Every grid whose rows divide the unit count is laid out with the fewest segment cells,
    and the one with the smallest outline (width plus height) is taken, the fewer rows on a tie.
    """
    letters = string.ascii_uppercase[:len(groups)]
    best = None
    for rows, columns in grids(sum(groups)):
        _, allowed = least_cells(groups, rows, columns)
        grid = [[None] * columns for _ in range(rows)]
        for letter, sites in zip(letters, assign(groups, rows, columns, allowed)):
            for row, column in sites:
                grid[row][column] = letter
        placement = ["".join(row) for row in grid]
        size = sum(outline(width, length, placement, groups))
        if best is None or size < best[0]:
            best = size, placement
    return best[1]


def segments(rows, groups):
    """First cell and number of cells of each group's segment above the array.

    Cell k is the pitch of channel k, from the middle of the site column on its left to the
    middle of the one on its right, and channel k lies left of site column k, so the first
    unit column's tracks run in channel 1. Every group gets t cells for each gcd of the unit
    counts, with the smallest t that covers the channels of its tracks.
    """
    columns = len(rows[0])
    share = math.gcd(*groups)
    spans = []
    for letter in string.ascii_uppercase[:len(groups)]:
        used = [column + 1 for row in rows for column, found in enumerate(row) if found == letter]
        spans.append((min(used), max(used)))
    t = max(-(-(high - low + 1) * share // count) for (low, high), count in zip(spans, groups))
    placed = []
    for (low, high), count in zip(spans, groups):
        cells = t * count // share
        first = min(max(1 + (columns + 1 - cells) // 2, high - cells + 1), low)
        placed.append((first, cells))
    return placed


def outline(width, length, rows, groups):
    """Width and height of an array in nm, with the edge lines and any cells beyond the array."""
    grid = Grid(width, length, len(rows), len(rows[0]), len(groups), segments(rows, groups))
    return max(grid.right, grid.east) - min(0, grid.west), grid.outer_top


def parse_placement(pattern, groups):
    """Rows of a given placement, refused unless it holds each group's units around one centroid and
    every unit has one of its group at its image under a half turn, the rule of the centroid check."""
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
    for number, row in enumerate(rows):
        for column, letter in enumerate(row):
            image = rows[height - 1 - number][width - 1 - column]
            if image != letter:
                raise ValueError(f"pattern = {pattern!r}: the {letter} unit in row {number}, column {column} "
                                 f"has a {image} unit at its image under a half turn, not an {letter} unit")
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

    def __init__(self, width, length, rows, columns, groups, placed):
        self.width, self.length = width, length
        self.rows, self.columns, self.groups = rows, columns, groups

        # one track slot a row, between shields
        self.channel = 2 * (WIDE_SPACE - PLATE_INSET) + (2 * rows + 1) * LINE + 2 * rows * LINE_SPACE
        self.gap = max(nm("capm.2a"), 2 * (WIDE_SPACE - PLATE_INSET) + LINE,
                       PIECE + LINE + 2 * WIDE_SPACE - length)
        self.pitch_x = width + self.channel
        self.pitch_y = length + self.gap

        # sites with the dummy ring, and the edge lines above it
        self.top = (rows + 1) * self.pitch_y + length
        self.right = (columns + 1) * self.pitch_x + width
        self.plate = kdb.Box(0, 0, self.right, self.top).enlarged(nm("capm.3"), nm("capm.3"))
        self.lines = 2 * groups + 1
        self.lines_bottom = self.top + UNRELATED_MET3
        self.outer_top = self.edge_y(self.lines - 1) + LINE

        # cells of the edge lines, those of the array's channels and any beyond it
        self.placed = placed
        self.first = min([1] + [first for first, _ in placed])
        self.last = max([columns + 2] + [first + cells for first, cells in placed])
        self.west, self.east = self.middle(self.first - 1), self.middle(self.last - 1)

    def site(self, column, row):
        """The capacitor of a site, the dummy ring included (0 and columns + 1)."""
        x0, y0 = column * self.pitch_x, row * self.pitch_y
        return kdb.Box(x0, y0, x0 + self.width, y0 + self.length)

    def middle(self, column):
        """x of the middle of a site column, where two cells meet."""
        return column * self.pitch_x + snap_down(self.width // 2)

    def line_x(self, channel, line):
        """Left edge of line 0 (a shield) to 2 * rows in the channel left of a site column."""
        return (channel - 1) * self.pitch_x + self.width + WIDE_SPACE - PLATE_INSET + line * LINE_PITCH

    def edge_y(self, line):
        """Bottom edge of an edge line counted outward from the array."""
        return self.lines_bottom + line * LINE_PITCH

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
        self.grid = Grid(width, length, len(rows), len(rows[0]), len(groups), segments(rows, groups))
        self.canvas = Canvas(layout, name)
        self.routes = {letter: 0 for letter in self.letters}
        self.tracks = {letter: [] for letter in self.letters}
        self.grounds = []
        self.cuts = {}


def draw_plate(drawing):
    """The met3 sheet under every unit and dummy, the bottom plate of all of them."""
    plate = drawing.grid.plate
    drawing.canvas.rect(layers.MET3, plate.left, plate.bottom, plate.right, plate.top)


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


def draw_tracks(drawing):
    """A stub and a track for every unit, up the channel on its left and over every edge line.

    The slot of a unit's track is its row, so the stubs of lower units pass under the
    tracks above them. Stub and track together shorten by one slot and one row pitch for
    each row up, so the wiring of a group whose units are centred between top and bottom
    is its unit count times that of the middle row.
    """
    grid, canvas = drawing.grid, drawing.canvas
    for number, text in enumerate(drawing.rows):
        for column, letter in enumerate(text):
            site = grid.site(column + 1, number + 1)
            y = grid.stub_y(number + 1)
            x = grid.line_x(column + 1, 2 * number + 1)
            canvas.rect(layers.MET4, x, y, site.left + PLATE_INSET, y + LINE)
            canvas.rect(layers.MET4, x, y, x + LINE, grid.outer_top)
            drawing.routes[letter] += site.left + PLATE_INSET - x + grid.outer_top - y
            drawing.tracks[letter].append(x)
            for line in range(2 * number + 2, 2 * grid.rows + 1, 2):
                drawing.cuts.setdefault((column + 1, line), []).append(y)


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
                x0, x1 = grid.line_x(column, 2 * grid.rows) + LINE, site.left + PLATE_INSET
            canvas.rect(layers.MET4, x0, y, x1, y + LINE)


def draw_row_shields(drawing):
    """Shields between the rows, because two units above each other face across the gap.

    Each shield runs on left into the channel, under every slot whose track has not yet
    started, so that no stub or track end sees the stub of the row below. Without it the
    wiring of two units one above the other couples, which the extraction counts only when
    they belong to different groups.
    """
    grid, canvas = drawing.grid, drawing.canvas
    for column in range(1, grid.columns + 1):
        for row in range(grid.rows + 1):
            site = grid.site(column, row)
            y = site.top + snap_down((grid.gap - LINE) // 2)
            x0, x1 = grid.line_x(column, 2 * row), grid.line_x(column + 1, 0) + LINE
            canvas.rect(layers.MET4, x0, y, x1, y + LINE)
            via3(canvas, site.left, y, site.right, y + LINE, (LINE - nm("via3.1")) // 2)


def draw_channel_shields(drawing):
    """Channel shields, cut around each stub that crosses them.

    The channel right of the last unit column has no tracks, so every one of its lines is
    a shield, and the last column sees the same channel beside it as every other column.
    """
    grid, canvas, plate = drawing.grid, drawing.canvas, drawing.grid.plate
    for channel in range(1, grid.columns + 2):
        step = 1 if channel == grid.columns + 1 else 2
        for line in range(0, 2 * grid.rows + 1, step):
            x = grid.line_x(channel, line)
            edges = [0]
            for y in sorted(drawing.cuts.get((channel, line), [])):
                edges += [y - WIDE_SPACE, y + LINE + WIDE_SPACE]
            edges.append(grid.outer_top)
            for y0, y1 in zip(edges[::2], edges[1::2]):
                canvas.rect(layers.MET4, x, y0, x + LINE, y1)
                inside = max(y0, plate.bottom), min(y1, plate.top)
                if inside[1] - inside[0] >= PIECE:
                    via3(canvas, x, inside[0], x + LINE, inside[1], (LINE - nm("via3.1")) // 2)
            drawing.grounds.append(x)


def draw_outer_lines(drawing):
    """Grounded lines at the track and shield places of every cell beyond the array.

    A segment that reaches past the array then crosses as many lines in each cell as one
    above the channels.
    """
    grid, canvas = drawing.grid, drawing.canvas
    for channel in range(grid.first, grid.last):
        if 1 <= channel <= grid.columns + 1:
            continue
        for line in range(2 * grid.rows + 1):
            x = grid.line_x(channel, line)
            canvas.rect(layers.MET4, x, grid.top, x + LINE, grid.outer_top)
            drawing.grounds.append(x)


def draw_edge_lines(drawing):
    """Shields on the even edge lines, and on each odd line one group's segment between grounded fillers.

    Each track has its via3 on its own group's segment and crosses every other line, and
    the grounded lines have a via3 on every shield and filler they cross. The two ends of a
    segment couple to what lies beyond them by the same amount in every group, so a filler
    stops one space past the last track beside the segment, leaving the channel's shield
    bare, and the ends face a gap of half a unit and more.
    """
    grid, canvas = drawing.grid, drawing.canvas
    for line in range(grid.lines):
        y = grid.edge_y(line)
        if line % 2 == 0:
            canvas.rect(layers.MET3, grid.west, y, grid.east, y + LINE)
            for x in drawing.grounds:
                crossing(canvas, x, y)
            continue
        letter = drawing.letters[line // 2]
        first, cells = grid.placed[line // 2]
        start, end = grid.middle(first - 1), grid.middle(first + cells - 1)
        canvas.rect(layers.MET3, start, y, end, y + LINE)
        drawing.routes[letter] += end - start
        for x in drawing.tracks[letter]:
            crossing(canvas, x, y)
        fillers = [(grid.west, grid.line_x(first - 1, 2 * grid.rows - 1) + LINE + LINE_SPACE),
                   (grid.line_x(first + cells, 1) - LINE_SPACE, grid.east)]
        for left, right in fillers:
            if right <= left:
                continue
            canvas.rect(layers.MET3, left, y, right, y + LINE)
            for x in drawing.grounds:
                if left <= x and x + LINE <= right:
                    crossing(canvas, x, y)


def label_ports(drawing):
    """Each group on its first track over its segment, the bottom plate on the outer shield."""
    grid, canvas = drawing.grid, drawing.canvas
    for index, letter in enumerate(drawing.letters):
        x, y = min(drawing.tracks[letter]), grid.edge_y(2 * index + 1)
        canvas.port(f"t{letter.lower()}", "met4", kdb.Box(x, y, x + LINE, y + LINE))
    y = grid.edge_y(grid.lines - 1)
    canvas.port(BOTTOM, "met3", kdb.Box(grid.west, y, grid.west + 2 * LINE, y + LINE))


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
    rows = parse_placement(pattern, groups) if pattern is not None else generate(groups, width, length)
    drawing = Drawing(layout, name, width, length, groups, rows)
    draw_plate(drawing)
    draw_units(drawing)
    draw_tracks(drawing)
    tie_dummies(drawing)
    draw_row_shields(drawing)
    draw_channel_shields(drawing)
    draw_outer_lines(drawing)
    draw_edge_lines(drawing)
    label_ports(drawing)
    text, pins, params = netlist(drawing, name, w, l)
    return drawing.canvas.built(text, pins, params)
