import math
import sys

from kulmo.measure.hand import FEMTOFARADS, HandError, load, number, subcircuit, wiring
from kulmo.measure.record import unit_capacitance

CELL = "caparray_a"
GROUP = "a"
TOP = "ta"
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# group A of caparray_a, in um
UNITS = 4
WIDTH = 10.0
LENGTH = 10.0

# the unit's model, with its source in the kit, is kulmo.measure.record.unit_capacitance

# The ngspice tree of the kit (libs.ref cap_mim_m3_1 with camimc 2 fF/um^2, cpmimc 0.19 fF/um and
# m3_dw -0.025 um) gives 826.33 fF for the same group, 0.26 % more.

# Magic counts the met4 over each unit against the met3 plate as if the capm between them were
# absent, about 28 fF of the wiring part. Most of the rest couples the met4 of ta to the met3
# plate and to the grounded met4 shields beside it, so the wiring adds about 12 % to the model.

RATIO_LOW = 0.97
RATIO_HIGH = 1.03


def parameters(fields, what):
    values = {}
    for field in fields:
        name, equals, text = field.partition("=")
        if not equals:
            raise HandError(f"{what}: {field} is not a parameter")
        values[name.lower()] = number(text, f"{what} {name}")
    return values


def units(text, cell=CELL, top=TOP):
    header, *elements = subcircuit(text, cell)
    if top not in header[2:]:
        raise HandError(f"subcircuit {cell} has no port {top}")

    count = 0
    for fields in elements:
        if not fields[0].lower().startswith("x") or MODEL not in fields:
            continue
        line = " ".join(fields)
        if fields.index(MODEL) != 3:
            raise HandError(f"{cell}: {line} is not a two-terminal MIM unit")
        if fields[2] == top:
            raise HandError(f"{cell}: {line} has {top} as its bottom plate")
        if fields[1] != top:
            continue

        size = parameters(fields[4:], f"{cell} {fields[0]}")
        if set(size) != {"w", "l"}:
            raise HandError(f"{cell}: {line} must give exactly w and l")
        if not (math.isclose(size["w"], WIDTH) and math.isclose(size["l"], LENGTH)):
            raise HandError(f"{cell}: {line} is not {WIDTH:g} x {LENGTH:g} um")
        count += 1

    if count != UNITS:
        raise HandError(f"subcircuit {cell} has {count} units on {top}, not {UNITS}")
    return count


def hand_terms(cells):
    terms = {
        "mim": units(cells) * unit_capacitance(WIDTH, LENGTH),
        "wiring": wiring(cells, CELL, TOP),
    }
    return {name: value * FEMTOFARADS for name, value in terms.items()}


def within_window(ratio):
    return RATIO_LOW <= ratio <= RATIO_HIGH


def main(argv):
    try:
        terms, found = load(argv, "hand_mim", CELL, GROUP, hand_terms)
    except HandError as error:
        print(f"hand_mim: {error}", file=sys.stderr)
        return 1

    total = terms["mim"] + terms["wiring"]
    ratio = found / total
    name = f"{CELL} group {GROUP.upper()}"
    print(f"{name} MIM model: {terms['mim']:.3f} fF")
    print(f"{name} extracted wiring: {terms['wiring']:.3f} fF")
    print(f"{name} hand total: {total:.3f} fF")
    print(f"{name} measured: {found:.3f} fF")
    print(f"ratio measured/(MIM + wiring) = {ratio:.4f}")
    print(f"ratio measured/MIM = {found / terms['mim']:.4f}")
    if not within_window(ratio):
        print(f"hand_mim: ratio {ratio:.4f} is outside [{RATIO_LOW}, {RATIO_HIGH}]", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
