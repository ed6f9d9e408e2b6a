import re
import sys
from pathlib import Path

from kulmo.measure import NUMBER

CELL = "pair_e"
NET = "ga"

# one side of pair_e, nfet_01v8
WIDTH = 2.0e-6
LENGTH = 0.25e-6
FINGERS = 8

# nshort_model.30 of $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice at tt,
# each constant named after its model parameter. toxe is a plain number there, with no corner term.
# L = 0.25 um is also the lmax of nshort_model.31, whose capacitance parameters are the same.
EPSROX = 3.9
TOXE = 4.148e-9
VACUUM_PERMITTIVITY = 8.8541878128e-12

# cgso and cgdo are divided by sw_func_tox_lv_ratio (models_global.spice), which is 1 at tt
# because sw_tox_lv_corner in parameters_fet_tt.spice equals sw_tox_lv_nom.
CGSO = 2.449068e-10
CGDO = 2.449068e-10

# dlc shortens the length seen by the charge model by 8 %, while dwc is 0, so the width is
# drawn. lint and wint only enter the current model once dlc and dwc are set.
DLC = 9.87908e-9

# cf (1.4067e-12 F/m) and cgbo (1e-13 F/m) add less than 0.2 % and are left out. The intrinsic
# gate-body charge is left out too, although this short device sits only about 0.2 V above its
# threshold at the bench bias, so that term is over a tenth of the device part and the ratio
# comes out a few percent above 1.

FEMTOFARADS = 1e15

RATIO_LOW = 0.7
RATIO_HIGH = 1.43

class HandError(Exception):
    pass


def device_terms(width=WIDTH, length=LENGTH, fingers=FINGERS):
    oxide = EPSROX * VACUUM_PERMITTIVITY / TOXE
    intrinsic = fingers * 2 / 3 * width * (length - 2 * DLC) * oxide
    overlap = fingers * width * (CGSO + CGDO)
    return {"intrinsic": intrinsic, "overlap": overlap}


def number(text, what):
    if not NUMBER.fullmatch(text):
        raise HandError(f"{what} = {text} is not a number")
    return float(text)


def subcircuit(text, cell):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    body = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if body is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
                body = [fields]
        elif keyword == ".ends":
            return body
        else:
            body.append(fields)
    if body is None:
        raise HandError(f"no subcircuit {cell}")
    raise HandError(f"subcircuit {cell} has no .ends")


def wiring(text, cell, net):
    header, *elements = subcircuit(text, cell)
    if net not in header[2:]:
        raise HandError(f"subcircuit {cell} has no port {net}")

    total = 0.0
    found = False
    for fields in elements:
        if not fields[0].lower().startswith("cw"):
            continue
        if len(fields) < 4:
            raise HandError(f"{cell}: {' '.join(fields)} is not a capacitor")
        if (fields[1] == net) != (fields[2] == net):
            total += number(fields[3], f"{cell} {fields[0]}")
            found = True
    if not found:
        raise HandError(f"subcircuit {cell} has no Cw capacitor on {net}")
    return total


def measured(text, cell, net):
    name = f"{cell}_{net}_ff"
    values = []
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\S*)\s*", line)
        if match:
            values.append(number(match.group(1), name))
    if not values:
        raise HandError(f"no {name} in run.log")
    if len(values) > 1:
        raise HandError(f"{name} is printed {len(values)} times")
    if not values[0] > 0:
        raise HandError(f"{name} = {values[0]} is not a positive capacitance")
    return values[0]


def hand_terms(cells, cell=CELL, net=NET):
    terms = device_terms()
    terms["wiring"] = wiring(cells, cell, net)
    return {name: value * FEMTOFARADS for name, value in terms.items()}


def within_window(ratio):
    return RATIO_LOW <= ratio <= RATIO_HIGH


def read(folder, name):
    path = folder / name
    if not path.is_file():
        raise HandError(f"{path} is missing")
    return path.read_text(errors="replace")


def load(argv, program, cell, net, terms):
    """Hand terms from cells.spice and the bench's value of one net, from the run folder in argv."""
    if len(argv) != 2:
        raise HandError(f"usage: python3 -m kulmo.measure.{program} FOLDER")
    folder = Path(argv[1])
    if not folder.is_dir():
        raise HandError(f"{folder} is not a folder")
    return terms(read(folder, "cells.spice")), measured(read(folder, "run.log"), cell, net)


def main(argv):
    try:
        terms, found = load(argv, "hand", CELL, NET, hand_terms)
    except HandError as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1

    total = sum(terms.values())
    ratio = found / total
    parts = ", ".join(f"{name} {value:.3f} fF" for name, value in terms.items())
    print(f"{CELL} {NET} hand: {parts}, total {total:.3f} fF")
    print(f"{CELL} {NET} measured: {found:.3f} fF")
    print(f"ratio measured/hand = {ratio:.3f}")
    if not within_window(ratio):
        print(f"hand: ratio {ratio:.3f} is outside [{RATIO_LOW}, {RATIO_HIGH}]", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
