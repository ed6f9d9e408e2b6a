"""Writes benches/caparray.sp from the catalogue's MIM arrays: python3 benches/caparray_deck.py > benches/caparray.sp"""

from kulmo.catalogue import ARRAYS
from kulmo.primitives.mim import BOTTOM, group_letters, top_ports

FREQUENCY = "10meg"


def deck():
    lines = [
        "caparray ratio: capacitance of each group of every MIM unit array against its drawn share",
        "* written by benches/caparray_deck.py from kulmo/catalogue.py",
        "",
        "* each driven top plate carries 1 V of ac and every other pin is on ground, so the current",
        "* into a top plate is its group's whole capacitance to the rest of the cell",
        "* the plates sit at 0 V dc because the MIM model is linear",
    ]
    for cell, params in ARRAYS.items():
        groups = params["groups"]
        ports = top_ports(len(groups))
        sizes = ", ".join(str(units) for units in groups)
        lines += ["", f"* {cell}, units of {params['w']} x {params['l']} um in groups of {sizes}"]
        for port in ports:
            pins = {pin: "0" for pin in ports + [BOTTOM]}
            pins[port] = f"{port}_{cell}"
            nets = " ".join(pins[pin] for pin in ports + [BOTTOM])
            lines.append(f"x{port}_{cell} {nets} {cell}")
        for port in ports:
            lines.append(f"v{port}_{cell} {port}_{cell} 0 dc 0 ac 1")

    lines += ["", ".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for cell, params in ARRAYS.items():
        count = len(params["groups"])
        for letter, port in zip(group_letters(count), top_ports(count)):
            lines.append(f"let {cell}_{letter}_ff = 1e15 * imag(-i(v{port}_{cell})) / (2 * pi * real(frequency))")
    for cell, params in ARRAYS.items():
        lines.append("print " + " ".join(f"{cell}_{letter}_ff" for letter in group_letters(len(params["groups"]))))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(deck(), end="")
