import argparse
import sys
from collections import defaultdict
from functools import lru_cache
from pathlib import Path

from kulmo.measure import MeasureError
from kulmo.measure.record import figure, log
from kulmo.measure.simulate import frontend_decks, simulate
from kulmo.sky130.models import ModelError, device
from kulmo.spice import SpiceError, cards, number

FRONTEND = "blocks/frontend4/frontend4.spice"
SUPPLY = 1.8
VACUUM_PERMITTIVITY = 8.8541878128e-12
MICRONS = 1e-6

RAILS = {"vdd", "vss", "0"}
PHASE_LINES = ("s2", "s2b", "s4i", "s4ib", "s4q", "s4qb", "rst1b", "rst2b", "rst3b", "rst4b")
KIT = "sky130_fd_pr__"
TRANSISTORS = {"nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"}

CLOCK = 500e6
DIVIDED = 250e6

# a stack node charges through an nfet from its gate's output and stops near vdd - Vtn, about
# 1.1 V with the body effect, so each of its charges counts as 0.6 of a full cycle
STACK = 0.6

# full charge-discharge cycles per second of every net of clockgen4, by flattened name
ACTIVITY = {
    # the bench's clock sources charge these, so vdd supplies none of it
    "clkp": 0.0,
    "clkn": 0.0,
    "rstb": 0.0,

    # level 1 and everything that follows it
    **{f"{side}.{net}": CLOCK for side in ("xs2", "xs2b") for net in ("a1", "a2", "a3", "a4", "g", "d")},
    "s2": CLOCK,
    "s2b": CLOCK,
    "n2": CLOCK,
    "n2b": CLOCK,
    "k2": CLOCK,
    "k2b": CLOCK,
    "xsync1.ckb": CLOCK,
    "xsync2.ckb": CLOCK,

    # the nand's stack node charges from g each time a4 falls with the other line high, and a4's
    # rise empties it
    "xs2.gm": CLOCK * STACK,
    "xs2b.gm": CLOCK * STACK,

    # divide-by-2
    **{f"{latch}.{net}": DIVIDED for latch in ("xlatchi", "xlatchq")
       for net in ("x", "y", "f", "ta", "ca", "cb")},
    "s4i": DIVIDED,
    "s4ib": DIVIDED,
    "s4q": DIVIDED,
    "s4qb": DIVIDED,

    # run holds the lower nfet of each latch's nand on, so its stack node stays at vss
    "xlatchi.ym": 0.0,
    "xlatchq.ym": 0.0,

    # reset decode
    **{f"{decode}.{net}": DIVIDED for decode in ("xrst1", "xrst2", "xrst3", "xrst4") for net in ("z", "e", "f")},
    "rst1b": DIVIDED,
    "rst2b": DIVIDED,
    "rst3b": DIVIDED,
    "rst4b": DIVIDED,

    # the nand4 stack charges from z when the clock input falls with phase and select high, and z1
    # charges once more when phase rises with select low. The clock input's rise empties z2 and z3,
    # and z1 with them while select is high.
    **{f"{decode}.z1": 2 * DIVIDED * STACK for decode in ("xrst1", "xrst2", "xrst3", "xrst4")},
    **{f"{decode}.{net}": DIVIDED * STACK for decode in ("xrst1", "xrst2", "xrst3", "xrst4") for net in ("z2", "z3")},

    # static once rstb is released
    "sync": 0.0,
    "run": 0.0,
    **{f"{flop}.{net}": 0.0 for flop in ("xsync1", "xsync2")
       for net in ("r", "m1", "m2", "mm", "mf", "s1", "sq", "sf")},
}

# the hand sum leaves out short-circuit current, the Miller doubling of each switching inverter's
# gate-drain overlap and the gate charge's fall below threshold, which roughly cancel. A hand figure
# off by a factor of 2 puts the ratio near 0.5 or 2.
RATIO_LOW = 0.7
RATIO_HIGH = 1.3

SHOWN = 10

DECK = """\
clock power: {title}, its input at the common mode
* written by kulmo/measure/hand_clock.py

{timing}
.param vcm=1.2
.csparam supply={{vdd}}

{stimulus}

vinp vinp 0 {{vcm}}
vinn vinn 0 {{vcm}}

{block}
"""

CONTROL = """
* averaged from 24 ns, after the first resets, which recharge the outputs drained while rstb was
* low and add about 0.45 mW to the 8 ns to 24 ns average at tt 27 C
.control
tran 5p 40n 0 5p
meas tran supply_a avg i(vdd) from=24n to=40n
let power_mw = -supply_a * supply * 1e3
print power_mw
.endc
.end
"""

def decks():
    """Text of the frontend4 and core4 decks, by bench name."""
    parts = frontend_decks()
    frontend = DECK.format(title="frontend4 on ideal clkp and clkn", timing=parts.TIMING.format(release="250p"),
                           stimulus=parts.CLOCK, block=parts.FRONTEND)
    core = DECK.format(title="core4 on the ideal phases", timing=parts.IDEAL_TIMING, stimulus=parts.PHASES,
                       block=parts.CORE)
    return {"clock_frontend": frontend + CONTROL, "clock_core": core + CONTROL}


def run(folder):
    """Writes both decks into folder and runs them at tt 27 C; returns the two run folders."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs = []
    for bench, text in decks().items():
        deck = folder / f"{bench}.sp"
        deck.write_text(text)
        if bench == "clock_frontend":
            found = simulate(bench, bench, deck.resolve(), ["tt_27"], schematic=FRONTEND, cells=("core4", "frontend4"))
        else:
            found = simulate(bench, bench, deck.resolve(), ["tt_27"])
        runs.append(found / "tt_27")
        power(runs[-1])
    return runs


def subcircuits(text):
    """Ports and element lines of each .subckt of a netlist, by lower-case name."""
    found, body = {}, None
    for line in cards(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if len(fields) < 2:
                raise MeasureError(f"'{line}' names no subcircuit")
            body = found[fields[1]] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ends":
            body = None
        elif body is not None:
            body[1].append(fields)
    return found


def flatten(cells, cell, prefix="", nets=None):
    """Each kit device under cell as (instance path, kind, [d, g, s, b], parameters), nets named as
    ngspice names them below cell."""
    if cell not in cells:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    ports, elements = cells[cell]
    nets = nets if nets is not None else {port: port for port in ports}

    def name(net):
        if net in nets:
            return nets[net]
        return net if net == "0" else prefix + net

    for fields in elements:
        instance = prefix + fields[0]
        if not fields[0].startswith("x"):
            raise MeasureError(f"{cell}: {' '.join(fields)} is neither a kit device nor a subcircuit")
        nodes = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        if not nodes:
            raise MeasureError(f"{cell}: {' '.join(fields)} has no nodes")
        model = nodes.pop()
        if model in cells:
            inner = cells[model][0]
            if len(nodes) != len(inner):
                raise MeasureError(f"{instance} gives {len(nodes)} nodes to {model}, which has {len(inner)}")
            yield from flatten(cells, model, instance + ".", dict(zip(inner, map(name, nodes))))
        elif model.startswith(KIT):
            yield instance, model[len(KIT):], [name(node) for node in nodes], parameters
        else:
            raise MeasureError(f"{instance}: {model} is neither a subcircuit nor a kit device")


@lru_cache(maxsize=None)
def device_capacitance(kind, width, length):
    """Capacitance in F that one device of this size in um puts on its gate, drain and source net, at tt."""
    # device() scales the size to metres in floating point, and 0.42 um comes out just under the
    # bin limit of 4.2e-7 m, so the width is raised by a part in 1e9 to land in the bin that starts there
    try:
        parameters = device(kind, "tt", width * (1 + 1e-9), length)
    except ModelError as error:
        raise MeasureError(str(error)) from error
    oxide = parameters["epsrox"] * VACUUM_PERMITTIVITY / parameters["toxe"]
    width, length = width * MICRONS, length * MICRONS
    source = width * parameters["cgso"]
    drain = width * parameters["cgdo"]
    return {"gate": oxide * width * (length - 2 * parameters["dlc"]) + source + drain, "drain": drain, "source": source}


def size(instance, parameters, key, default=None):
    text = parameters.get(key, default)
    if text is None:
        raise MeasureError(f"{instance} has no {key}")
    try:
        return number(text)
    except SpiceError as error:
        raise MeasureError(f"{instance}: {key}={text} is not a number") from error


def add_terms(totals, devices, counted=None):
    """Adds each device terminal's capacitance to its net, over the nets counted (all but the rails
    when None)."""
    for instance, kind, nodes, parameters in devices:
        terminals = dict(zip(("drain", "gate", "source"), nodes))
        if counted is not None and not set(terminals.values()) & set(counted):
            continue
        if kind not in TRANSISTORS or len(nodes) != 4:
            raise MeasureError(f"{instance}: {kind} with {len(nodes)} nodes is not a transistor that the hand sum knows")
        terms = device_capacitance(kind, size(instance, parameters, "w"), size(instance, parameters, "l"))
        multiplier = size(instance, parameters, "m", "1")
        for terminal, net in terminals.items():
            if net not in RAILS and (counted is None or net in counted):
                totals[net] += terms[terminal] * multiplier


def net_capacitance(cells):
    """Capacitance of each net of clockgen4 and of the phase lines into core4, in F."""
    clock = list(flatten(cells, "clockgen4"))
    nets = {node for _, _, nodes, _ in clock for node in nodes} - RAILS
    unknown = sorted(nets - set(ACTIVITY))
    if unknown:
        raise MeasureError(f"the activity table has no {', '.join(unknown)}")
    stale = sorted(set(ACTIVITY) - nets)
    if stale:
        raise MeasureError(f"the activity table names {', '.join(stale)}, which clockgen4 lacks")
    missing = [line for line in PHASE_LINES if line not in cells["clockgen4"][0]]
    if missing:
        raise MeasureError(f"clockgen4 has no port {', '.join(missing)}")

    totals = defaultdict(float)
    add_terms(totals, clock)
    add_terms(totals, flatten(cells, "core4"), PHASE_LINES)
    return dict(totals)


def hand_power(cells):
    """C vdd^2 f of each net in W, largest first, with its capacitance."""
    capacitance = net_capacitance(cells)
    rows = [(net, value, value * SUPPLY ** 2 * ACTIVITY[net]) for net, value in capacitance.items()]
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def power(folder):
    """Supply power in W that a run printed as power_mw."""
    text, where = log(folder)
    return figure(text, "power_mw", where) * 1e-3


def within(ratio):
    return RATIO_LOW <= ratio <= RATIO_HIGH


def run_hand_power(folder):
    """hand_power of the netlist that a run folder holds, and its sum in W, refused unless positive."""
    cells_path = Path(folder) / "cells.spice"
    if not cells_path.is_file():
        raise MeasureError(f"{cells_path} is missing")
    rows = hand_power(subcircuits(cells_path.read_text(errors="replace")))
    hand = sum(row[2] for row in rows)
    if not hand > 0:
        raise MeasureError(f"the hand figure {hand:g} W is not a positive power")
    return rows, hand


def compare(frontend_folder, core_folder):
    """Lines of the comparison and the ratio of simulated to hand clock-generation power."""
    frontend = power(frontend_folder)
    core = power(core_folder)
    rows, hand = run_hand_power(frontend_folder)
    simulated = frontend - core
    ratio = simulated / hand
    lines = [f"# largest {SHOWN} of {len(rows)} nets: capacitance, cycles, C vdd^2 f"]
    lines += [f"# {net:<12} {value * 1e15:8.2f} fF {ACTIVITY[net] / 1e6:5.0f} MHz {share * 1e6:8.2f} uW"
              for net, value, share in rows[:SHOWN]]
    lines += [f"frontend4: {frontend * 1e3:.4f} mW, core4 on ideal phases: {core * 1e3:.4f} mW",
              f"clock generation simulated, frontend4 less core4: {simulated * 1e3:.4f} mW",
              f"clock generation hand, sum of C vdd^2 f: {hand * 1e3:.4f} mW",
              f"ratio simulated/hand = {ratio:.4f}"]
    return lines, ratio


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kulmo.measure.hand_clock")
    parser.add_argument("folders", type=Path, nargs="*", metavar="FOLDER",
                        help="the tt 27 C run folders of frontend4, then of core4")
    parser.add_argument("--write", type=Path, metavar="FOLDER", help="write both decks here and run them")
    arguments = parser.parse_args(argv[1:])

    try:
        if arguments.write:
            if arguments.folders:
                raise MeasureError("give either --write FOLDER or the two run folders")
            run(arguments.write)
            return 0
        if len(arguments.folders) != 2:
            raise MeasureError("give the frontend4 and core4 run folders, or --write FOLDER")
        lines, ratio = compare(*arguments.folders)
    except (MeasureError, OSError, ValueError) as error:
        print(f"hand_clock: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    if not within(ratio):
        print(f"hand_clock: ratio {ratio:.4f} outside [{RATIO_LOW}, {RATIO_HIGH}]", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
