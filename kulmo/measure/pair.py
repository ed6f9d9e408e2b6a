"""Capacitance skew of the common-centroid pairs, from the pair bench's log.

Run by signoff after each run of benches/pair.sp: python3 -m kulmo.measure.pair
"""

import re
import sys

from kulmo.catalogue import PAIRS
from kulmo.measure import NUMBER, MeasureError, post

NODES = ("da", "db", "ga", "gb")
VALUE = re.compile(rf"^(\w+)_(da|db|ga|gb)_ff\s*=\s*(\S+)\s*$")


def read_caps(text, cells):
    """Node capacitances in fF of each cell, refused unless every node of every cell is there once."""
    caps = {cell: {} for cell in cells}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        cell, node, value = match.groups()
        if cell not in caps:
            raise MeasureError(f"{cell}_{node}_ff is not a pair cell of the catalogue")
        if not NUMBER.fullmatch(value):
            raise MeasureError(f"{cell}_{node}_ff = {value} is not a number")
        if node in caps[cell]:
            raise MeasureError(f"{cell}_{node}_ff is printed twice")
        capacitance = float(value)
        if not capacitance > 0:
            raise MeasureError(f"{cell}_{node}_ff = {value} is not a positive capacitance")
        caps[cell][node] = capacitance
    for cell, found in caps.items():
        missing = [node for node in NODES if node not in found]
        if missing:
            raise MeasureError(f"{cell}: no capacitance for {', '.join(missing)}")
    return caps


def skew_pct(side_a, side_b):
    return abs(side_a - side_b) / ((side_a + side_b) / 2) * 100


def skews(caps):
    """Drain and gate skew of each cell, in percent of the mean of its two sides."""
    return {cell: {"drain": skew_pct(found["da"], found["db"]),
                   "gate": skew_pct(found["ga"], found["gb"])}
            for cell, found in caps.items()}


def report(caps):
    lines = []
    for cell, skew in skews(caps).items():
        found = caps[cell]
        lines.append(f"* {cell}: da {found['da']:.4f} fF, db {found['db']:.4f} fF, "
                     f"drain skew {skew['drain']:.3f} %; ga {found['ga']:.4f} fF, "
                     f"gb {found['gb']:.4f} fF, gate skew {skew['gate']:.3f} %")
        lines.append(f"cap_skew_pct = {max(skew.values()):.4f}")
    return lines


def main(argv):
    return post("pair", argv, lambda text: report(read_caps(text, list(PAIRS))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
