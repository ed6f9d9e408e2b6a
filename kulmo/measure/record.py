"""What the front end's post scripts share: a wrdata record read and refused, its clock edges and the
end-of-run check, the figures printed in a log, the stimulus figures checked, and the constants of the
benches.

The post scripts (fft, settle, mismatch, noise, timing) import this module and no other post script;
the hand comparisons sit above them and read both.
"""

import math
import re
from pathlib import Path

import numpy as np

from kulmo.measure import NUMBER, MeasureError

CHANNELS = 4

# record timing and refusal limits: the first read window opens at START, crossings nearer than
# ROUNDING count as one instant, slots may differ from their median by SPACING, and a run ends at
# least MARGIN after its last read
START = 8e-9
ROUNDING = 1e-12
SPACING = 0.01
MARGIN = 0.25e-9

# window lag behind the clkp or clkn edge that launches it, clock_lag_ps of make timing over eleven
# corners (219.75 to 307.45 ps at commit de818d0, doc/timing_tables.rst); every instant that a post
# script derives from the clock holds for any lag in this range
LAG_SHORTEST = 219.7e-12
LAG_LONGEST = 307.5e-12

# the benches: 1 ns windows, 50 fF on each output, and a differential full scale of +200 and -200 mV
INTEGRATION_TIME = 1e-9
LOAD = 50e-15
FULL_SCALE = 0.2

# a stimulus figure printed from a deck's parameters must equal its definition within PRINTED, which
# the six or seven digits that ngspice prints leave exact for the benches' round values; a record's
# input column must follow the printed figure within AGREEMENT
PRINTED = 1e-6
AGREEMENT = 0.01

# C_I is six 9 x 9 um MIM units
UNITS = 6
UNIT_SIDE = 9.0

# the benches take their models from $PDK_ROOT/sky130A/libs.tech/combined, whose unit in
# continuous/models_capacitors.spice is sw_cap_mim_ca * (w + dw) * (l + dw) with no perimeter
# term; sw_cap_mim_ca (F/um^2) and sw_cap_mim_dw (m) at tt are in continuous/parameters_cap_nom.spice
AREA_CAPACITANCE = 2e-15
WIDENING = 0.15

NONFINITE = re.compile(r"[-+]?(?:nan|inf(?:inity)?)", re.IGNORECASE)


def unit_capacitance(width, length):
    """One cap_mim_m3_1 unit of width by length um at tt, in farads."""
    return AREA_CAPACITANCE * (width + WIDENING) * (length + WIDENING)


def integration_capacitance():
    """C_I of one output with its load, in farads."""
    return UNITS * unit_capacitance(UNIT_SIDE, UNIT_SIDE) + LOAD


def value(field, where):
    if NUMBER.fullmatch(field):
        number = float(field)
        if math.isfinite(number):
            return number
    elif not NONFINITE.fullmatch(field):
        raise MeasureError(f"{where}: {field} is not a number")
    raise MeasureError(f"{where}: {field} is NaN or infinite")


def read_table(path, check):
    """Header names and rows of a wrdata file, refused unless check(names, file name) passes and every
    row is whole and finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path} is empty")

    names = lines[0].split()
    check(names, path.name)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        where = f"{path.name} line {number}"
        if len(fields) != len(names):
            raise MeasureError(f"{where} has {len(fields)} fields where the header names {len(names)}")
        rows.append([value(field, where) for field in fields])
    if not rows:
        raise MeasureError(f"{path.name} has a header but no data")
    return names, np.array(rows)


def check_columns(columns):
    """A check for read_table that refuses a header without each of columns once."""
    def check(names, file):
        for name in columns:
            if name not in names:
                raise MeasureError(f"{file} has no column {name}")
            if names.count(name) > 1:
                raise MeasureError(f"{file} names {name} twice")
    return check


def check_time(time, file):
    """Refuses a time column that does not increase."""
    backward = np.nonzero(np.diff(time) <= 0)[0]
    if backward.size:
        raise MeasureError(f"{file} line {backward[0] + 3}: time does not increase")


def read_record(path, columns):
    """Time, clock and other columns of a wrdata file, refused unless rows are whole and time increases.
    columns names the time, the clock and then the others, in that order."""
    path = Path(path)
    names, table = read_table(path, check_columns(columns))
    time = table[:, names.index(columns[0])]
    check_time(time, path.name)
    outputs = np.array([table[:, names.index(name)] for name in columns[2:]])
    return time, table[:, names.index(columns[1])], outputs


def crossings(time, clock):
    """Instants at which the clock passes the middle of its own range, and which of them are rising."""
    middle = (clock.min() + clock.max()) / 2
    high = clock >= middle
    before = np.nonzero(high[1:] != high[:-1])[0]
    after = before + 1
    fraction = (middle - clock[before]) / (clock[after] - clock[before])
    return time[before] + fraction * (time[after] - time[before]), high[after]


def clock_edges(time, clock, needed, every=False):
    """Clock crossings from the first rising one at START, the first needed of them or with every all."""
    instants, rising = crossings(time, clock)
    starts = np.nonzero(rising & (instants >= START - ROUNDING))[0]
    found = instants.size - starts[0] if starts.size else 0
    if found < needed:
        raise MeasureError(f"short record, {found} clock crossings from {START * 1e9:g} ns "
                           f"where {needed} are needed")

    # crossings of a single level alternate by construction, so a glitch on the clock shows up
    # as uneven spacing instead
    edges = instants[starts[0]:] if every else instants[starts[0]:starts[0] + needed]
    slots = np.diff(edges)
    median = np.median(slots)
    uneven = np.nonzero(np.abs(slots / median - 1) > SPACING)[0]
    if uneven.size:
        first = uneven[0]
        raise MeasureError(f"uneven clock, the slot from {edges[first] * 1e9:.4f} ns lasts "
                           f"{slots[first] * 1e12:.2f} ps against a median of {median * 1e12:.2f} ps")
    return edges


def check_end(read, end):
    """Refuses a run that ends less than MARGIN after its last read."""
    if read > end - MARGIN:
        raise MeasureError(f"the last read at {read * 1e9:.4f} ns is less than {MARGIN * 1e9:g} ns "
                           f"before the end of the run at {end * 1e9:.4f} ns")


def figure(text, name, where):
    """The one value printed as 'name = number' in a log."""
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise MeasureError(f"{where} prints no {name}")
    if len(values) > 1:
        raise MeasureError(f"{where} prints {name} {len(values)} times")
    if not NUMBER.fullmatch(values[0]):
        raise MeasureError(f"{where}: {name} = {values[0]} is not a number")
    return float(values[0])


def log(folder, name="run.log"):
    """Text of a run's log and its path for messages, refused when the log is missing."""
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace"), str(path)


def stimulus_figure(text, where, name, expected, unit, definition):
    """A stimulus figure printed in a log, refused unless it equals expected within PRINTED."""
    found = figure(text, name, where)
    if not abs(found - expected) <= PRINTED * abs(expected):
        raise MeasureError(f"{where}: {name} = {f'{found:.7g} {unit}'.strip()}, {definition}")
    return found
