"""Group capacitance of the MIM unit arrays against their drawn shares, from the caparray bench's log.

Run by signoff after each run of benches/caparray.sp: python3 -m kulmo.measure.caparray
"""

import math
import re
import sys

from kulmo.catalogue import ARRAYS
from kulmo.measure import NUMBER, MeasureError, post
from kulmo.primitives.mim import group_letters

VALUE = re.compile(r"^(\w+)_ff\s*=\s*(.*?)\s*$")


def letters(arrays, cell):
    return list(group_letters(len(arrays[cell]["groups"])))


def read_caps(text, arrays):
    """Top-plate capacitance in fF of each group, refused unless every group of every cell is there once."""
    caps = {cell: {} for cell in arrays}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        cell, _, letter = name.rpartition("_")
        if cell not in caps:
            raise MeasureError(f"{name}_ff is not a group of an array cell of the catalogue")
        if letter not in letters(arrays, cell):
            raise MeasureError(f"{name}_ff: {cell} has no group {letter}")
        if not NUMBER.fullmatch(value):
            raise MeasureError(f"{name}_ff = {value} is not a number")
        if letter in caps[cell]:
            raise MeasureError(f"{name}_ff is printed twice")
        capacitance = float(value)
        if not 0 < capacitance < math.inf:
            raise MeasureError(f"{name}_ff = {value} is not a positive capacitance")
        caps[cell][letter] = capacitance
    for cell, found in caps.items():
        missing = [letter for letter in letters(arrays, cell) if letter not in found]
        if missing:
            raise MeasureError(f"{cell}: no capacitance for group {', '.join(missing)}")
    return caps


def shares(caps, arrays):
    """Measured and drawn share of each group, and its error in percent of the drawn share."""
    result = {}
    for cell, found in caps.items():
        units = arrays[cell]["groups"]
        total = sum(found.values())
        result[cell] = {}
        for letter, count in zip(letters(arrays, cell), units):
            share = found[letter] / total
            drawn = count / sum(units)
            result[cell][letter] = {"share": share, "drawn": drawn, "error": abs(share / drawn - 1) * 100}
    return result


def report(caps, arrays):
    lines = []
    for cell, groups in shares(caps, arrays).items():
        for letter, group in groups.items():
            points = (group["share"] - group["drawn"]) * 100
            lines.append(f"* {cell} group {letter}: {caps[cell][letter]:.4f} fF, "
                         f"share {group['share'] * 100:.4f} %, drawn {group['drawn'] * 100:.4f} %, "
                         f"{points:+.4f} points, error {group['error']:.4f} %")
            lines.append(f"ratio_error_pct = {group['error']:.4f}")
    return lines


def main(argv):
    return post("caparray", argv, lambda text: report(read_caps(text, ARRAYS), ARRAYS))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
