import klayout.db as kdb

from kulmo.primitives.base import (STRAP, STRAP_MARGIN, Canvas, join_straps, render, snap_down, snap_up, strap,
                                   strap_metal, tap_reach, tap_row, to_count, to_nm)
from kulmo.sky130 import layers
from kulmo.sky130.rules import DBU, nm, um

DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "type": "n", "lvt": False},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "type": "p", "lvt": False},
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "type": "n", "lvt": True},
}

BUS = STRAP
# the shortest contacted poly bar whose li meets li.6 and encloses its licon by li.5
BAR = max(snap_up(-(-round(um("li.6") / DBU**2) // nm("li.1"))), nm("licon.1") + 2 * nm("li.5"))


class FingerPlan:
    """Gate and diffusion-column positions of one row of fingers, in database units."""

    def __init__(self, width, length):
        self.width, self.length = width, length
        self.to_gate = nm("licon.11")
        self.cut = nm("licon.1")
        self.end = max(self.to_gate + self.cut + nm("licon.5c"), nm("poly.7"))
        self.pitch = length + 2 * self.to_gate + self.cut
        self.column_bottom = nm("licon.5c") - nm("li.5")
        self.column_top = width - nm("licon.5c") + nm("li.5")
        self.column_metal = strap_metal(0, self.column_bottom, self.cut, self.column_top,
                                        horizontal=False)

    def gate_x(self, index):
        return self.end + index * self.pitch

    def column_x(self, index):
        """Left edge of the licon column left of gate index (index = count for the last)."""
        return self.gate_x(index) - self.to_gate - self.cut

    def right(self, count):
        return self.gate_x(count - 1) + self.length + self.end


def implants(canvas, spec, diffusion):
    """The source-drain implant around a device's diffusion, and lvtn for a low-threshold one."""
    margin = nm("nsd.5a" if spec["type"] == "n" else "psd.5a")
    box = diffusion.enlarged(margin, margin)
    canvas.rect(layers.NSDM if spec["type"] == "n" else layers.PSDM, box.left, box.bottom, box.right, box.top)
    if spec["lvt"]:
        margin = nm("lvtn.4b")
        box = diffusion.enlarged(margin, margin)
        canvas.rect(layers.LVTN, box.left, box.bottom, box.right, box.top)


def check_device(device):
    if device not in DEVICES:
        raise ValueError(f"device = {device!r} is not one of {', '.join(DEVICES)}")
    return DEVICES[device]


def mos_unit(layout, name, device, w, l, fingers, dummies=1, tap=True):
    """A row of gate fingers with dummies at both ends, straps on met1 and a body tap.

    Source and drain alternate from the left, source first. The dummies take the
    net of the diffusion next to them on both sides and the source on the gate, so
    they are off and LVS drops them.

    With tap=True a body tap row lies below the source bus. Where a finger is too
    wide for that row to reach its top under LU.2 (nfet) or LU.3 (pfet), a second
    row lies above the gate strap, joined to the first by met1 on the left. A
    finger that two rows cannot reach is refused.

    With tap=False the unit is an inner cell for a guard ring or a tap stitching.
    On its own it fails the latch-up rules (and nwell.4 for a pfet), and its body
    pin b is in the netlist but on no drawn shape.
    """
    spec = check_device(device)
    width = to_nm("w", w, um("difftap.2"), "difftap.2")
    length = to_nm("l", l, um("poly.1a"), "poly.1a")
    to_count("fingers", fingers, 1)
    to_count("dummies", dummies, 0)

    count = fingers + 2 * dummies
    plan = FingerPlan(width, length)
    cut, gate_x = plan.cut, plan.gate_x
    half_cut = cut // 2
    diff_right = plan.right(count)

    # rows from the diffusion outwards
    space = nm("m1.2")
    column_bottom, column_top, column_metal = plan.column_bottom, plan.column_top, plan.column_metal
    drain_bottom = column_metal.top + space
    drain_top = drain_bottom + BUS
    li_bottom = drain_top + space + nm("m1.4")
    li_top = li_bottom + nm("li.1")
    # the source bus centre also carries the dummy poly contacts, so it clears
    # the drain columns by m1.2 and the diffusion by licon.9
    centre = min(-(nm("licon.9") + half_cut), column_metal.bottom - space - BUS // 2)
    source_bottom, source_top = centre - BUS // 2, centre + BUS // 2
    tap_rows = []
    if tap:
        lower = centre - half_cut - nm("licon.9") - BUS
        tap_rows.append(lower)
        rule = "LU.2" if spec["type"] == "n" else "LU.3"
        reach = tap_reach(rule)
        lower_reach = lower + BUS - STRAP_MARGIN + reach
        if width > lower_reach:
            upper = li_top + nm("licon.9")
            if upper + STRAP_MARGIN - reach > lower_reach:
                raise ValueError(f"w = {w} um is wider than two tap rows reach under {rule}")
            tap_rows.append(upper)

    canvas = Canvas(layout, name)
    canvas.rect(layers.DIFF, 0, 0, diff_right, width)

    # diffusion columns
    strips = []
    for column in range(count + 1):
        x0 = plan.column_x(column)
        strips.append(strap(canvas, x0, column_bottom, x0 + cut, column_top, horizontal=False))

    def net(column):
        if column <= dummies:
            return "s"
        if column >= dummies + fingers:
            column = dummies + fingers
        return "s" if (column - dummies) % 2 == 0 else "d"

    # buses
    left, right = strips[0].left, strips[-1].right
    drain = canvas.rect(layers.MET1, left, drain_bottom, right, drain_top)
    source = canvas.rect(layers.MET1, left, source_bottom, right, source_top)
    for column, box in enumerate(strips):
        if net(column) == "s":
            canvas.rect(layers.MET1, box.left, source_bottom, box.right, box.top)
        else:
            canvas.rect(layers.MET1, box.left, box.bottom, box.right, drain_top)

    # gate bar and strap
    first, last = gate_x(dummies), gate_x(dummies + fingers - 1) + length
    bar_length = max(last - first, BAR)
    bar_left = snap_down((first + last - bar_length) // 2)
    bar_right = bar_left + bar_length
    enclosure = nm("licon.8a")
    bar = canvas.rect(layers.POLY, bar_left, li_bottom - enclosure, bar_right, li_top + enclosure)
    gate = strap(canvas, bar_left, li_bottom, bar_right, li_top, horizontal=True)
    npc_margin = nm("licon.15") - enclosure
    canvas.rect(layers.NPC, bar.left - npc_margin, bar.bottom - npc_margin,
                bar.right + npc_margin, bar.top + npc_margin)
    for i in range(dummies, dummies + fingers):
        canvas.rect(layers.POLY, gate_x(i), -nm("poly.8"), gate_x(i) + length, bar.top)

    # dummy gates to the source bus
    for side in range(2 if dummies else 0):
        fingers_on_side = range(dummies) if side == 0 else range(dummies + fingers, count)
        x0 = gate_x(fingers_on_side[0])
        x1 = gate_x(fingers_on_side[-1]) + length
        if x1 - x0 < BAR:
            x0, x1 = (x1 - BAR, x1) if side == 0 else (x0, x0 + BAR)
        y0, y1 = centre - half_cut, centre + half_cut
        bar = canvas.rect(layers.POLY, x0, y0 - enclosure, x1, y1 + enclosure)
        strap(canvas, x0, y0, x1, y1, horizontal=True)
        canvas.rect(layers.NPC, x0 - npc_margin, bar.bottom - npc_margin,
                    x1 + npc_margin, bar.top + npc_margin)
        for i in fingers_on_side:
            canvas.rect(layers.POLY, gate_x(i), bar.bottom, gate_x(i) + length, width + nm("poly.8"))

    # implants and wells
    implants(canvas, spec, kdb.Box(0, 0, diff_right, width))
    well_bottom, well_top = -nm("difftap.8"), width + nm("difftap.8")

    # body taps, joined on met1 left of every other met1 shape
    if tap_rows:
        metal = kdb.Region(canvas.cell.shapes(canvas.index(layers.MET1))).bbox()
        implant = layers.PSDM if spec["type"] == "n" else layers.NSDM
        straps = [tap_row(canvas, diff_right, bottom, implant) for bottom in tap_rows]
        if len(straps) > 1:
            join_straps(canvas, straps, metal.left, -1)
        canvas.port("b", "met1", straps[0])
        well_bottom = tap_rows[0] - nm("difftap.10")
        well_top = max(well_top, tap_rows[-1] + BUS + nm("difftap.10"))
    if spec["type"] == "p":
        margin = nm("difftap.8")
        canvas.rect(layers.NWELL, -margin, well_bottom, diff_right + margin, well_top)

    canvas.port("d", "met1", drain)
    canvas.port("g", "met1", gate)
    canvas.port("s", "met1", source)

    params = {"device": device, "w": w, "l": l, "fingers": fingers, "dummies": dummies, "tap": tap,
              "tap_rows": len(tap_rows)}
    edge = net(count)
    netlist = render("mos_unit.spice.j2", name=name, model=spec["model"], edge=edge, **params)
    return canvas.built(netlist, ("d", "g", "s", "b"), params)
