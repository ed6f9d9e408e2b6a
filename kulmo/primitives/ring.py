import klayout.db as kdb

from kulmo.primitives.base import Canvas, snap_down, strap, tap_reach, to_nm, wrap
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

    canvas = Canvas(layout, name)
    canvas.place(inner)
    for box in ring_band(canvas, hole, band):
        canvas.rect(layers.TAP, *box)
        canvas.rect(layers.MET1, *box)
    implant = nm("psd.5a")
    for box in ring_band(canvas, hole.enlarged(-implant, -implant), band + 2 * implant):
        canvas.rect(layers.PSDM if kind == "p" else layers.NSDM, *box)
    outer = hole.enlarged(band, band)
    if kind == "n":
        margin = nm("difftap.10")
        canvas.rect(layers.NWELL, outer.left - margin, outer.bottom - margin,
                    outer.right + margin, outer.top + margin)

    # contacts: full rows top and bottom, columns between them kept clear of the rows
    end = nm("licon.7") - nm("li.5")
    rows = (outer.bottom + across, hole.top + across)
    for y0 in rows:
        strap(canvas, outer.left + end, y0, outer.right - end, y0 + nm("li.1"), horizontal=True)
    low, high = rows[0] + nm("li.1"), rows[1]
    clear = nm("ct.2")
    for x0 in (outer.left + across, hole.right + across):
        strap(canvas, x0, low + clear, x0 + nm("li.1"), high - clear, horizontal=False)
        canvas.rect(layers.LI, x0, low, x0 + nm("li.1"), high)

    canvas.port(body, "met1", kdb.Box(outer.left, outer.bottom, outer.right, hole.bottom))
    params = {"inner": inner.name, "kind": kind, "clearance": clearance, "width": width}
    netlist = wrap(name, inner.pins, [(inner.name, inner.pins)], [inner],
                   f"{kind}+ guard ring around {inner.name}, tied to {body}")
    return canvas.built(netlist, inner.pins, params)
