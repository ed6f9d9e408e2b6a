from kulmo.primitives.base import STRAP, Canvas, render, snap_down, strap, to_count, to_nm
from kulmo.sky130 import layers
from kulmo.sky130.rules import nm, um

DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "type": "n", "lvt": False},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "type": "p", "lvt": False},
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "type": "n", "lvt": True},
}

BUS = STRAP
# a contacted poly bar this long keeps its li above li.6
BAR = 350


def check_device(device):
    if device not in DEVICES:
        raise ValueError(f"device = {device!r} is not one of {', '.join(DEVICES)}")
    return DEVICES[device]


def mos_unit(layout, name, device, w, l, fingers, dummies=1, tap=True):
    """A row of gate fingers with dummies at both ends, straps on met1 and a body tap.

    Source and drain alternate from the left, source first. The dummies take the
    net of the diffusion next to them on both sides and the source on the gate, so
    they are off and LVS drops them.
    """
    spec = check_device(device)
    width = to_nm("w", w, um("difftap.2"), "difftap.2")
    length = to_nm("l", l, um("poly.1a"), "poly.1a")
    to_count("fingers", fingers, 1)
    to_count("dummies", dummies, 0)

    canvas = Canvas(layout, name)
    count = fingers + 2 * dummies
    to_gate = nm("licon.11")
    cut = nm("licon.1")
    half_cut = cut // 2
    end = to_gate + cut + nm("licon.5c")
    assert end >= nm("poly.7")
    pitch = length + 2 * to_gate + cut

    def gate_x(i):
        return end + i * pitch

    diff_right = gate_x(count - 1) + length + end
    canvas.rect(layers.DIFF, 0, 0, diff_right, width)

    # diffusion columns
    strips = []
    for column in range(count + 1):
        x0 = gate_x(column) - to_gate - cut
        strips.append(strap(canvas, x0, nm("licon.5c") - nm("li.5"), x0 + cut,
                            width - nm("licon.5c") + nm("li.5"), horizontal=False))
    cut_bottom = strips[0].bottom + nm("m1.5")
    strip_top = strips[0].top

    def net(column):
        if column <= dummies:
            return "s"
        if column >= dummies + fingers:
            column = dummies + fingers
        return "s" if (column - dummies) % 2 == 0 else "d"

    # buses
    space = nm("m1.2")
    drain_bottom = strip_top + space
    drain_top = drain_bottom + BUS
    # the source bus centre also carries the dummy poly contacts, so it clears
    # the drain strips by m1.2 and the diffusion by licon.9
    centre = min(-(nm("licon.9") + half_cut + 10),
                 cut_bottom - nm("m1.5") - space - BUS // 2)
    source_bottom, source_top = centre - BUS // 2, centre + BUS // 2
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
    li_bottom = drain_top + space + nm("m1.4")
    li_top = li_bottom + nm("li.1")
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
    implant = "nsd.5a" if spec["type"] == "n" else "psd.5a"
    margin = nm(implant)
    canvas.rect(layers.NSDM if spec["type"] == "n" else layers.PSDM,
                -margin, -margin, diff_right + margin, width + margin)
    if spec["lvt"]:
        margin = nm("lvtn.4b")
        canvas.rect(layers.LVTN, -margin, -margin, diff_right + margin, width + margin)
    well_bottom = -nm("difftap.8")

    # body tap
    if tap:
        tap_top = centre - half_cut - nm("licon.9") - 10
        tap_bottom = tap_top - BUS
        canvas.rect(layers.TAP, 0, tap_bottom, diff_right, tap_top)
        inset = nm("licon.7") - nm("li.5")
        inside = (BUS - nm("li.1")) // 2
        body = strap(canvas, inset, tap_bottom + inside, diff_right - inset, tap_top - inside,
                     horizontal=True)
        margin = nm("psd.5a")
        canvas.rect(layers.PSDM if spec["type"] == "n" else layers.NSDM,
                    -margin, tap_bottom - margin, diff_right + margin, tap_top + margin)
        canvas.port("b", "met1", body)
        well_bottom = tap_bottom - nm("difftap.10")
    if spec["type"] == "p":
        margin = nm("difftap.8")
        canvas.rect(layers.NWELL, -margin, well_bottom, diff_right + margin, width + margin)

    canvas.port("d", "met1", drain)
    canvas.port("g", "met1", gate)
    canvas.port("s", "met1", source)

    params = {"device": device, "w": w, "l": l, "fingers": fingers, "dummies": dummies, "tap": tap}
    edge = net(count)
    netlist = render("mos_unit.spice.j2", name=name, model=spec["model"], edge=edge, **params)
    return canvas.built(netlist, ("d", "g", "s", "b"), params)
