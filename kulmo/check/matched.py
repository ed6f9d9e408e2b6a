"""Runs the centroid check on every matched cell of the catalogue: python3 -m kulmo.check.matched [GDS_DIR]"""

import sys
from pathlib import Path

from kulmo.catalogue import matched
from kulmo.check.centroid import main as check


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/gds")
    failed = []
    for cell, arguments in matched():
        if check([str(folder / f"{cell}.gds"), cell, *arguments]):
            failed.append(cell)
        print()
    print(f"centroid check: {len(failed)} of {len(list(matched()))} runs failed"
          + (f" ({', '.join(failed)})" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
