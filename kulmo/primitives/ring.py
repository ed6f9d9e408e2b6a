import klayout.db as kdb

from kulmo.primitives.base import GRID_NM, Canvas, snap_down, strap, tap_reach, to_nm, wrap
from kulmo.sky130 import layers
from kulmo.sky130.rules import nm, um

KINDS = ("p", "n")


def ring_band(canvas, inner, width):
    """Four rectangles of one layer around a box, closed at the corners."""
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
    return [
        (left - width, bottom - width, right + width, bottom),
        (left - width, top, right + width, top + width),
        (left - width, bottom, left, top),
        (right, bottom, right + width, top),
    ]


def spread(start, end, size, space):
    """Bottom edges of cuts between two cuts that end at start and begin at end, with every gap
    from space to size + space, on the grid."""
    free = end - start
    pitch = size + space
    # the largest gap, less a grid step for rounding
    widest = pitch - GRID_NM
    count = 0 if free <= pitch else -(-(free - widest) // (size + widest))
    gap = (free - count * size) / (count + 1)
    if free > pitch and gap < space + GRID_NM:
        raise ValueError(f"a ring side of {free} nm between its contact rows cannot hold cuts of {size} nm "
                         f"at least {space} nm apart and at most {pitch} nm apart")
    return [start + snap_down(round((index + 1) * gap + index * size)) for index in range(count)]


def guard_ring(layout, name, inner, kind, clearance=0.3, width=0.29, body="b"):
    """A closed tap ring around a built cell, contacted all round and strapped on met1.

    kind "p" draws a p+ ring in the substrate and "n" an n+ ring in an nwell that
    covers the ring and everything inside it. The ring is the net body of the inner
    cell.
    """
    if kind not in KINDS:
        raise ValueError(f"kind = {kind!r} is not one of {', '.join(KINDS)}")
    gap = to_nm("clearance", clearance, um("difftap.3"), "difftap.3")
    band = to_nm("width", width, um("licon.1") + 2 * um("licon.5c"), "licon.1 + 2 x licon.5c")
    if body not in inner.pins:
        raise ValueError(f"body = {body!r} is not a pin of {inner.name}")

    # latch-up reach, from the contact row furthest from the hole
    hole = inner.cell.bbox().enlarged(gap, gap)
    across = snap_down((band - nm("li.1")) // 2)
    rule = "LU.2" if kind == "p" else "LU.3"
    shrink = tap_reach(rule) - (band - across - nm("li.1"))
    core = hole.enlarged(-shrink, -shrink)
    diffusion = kdb.Region(inner.cell.begin_shapes_rec(layout.layer(*layers.DIFF)))
    if not core.empty() and not (diffusion & kdb.Region(core)).is_empty():
        raise ValueError(f"inner = {inner.name!r} has diffusion beyond the ring's reach under {rule}")

    # the columns' cuts are spread so that no stretch of the ring longer than one cut pitch is
    # left without a licon or an mcon
    outer = hole.enlarged(band, band)
    end = nm("licon.7") - nm("li.5")
    rows = (outer.bottom + across, hole.top + across)
    low, high = rows[0] + nm("li.1"), rows[1]
    columns = {cut: spread(low, high, *cut[1:]) for cut in ((layers.LICON, nm("licon.1"), nm("licon.2")),
                                                             (layers.MCON, nm("ct.1"), nm("ct.2")))}

    canvas = Canvas(layout, name)
    canvas.place(inner)
    for box in ring_band(canvas, hole, band):
        canvas.rect(layers.TAP, *box)
        canvas.rect(layers.MET1, *box)
    implant = nm("psd.5a")
    for box in ring_band(canvas, hole.enlarged(-implant, -implant), band + 2 * implant):
        canvas.rect(layers.PSDM if kind == "p" else layers.NSDM, *box)
    if kind == "n":
        margin = nm("difftap.10")
        canvas.rect(layers.NWELL, outer.left - margin, outer.bottom - margin,
                    outer.right + margin, outer.top + margin)

    # contacts: full rows top and bottom and the columns between them
    for y0 in rows:
        strap(canvas, outer.left + end, y0, outer.right - end, y0 + nm("li.1"), horizontal=True)
    for x0 in (outer.left + across, hole.right + across):
        canvas.rect(layers.LI, x0, low, x0 + nm("li.1"), high)
        for (layer, size, space), places in columns.items():
            for y in places:
                canvas.cut_array(layer, x0, y, size, size + space, 1, 1)

    canvas.port(body, "met1", kdb.Box(outer.left, outer.bottom, outer.right, hole.bottom))
    params = {"inner": inner.name, "kind": kind, "clearance": clearance, "width": width}
    netlist = wrap(name, inner.pins, [(inner.name, inner.pins)], [inner],
                   f"{kind}+ guard ring around {inner.name}, tied to {body}")
    return canvas.built(netlist, inner.pins, params)
