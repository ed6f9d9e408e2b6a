from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import klayout.db as kdb

from kulmo.sky130 import layers
from kulmo.sky130.rules import DBU, GRID, nm, um

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("kulmo", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)

GRID_NM = round(GRID / DBU)

# a tap row or bus that holds one licon with licon.5c above and below
STRAP = nm("licon.1") + 2 * nm("licon.5c")
STRAP_MARGIN = (STRAP - nm("li.1")) // 2

# Magic grows the licons of a tap in steps of 0.84 um (1.27 um in nwell) that
# add up to 14.915 um, so a tap reaches 85 nm less than LU.2 and LU.3 allow
MAGIC_REACH_SHORTFALL = 85


@dataclass
class Port:
    name: str
    layer: str
    box: kdb.Box


@dataclass
class Built:
    """A generated cell with its ports and the netlist rendered from its parameters."""

    cell: kdb.Cell
    ports: dict
    netlist: str
    pins: tuple
    params: dict = field(default_factory=dict)
    # the cell is destroyed with its layout, so the layout is held here
    layout: kdb.Layout = None

    @property
    def name(self):
        return self.cell.name

    def write(self, gds_dir, spice_dir):
        gds_dir, spice_dir = Path(gds_dir), Path(spice_dir)
        gds_dir.mkdir(parents=True, exist_ok=True)
        spice_dir.mkdir(parents=True, exist_ok=True)
        gds = gds_dir / f"{self.name}.gds"
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.clear_cells()
        options.add_cell(self.cell.cell_index())
        self.cell.layout().write(str(gds), options)
        spice = spice_dir / f"{self.name}.spice"
        spice.write_text(self.netlist)
        return gds, spice


def to_nm(parameter, value, minimum=None, rule=None):
    """A length in um as database units, refused off the 5 nm grid or under its rule."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{parameter} = {value!r} is not a length in um")
    exact = value / DBU
    units = round(exact)
    if abs(exact - units) > 1e-6 or units % GRID_NM:
        raise ValueError(f"{parameter} = {value} um is off the {GRID} um grid")
    if minimum is not None and value < minimum - 1e-9:
        raise ValueError(f"{parameter} = {value} um is under {minimum} um ({rule})")
    return units


def to_count(parameter, value, minimum):
    if isinstance(value, bool) or not isinstance(value, int) or value < minimum:
        raise ValueError(f"{parameter} = {value!r} must be a whole number of at least {minimum}")
    return value


def snap_down(value):
    return value // GRID_NM * GRID_NM


def snap_up(value):
    return -(-value // GRID_NM) * GRID_NM


def tap_reach(rule):
    """How far a tap's licon row reaches under a latch-up rule, in nm, as Magic measures it."""
    return nm(rule) - MAGIC_REACH_SHORTFALL


def interleave(counts):
    """Letters of the given counts spread evenly along a row, the earlier letter first on a tie."""
    total = sum(counts.values())
    placed = {letter: 0 for letter in counts}
    sequence = []
    for step in range(total):
        # the letter furthest behind its even share goes next
        def lag(letter):
            return (step + 1) * counts[letter] / total - placed[letter]
        letter = max((letter for letter in counts if placed[letter] < counts[letter]), key=lag)
        placed[letter] += 1
        sequence.append(letter)
    return sequence


def fit(available, size, space):
    """Count and leading offset of cuts of one size and spacing centred in a span."""
    count = max(1, (available - size) // (size + space) + 1)
    used = count * size + (count - 1) * space
    return count, snap_down((available - used) // 2)


def cut_cell(layout, layer, size):
    """The cell of one square cut, shared by every cell of the layout."""
    name = f"cut_{layer[0]}_{layer[1]}_{size}"
    index = layout.layer(*layer)
    square = kdb.Box(0, 0, size, size)
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        cell.shapes(index).insert(square)
    elif (cell.child_cells() or [shape.box for shape in cell.shapes(index).each()] != [square]
          or any(not cell.shapes(other).is_empty() for other in layout.layer_indexes() if other != index)):
        raise ValueError(f"cell {name} is not a cut of {size} on layer {layer}")
    return cell


class Canvas:
    """Rectangles on one cell, in database units."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = {}
        self.cut_cells = {}

    def index(self, layer):
        return self.layout.layer(*layer)

    def rect(self, layer, x0, y0, x1, y1):
        box = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if any(value % GRID_NM for value in (box.left, box.bottom, box.right, box.top)):
            raise ValueError(f"box {box} on layer {layer} is off the {GRID} um grid")
        self.cell.shapes(self.index(layer)).insert(box)
        return box

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin_x, margin_y):
        """An array of square cuts inside a box, each kept margin_x and margin_y inside it."""
        count_x, offset_x = fit(x1 - x0 - 2 * margin_x, size, space)
        count_y, offset_y = fit(y1 - y0 - 2 * margin_y, size, space)
        left, bottom = x0 + margin_x + offset_x, y0 + margin_y + offset_y
        return self.cut_array(layer, left, bottom, size, size + space, count_x, count_y)

    def cut_array(self, layer, left, bottom, size, pitch, count_x, count_y):
        """count_x by count_y square cuts from (left, bottom) at one pitch, as one array."""
        if any(value % GRID_NM for value in (left, bottom, size, pitch)):
            raise ValueError(f"cuts of {size} at ({left}, {bottom}) and pitch {pitch} on layer {layer} "
                             f"are off the {GRID} um grid")
        if (layer, size) not in self.cut_cells:
            self.cut_cells[layer, size] = cut_cell(self.layout, layer, size)
        array = kdb.CellInstArray(self.cut_cells[layer, size].cell_index(),
                                  kdb.Trans(left, bottom), kdb.Vector(pitch, 0), kdb.Vector(0, pitch),
                                  count_x, count_y)
        return self.cell.insert(array)

    def port(self, name, metal, box):
        self.cell.shapes(self.index(layers.PIN[metal])).insert(box)
        text = kdb.Text(name, kdb.Trans(box.center()))
        self.cell.shapes(self.index(layers.TEXT[metal])).insert(text)
        self.ports[name] = Port(name, metal, box)

    def place(self, built, x=0, y=0, prefix=""):
        """An instance of a built cell, its ports labelled again in this cell."""
        trans = kdb.Trans(x, y)
        self.cell.insert(kdb.CellInstArray(built.cell.cell_index(), trans))
        for port in built.ports.values():
            self.port(prefix + port.name, port.layer, port.box.transformed(trans))

    def built(self, netlist, pins, params):
        return Built(self.cell, self.ports, netlist, tuple(pins), params, self.layout)


def render(template, **values):
    return TEMPLATES.get_template(template).render(**values)


def extent(built, layer):
    """Bounding box of one layer through the hierarchy of a built cell."""
    region = kdb.Region(built.cell.begin_shapes_rec(built.cell.layout().layer(*layer)))
    return region.bbox()


def wrap(name, pins, instances, children, comment):
    """A subcircuit of instances of other built cells, followed by theirs."""
    texts = []
    for child in children:
        if child.netlist not in texts:
            texts.append(child.netlist)
    return render("wrapper.spice.j2", name=name, pins=pins, instances=instances,
                  children=texts, comment=comment)


def strap_metal(x0, y0, x1, y1, horizontal):
    """The met1 box that strap draws over an li box, without drawing it."""
    across = y1 - y0 if horizontal else x1 - x0
    if across < nm("li.1"):
        raise ValueError(f"strap ({x0}, {y0}; {x1}, {y1}) is narrower than li.1")
    count_x, offset_x = fit(x1 - x0, nm("ct.1"), nm("ct.2"))
    count_y, offset_y = fit(y1 - y0, nm("ct.1"), nm("ct.2"))
    left, bottom = x0 + offset_x, y0 + offset_y
    right = left + count_x * nm("ct.1") + (count_x - 1) * nm("ct.2")
    top = bottom + count_y * nm("ct.1") + (count_y - 1) * nm("ct.2")
    end, side = nm("m1.5"), nm("m1.4")
    if horizontal:
        left, right = min(left - end, x0), max(right + end, x1)
        box = [left, bottom - side, right, top + side]
    else:
        bottom, top = min(bottom - end, y0), max(top + end, y1)
        box = [left - side, bottom, right + side, top]

    # lengthen a short strap to the met1 area rule
    area = round(um("m1.6") / DBU**2)
    across = box[3] - box[1] if horizontal else box[2] - box[0]
    short = -(-area // across) - (box[2] - box[0] if horizontal else box[3] - box[1])
    if short > 0:
        grow = snap_up(-(-short // 2))
        first, second = (0, 2) if horizontal else (1, 3)
        box[first] -= grow
        box[second] += grow
    return kdb.Box(*box)


def strap(canvas, x0, y0, x1, y1, horizontal, licon=True):
    """li over a row or column of licons, with mcons up to met1, inside the li box.

    licon=False leaves out the licons, for li that lands on other li. Returns the
    met1 box, which is no wider than the li box across the strap.
    """
    metal = strap_metal(x0, y0, x1, y1, horizontal)
    canvas.rect(layers.LI, x0, y0, x1, y1)
    if licon:
        margin = (nm("li.5"), 0) if horizontal else (0, nm("li.5"))
        canvas.cuts(layers.LICON, x0, y0, x1, y1, nm("licon.1"), nm("licon.2"), *margin)
    canvas.cuts(layers.MCON, x0, y0, x1, y1, nm("ct.1"), nm("ct.2"), 0, 0)
    return canvas.rect(layers.MET1, metal.left, metal.bottom, metal.right, metal.top)


def join_straps(canvas, straps, edge, step):
    """A met1 column STRAP wide, m1.2 outside x = edge (step -1 to the left, 1 to the right),
    tied to the end of every strap."""
    inner = edge + step * nm("m1.2")
    outer = inner + step * STRAP
    low, high = sorted((inner, outer))
    for box in straps:
        if step < 0:
            canvas.rect(layers.MET1, low, box.bottom, box.left, box.top)
        else:
            canvas.rect(layers.MET1, box.right, box.bottom, high, box.top)
    canvas.rect(layers.MET1, low, straps[0].bottom, high, straps[-1].top)


def tap_row(canvas, right, bottom, implant):
    """A tap row STRAP high from x = 0 to right, contacted along its length. Returns its met1."""
    top = bottom + STRAP
    margin = nm("psd.5a" if implant == layers.PSDM else "nsd.5a")
    canvas.rect(layers.TAP, 0, bottom, right, top)
    canvas.rect(implant, -margin, bottom - margin, right + margin, top + margin)
    inset = nm("licon.7") - nm("li.5")
    return strap(canvas, inset, bottom + STRAP_MARGIN, right - inset, top - STRAP_MARGIN,
                 horizontal=True)
