"""The ideal phases of a core4 bench against the timing rules of the front end."""

import re

import numpy as np

from kulmo.spice import cards, evaluate, parameters

GATES = ("s2", "s2b", "s4i", "s4ib", "s4q", "s4qb", "rst1b", "rst2b", "rst3b", "rst4b")

# channel of each level-1 and level-2 gate pair
SELECT = {("s2", "s4i"): 1, ("s2b", "s4q"): 2, ("s2", "s4ib"): 3, ("s2b", "s4qb"): 4}

START = 8e-9
STEP = 1e-12

# limits of the Timing section
S4_DELAY = 500e-12
RESET_AFTER_S4 = 250e-12
RESET_BEFORE_WINDOW = 100e-12
RESET_AFTER_HOLD = 100e-12


class PhaseError(ValueError):
    pass


def pulses(text, vdd=1.8):
    """Waveform arrays of every gate driven by a pulse source, on one time grid over a frame."""
    names = parameters(text, {"vdd": vdd})
    time = np.arange(START - 1e-9, START + 5e-9, STEP)
    found = {}
    for line in cards(text)[1:]:
        match = re.fullmatch(r"v\w*\s+(\w+)\s+0\s+pulse\s*\((.*)\)", line, re.IGNORECASE)
        if not match:
            continue
        fields = re.findall(r"\{[^}]*\}|\S+", match.group(2))
        if len(fields) != 7:
            raise PhaseError(f"{line}: a pulse needs seven values")
        low, high, delay, rise, fall, width, period = (evaluate(field, names) for field in fields)
        phase = np.mod(time - delay, period)
        wave = np.interp(phase, [0, rise, rise + width, rise + width + fall, period], [low, high, high, low, low])
        found[match.group(1).lower()] = np.where(time < delay, low, wave)
    missing = [gate for gate in GATES if gate not in found]
    if missing:
        raise PhaseError(f"no pulse source drives {', '.join(missing)}")
    return time, found, names


def edges(time, wave, vdd, rising):
    """Midpoints of the rising or falling edges."""
    high = wave > vdd / 2
    turn = np.nonzero(high[1:] != high[:-1])[0]
    return [time[index] for index in turn if high[index + 1] == rising]


def violations(text, vdd=1.8):
    time, gates, names = pulses(text, vdd)
    slot = names["slot"]
    found = []
    full = np.isclose

    # level 1 make-before-break in time
    for falling, other in (("s2", "s2b"), ("s2b", "s2")):
        leaving = np.nonzero((gates[falling][:-1] >= vdd) & (gates[falling][1:] < vdd))[0]
        for index in leaving:
            if not full(gates[other][index], vdd):
                found.append(f"{falling} starts to fall at {time[index] * 1e9:.3f} ns before {other} is high")

    for number in range(4):
        begin = START + number * slot
        middle = np.searchsorted(time, begin + slot / 2)
        on = {gate for gate in GATES if gates[gate][middle] > vdd / 2}
        selected = [channel for (level1, level2), channel in SELECT.items() if {level1, level2} <= on]
        if len(selected) != 1:
            found.append(f"slot from {begin * 1e9:.0f} ns selects channels {selected}")
            continue
        channel = selected[0]

        # the window closes on a falling level-1 edge at the slot's end
        level1 = "s2" if channel in (1, 3) else "s2b"
        closing = [edge for edge in edges(time, gates[level1], vdd, False) if edge > begin]
        if not closing or abs(closing[0] - (begin + slot)) > names["edge"]:
            found.append(f"channel {channel}'s window from {begin * 1e9:.0f} ns does not close at the slot's end")

        # the reset lies in the slot before the window, after the edge that selects the channel
        level2 = next(gate for (first, gate), chosen in SELECT.items() if chosen == channel)
        reset = gates[f"rst{channel}b"]
        before = (time >= begin - slot) & (time < begin)
        low = np.nonzero(reset < vdd)[0]
        low = low[(time[low] > begin - 2 * slot) & (time[low] < begin + slot)]
        if not low.size:
            found.append(f"channel {channel} has no reset before its window at {begin * 1e9:.0f} ns")
            continue
        start, end = time[low[0]], time[low[-1]]
        if start < begin - slot + RESET_AFTER_HOLD:
            found.append(f"channel {channel}'s reset starts {(start - begin + slot) * 1e12:.0f} ps into its slot")
        if end > begin - RESET_BEFORE_WINDOW:
            found.append(f"channel {channel}'s reset ends {(begin - end) * 1e12:.0f} ps before its window")
        selecting = [edge for edge in edges(time[before], gates[level2][before], vdd, True)]
        if not selecting:
            found.append(f"channel {channel}'s {level2} does not rise in the slot before its window")
            continue
        if selecting[0] - (begin - slot) > S4_DELAY:
            found.append(f"{level2} rises {(selecting[0] - begin + slot) * 1e12:.0f} ps into the slot")
        # the switch turns off late in the gate's rise, so its midpoint is taken against the S4 edge
        release = [edge for edge in edges(time, reset, vdd, True) if start < edge <= end]
        if release[0] - selecting[0] < RESET_AFTER_S4:
            found.append(f"channel {channel}'s reset ends {(release[0] - selecting[0]) * 1e12:.0f} ps "
                         f"after {level2} rises")
    return found
