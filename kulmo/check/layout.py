"""Reading a cell back from a GDS, and the MOS gates in it, for the project's own layout checks."""

import itertools
import sys
from pathlib import Path

import klayout.db as kdb

from kulmo.sky130 import layers

MOS_KINDS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
N_KINDS = ("nfet_01v8", "nfet_01v8_lvt")

# the layers that decide a gate's kind
CLASSES = {"diff": layers.DIFF, "poly": layers.POLY, "nwell": layers.NWELL, "nsdm": layers.NSDM,
           "psdm": layers.PSDM, "lvtn": layers.LVTN, "hvtp": layers.HVTP, "hvi": layers.HVI}
STRAY_GATE = "a gate that is not wholly nfet_01v8, nfet_01v8_lvt or pfet_01v8"


class Refused(Exception):
    """The check cannot be made on this input."""


def read(path, name):
    """The layout of a GDS file and its cell of the given name."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Refused(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    # every length here is in nm
    if abs(layout.dbu - 0.001) > 1e-12:
        raise Refused(f"{path}: a database unit of {layout.dbu} um, where 0.001 um is read")
    top = layout.cell(name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise Refused(f"{path}: no cell {name} (top cells: {names})")
    return layout, top


def gate_classes(regions):
    """The gates of each MOS kind, and those that no kind holds whole, from regions named as in CLASSES."""
    r = regions
    gate = r["diff"] & r["poly"]
    exotic = r["hvtp"] + r["hvi"]
    n_gate = (gate & r["nsdm"]) - r["nwell"] - exotic
    p_gate = (gate & r["psdm"] & r["nwell"]) - exotic
    classes = {"nfet_01v8": n_gate - r["lvtn"], "nfet_01v8_lvt": n_gate & r["lvtn"],
               "pfet_01v8": p_gate - r["lvtn"]}
    # a gate counts only when one class holds all of it
    gates = {kind: gate.inside(region) for kind, region in classes.items()}
    return gates, gate - sum(gates.values(), kdb.Region())


def spot(box):
    return f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) um"


def refuse_stray(region, what):
    if not region.is_empty():
        merged = region.merged()
        spots = ", ".join(spot(polygon.bbox()) for polygon in itertools.islice(merged.each(), 3))
        raise Refused(f"cannot classify {merged.count()} device(s): {what}, at {spots}")


def verdict(program, cell, run):
    """Prints a check's report and verdict and gives its exit code: 0 pass, 1 a miss, 2 refused."""
    try:
        lines, count = run()
    except Refused as error:
        print(f"{program}: {cell}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"{cell}: {'pass' if not count else f'FAIL, {count} miss' + ('es' if count > 1 else '')}")
    return 1 if count else 0
