"""Runs a layout check on every catalogue cell it applies to: python3 -m kulmo.check.cells CHECK [GDS_DIR]"""

import sys
from pathlib import Path

from kulmo.catalogue import matched, ringed
from kulmo.check import centroid, guard_ring

CHECKS = {"centroid": (centroid.main, matched), "guard_ring": (guard_ring.main, ringed)}


def main(argv):
    if len(argv) < 2 or argv[1] not in CHECKS:
        print(f"usage: python3 -m kulmo.check.cells {'|'.join(CHECKS)} [GDS_DIR]", file=sys.stderr)
        return 2
    check, cells = CHECKS[argv[1]]
    folder = Path(argv[2] if len(argv) > 2 else "build/gds")
    runs = list(cells())
    failed = []
    for cell, arguments in runs:
        if check([str(folder / f"{cell}.gds"), cell, *arguments]):
            failed.append(cell)
        print()
    print(f"{argv[1]} check: {len(failed)} of {len(runs)} runs failed" + (f" ({', '.join(failed)})" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
