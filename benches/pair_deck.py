"""Writes benches/pair.sp from the catalogue's pair cells: python3 benches/pair_deck.py > benches/pair.sp"""

from kulmo.catalogue import PAIRS
from kulmo.primitives.mos import DEVICES

NODES = ("da", "db", "ga", "gb")
FREQUENCY = "10meg"


def deck():
    lines = [
        "pair cap skew: node capacitance of sides A and B of every common-centroid pair",
        "* written by benches/pair_deck.py from kulmo/catalogue.py",
        "",
        "* each driven node carries 1 V of ac on its dc bias, and every other pin is held by a",
        "* dc source, so the current into a driven node is its whole capacitance to the cell",
        "vdd vdd 0 {vdd}",
        "vdrain drain 0 {vdd/2}",
        "vgate gate 0 {vdd/2}",
    ]
    for cell, params in PAIRS.items():
        kind = DEVICES[params["device"]]["type"]
        rail = "0" if kind == "n" else "vdd"
        lines += ["", f"* {cell}, {params['device']}, {params['pattern']}"]
        for node in NODES:
            pins = {"da": "drain", "db": "drain", "ga": "gate", "gb": "gate", node: f"{node}_{cell}"}
            nets = " ".join(pins[pin] for pin in NODES)
            lines.append(f"x{node}_{cell} {nets} {rail} {rail} {cell}")
        for node in NODES:
            lines.append(f"v{node}_{cell} {node}_{cell} 0 dc {{vdd/2}} ac 1")
    lines += ["", ".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for cell in PAIRS:
        for node in NODES:
            lines.append(f"let {cell}_{node}_ff = 1e15 * imag(-i(v{node}_{cell})) / (2 * pi * real(frequency))")
    for cell in PAIRS:
        lines.append("print " + " ".join(f"{cell}_{node}_ff" for node in NODES))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(deck(), end="")
