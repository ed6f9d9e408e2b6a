import klayout.db as kdb

from kulmo.primitives.base import STRAP, STRAP_MARGIN, Canvas, extent, tap_reach, tap_row, to_nm, wrap
from kulmo.sky130 import layers
from kulmo.sky130.rules import nm, um

TAP_HEIGHT = STRAP


def tap_stitching(layout, name, rows, spacing=0.3, body="b"):
    """pfet units in rows under one nwell, with n+ tap rows wherever the latch-up rule needs one.

    rows is a list of rows of built cells, bottom row first. A tap row lies below the
    first row and above the last, and another is put between two rows when a
    diffusion would otherwise lie beyond the reach of the tap row below it under
    LU.3, as Magic measures it from the licon row. All tap rows are joined by a met1
    strap on the left, and every unit's body is body.
    """
    gap = to_nm("spacing", spacing, um("difftap.3"), "difftap.3")
    if not rows or not all(rows):
        raise ValueError(f"rows = {rows!r} must hold at least one unit in each row")
    for unit in (unit for row in rows for unit in row):
        if body not in unit.pins:
            raise ValueError(f"body = {body!r} is not a pin of {unit.name}")
    reach = tap_reach("LU.3")
    # top of the licon row of a tap row
    contact = TAP_HEIGHT - STRAP_MARGIN

    strap_width = TAP_HEIGHT
    units_left = strap_width + gap
    taps = [0]
    placed = []
    y = TAP_HEIGHT + gap
    for row in rows:
        bottom = min(unit.cell.bbox().bottom for unit in row)
        height = max(unit.cell.bbox().top for unit in row) - bottom
        diff_top = max(extent(unit, layers.DIFF).top for unit in row) - bottom
        if y + diff_top - (taps[-1] + contact) > reach:
            taps.append(y)
            y += TAP_HEIGHT + gap
            if y + diff_top - (taps[-1] + contact) > reach:
                raise ValueError(f"rows: a row of {row[0].name} is taller than LU.3 allows")
        x = units_left
        for unit in row:
            box = unit.cell.bbox()
            placed.append((unit, x - box.left, y - box.bottom))
            x += box.width() + gap
        y += height + gap
    taps.append(y)

    canvas = Canvas(layout, name)
    right = max(x + unit.cell.bbox().right for unit, x, _ in placed)
    for index, (unit, x, y0) in enumerate(placed):
        canvas.place(unit, x, y0, prefix=f"u{index}_")
    for y0 in taps:
        tap_row(canvas, right, y0, layers.NSDM)
        canvas.rect(layers.MET1, 0, y0, right, y0 + TAP_HEIGHT)
    canvas.rect(layers.MET1, 0, taps[0], strap_width, taps[-1] + TAP_HEIGHT)
    well = nm("difftap.10")
    canvas.rect(layers.NWELL, -well, taps[0] - well, right + well, taps[-1] + TAP_HEIGHT + well)
    canvas.port(body, "met1", kdb.Box(0, taps[0], right, taps[0] + TAP_HEIGHT))

    pins = [f"u{index}_{pin}" for index, (unit, _, _) in enumerate(placed)
            for pin in unit.pins if pin != body] + [body]
    instances = [(unit.name, [body if pin == body else f"u{index}_{pin}" for pin in unit.pins])
                 for index, (unit, _, _) in enumerate(placed)]
    units = [unit for unit, _, _ in placed]
    params = {"rows": [[unit.name for unit in row] for row in rows], "spacing": spacing, "taps": len(taps)}
    netlist = wrap(name, pins, instances, units,
                   f"{len(units)} units in {len(rows)} rows under one nwell, {len(taps)} tap rows")
    return canvas.built(netlist, tuple(pins), params)
