"""Builds every catalogue cell: python3 -m kulmo.build [OUTPUT]"""

import sys
from pathlib import Path

from kulmo.catalogue import CELLS, build


def main(argv):
    output = Path(argv[1] if len(argv) > 1 else "build")
    for name in CELLS:
        built = build(name)
        gds, spice = built.write(output / "gds", output / "spice")
        box = built.cell.dbbox()
        print(f"{name:12s} {box.width():8.3f} x {box.height():8.3f} um  {gds}  {spice}")


if __name__ == "__main__":
    main(sys.argv)
