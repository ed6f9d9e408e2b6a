"""Rate, reset residue and hold droop of the interleaved front end, from the settle bench's waveform.

Run by signoff after each run of benches/settle.sp: python3 -m kulmo.measure.settle
"""

import sys

import numpy as np

from kulmo.measure import MeasureError, post_file
from kulmo.measure.record import (AGREEMENT, CHANNELS, FULL_SCALE, check_end, clock_edges, log, read_record,
                                  stimulus_figure)

SIDES = ("p", "n")
COLUMNS = ("time", "v(clkp)", "input", "v(vdd)") + tuple(
    f"v(out{channel}{side})" for channel in range(1, CHANNELS + 1) for side in SIDES)

# windows counted for the rate, 8 ns to 40 ns
WINDOWS = 32

# release step of a reset
STEP = 5e-3
LOOKBACK = 25e-12
FLAT = 0.1
KNEE = 0.5

# slopes equal to within this share of the steepest are taken as one, against rounding
NOISE = 1e-3

# a pedestal must outlast this, because the make-before-break overlap starts the next window's
# integration before the slot ends
PEDESTAL = 50e-12

# droop is counted once the level-2 switch is off at every corner, since the S4 edge comes at most
# 268.4 ps after the window closes (make timing at commit de818d0), itself at most LAG_LONGEST after
# the clkp edge
HOLD_START = 650e-12

# a reset ends before its channel's window opens, one lag after the clkp edge that ends the reset
# slot, so its release step is sought from the slot's first clkp edge to RESET_AFTER past its last;
# the window then integrates the output down, so no later rise comes before RESET_AFTER
RESET_AFTER = 500e-12


def channel(window):
    return window % CHANNELS + 1


def output(number, side):
    return f"out{number}{side}"


def read_settle(path):
    """Time, clock, input, supply and the two sides of each channel's output."""
    time, clock, columns = read_record(path, COLUMNS)
    return time, clock, columns[0], columns[1], columns[2:].reshape(CHANNELS, len(SIDES), -1)


def differential(sides, number):
    return sides[number - 1, 0] - sides[number - 1, 1]


def rate(time, stimulus, sides, edges):
    """Valid samples per ns over windows 0 to 31, and the channel and opening of the first invalid one."""
    valid = 0
    first_invalid = None
    for window in range(WINDOWS):
        middle = (edges[window] + edges[window + 1]) / 2
        level = np.interp(middle, time, stimulus)
        held = np.interp(edges[window + 2], time, differential(sides, channel(window)))
        if level * held > 0:
            valid += 1
        elif first_invalid is None:
            first_invalid = (channel(window), edges[window])
    return valid, valid / ((edges[WINDOWS] - edges[0]) * 1e9), first_invalid


def release(time, excess, start, end):
    """Instant just before the release step of one output in its reset slot, or None without a step.

    excess is the output less vdd. The step is the last rise past STEP that stays above vdd for PEDESTAL or
    to the end of the slot. Going back from the crossing, it starts at the first sample reached at no more
    than FLAT of the step's own steepest rise, or at the knee where the rise stops slowing below KNEE of it,
    which is where a reset still settling hands over to the step. The instant is found on the output
    because no fixed instant from the clock serves every corner.
    """
    inside = np.nonzero((time >= start) & (time <= end))[0]
    high = excess[inside] > STEP
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    if not rises.size:
        return None
    before = inside[rises[-1]]
    crossing = np.interp(STEP, excess[before:before + 2], time[before:before + 2])
    kept = np.nonzero((time > crossing) & (time <= min(end, crossing + PEDESTAL)))[0]
    if np.any(excess[kept] <= 0):
        return None

    slopes = np.diff(excess) / np.diff(time)
    recent = np.arange(inside[0], min(before + 2, len(slopes)))
    recent = recent[(time[recent + 1] > crossing - LOOKBACK) & (time[recent] < crossing + LOOKBACK)]
    steepest = slopes[recent].max()
    for point in range(before, inside[0], -1):
        earlier, later = slopes[point - 1], slopes[point]
        if earlier <= FLAT * steepest or (earlier > later + NOISE * steepest and later <= KNEE * steepest):
            return time[point]
    return None


def reset_slots(time, edges):
    """Start, end and channel of every reset slot from the first edge whose release search ends within the
    run; the slot runs from one clkp edge to RESET_AFTER past the next, the channel's window edge."""
    return [(edges[window - 1], edges[window] + RESET_AFTER, channel(window))
            for window in range(1, len(edges)) if edges[window] + RESET_AFTER < time[-1]]


def borrowed(slots, steps, place):
    """Offset into its slot of the earlier step of the nearest reset of another channel, the earlier reset
    of two as near, and where it was found."""
    start, _, number = slots[place]
    candidates = [(abs(index - place), index) for index, (slot, offsets) in enumerate(zip(slots, steps))
                  if slot[2] != number and any(offset is not None for offset in offsets)]
    if not candidates:
        raise MeasureError(f"no release step on channel {number} in its reset from {start * 1e9:.4f} ns, "
                           f"nor on any other channel")
    _, index = min(candidates)
    other, _, owner = slots[index]
    offset = min(offset for offset in steps[index] if offset is not None)
    return offset, f"channel {owner}'s reset from {other * 1e9:.4f} ns"


def residues(time, supply, sides, edges):
    """Largest residue of an output or a differential output before its reset release, and where it was."""
    slots = reset_slots(time, edges)
    excess = sides - supply
    steps = []
    for start, end, number in slots:
        instants = [release(time, excess[number - 1, index], start, end) for index in range(len(SIDES))]
        steps.append([None if instant is None else instant - start for instant in instants])
    if not any(offset is not None for offsets in steps for offset in offsets):
        raise MeasureError("no reset release step in any output of the run")

    worst = None
    for place, ((start, _, number), offsets) in enumerate(zip(slots, steps)):
        # an output without a step takes the instant of its other side, else of another channel
        chosen = []
        for index, side in enumerate(SIDES):
            other = offsets[1 - index]
            if offsets[index] is not None:
                chosen.append((offsets[index], None))
            elif other is not None:
                chosen.append((other, output(number, SIDES[1 - index])))
            else:
                chosen.append(borrowed(slots, steps, place))

        found = [(abs(np.interp(start + offset, time, excess[number - 1, index])), number,
                  output(number, side), start + offset, source)
                 for index, ((offset, source), side) in enumerate(zip(chosen, SIDES))]
        offset, source = min(chosen, key=lambda pair: pair[0])
        found.append((abs(np.interp(start + offset, time, differential(sides, number))), number,
                      "differential", start + offset, source))
        for candidate in found:
            if worst is None or candidate[0] > worst[0]:
                worst = candidate
    return worst


def droops(time, sides, edges):
    """Largest change of a held differential output from HOLD_START after its window to its next reset."""
    worst = None
    for window in range(WINDOWS):
        first = edges[window + 1] + HOLD_START
        last = edges[window + 3]
        held = differential(sides, channel(window))
        inside = (time > first) & (time < last)
        values = np.concatenate([held[inside], [np.interp(last, time, held)]])
        droop = np.abs(values - np.interp(first, time, held)).max()
        if worst is None or droop > worst[0]:
            worst = (droop, channel(window), edges[window])
    return worst


def full_scale(folder):
    """The printed full scale in V, refused unless it is the bench's."""
    text, where = log(folder)
    definition = f"the settle bench's input is +{FULL_SCALE * 1e3:g} and -{FULL_SCALE * 1e3:g} mV differential"
    return stimulus_figure(text, where, "full_scale_mv", FULL_SCALE * 1e3, "mV", definition) * 1e-3


def check_input(time, level, edges, scale):
    """Refuses an input column that is not at full scale, within AGREEMENT, in the middle of every counted window,
    or that keeps its sign from one frame to the next."""
    middles = (edges[:WINDOWS] + edges[1:WINDOWS + 1]) / 2
    levels = np.interp(middles, time, level)
    for window, found in enumerate(levels):
        opened = f"the window from {edges[window] * 1e9:.4f} ns"
        if not abs(abs(found) - scale) <= AGREEMENT * scale:
            raise MeasureError(f"the input column is {found * 1e3:.4f} mV in {opened}, where full_scale_mv is "
                               f"{scale * 1e3:g} mV, within {AGREEMENT * 100:g} %")
        expected = np.copysign(scale, levels[0]) * (-1) ** (window // CHANNELS)
        if found * expected < 0:
            raise MeasureError(f"the input column is {found * 1e3:.4f} mV in {opened}, where the settle bench's input "
                               f"changes sign from frame to frame and is {expected * 1e3:+g} mV")


def measure(path):
    scale = full_scale(path.parent)
    time, clock, stimulus, supply, sides = read_settle(path)
    edges = clock_edges(time, clock, WINDOWS + 2, every=True)
    check_end(edges[WINDOWS + 1], time[-1])
    if len(edges) < WINDOWS + 3:
        raise MeasureError(f"short record, the hold after window {WINDOWS - 1} needs a clock crossing "
                           f"after {edges[-1] * 1e9:.4f} ns, and the run ends at {time[-1] * 1e9:.4f} ns")
    check_input(time, stimulus, edges, scale)
    return (rate(time, stimulus, sides, edges), residues(time, supply, sides, edges),
            droops(time, sides, edges))


def report(counted, residue, droop):
    valid, gigasamples, first_invalid = counted
    lines = [f"* {valid} of {WINDOWS} samples have the sign of the input"
             + ("" if first_invalid is None else f", the first that does not is channel "
                f"{first_invalid[0]}'s from {first_invalid[1] * 1e9:.4f} ns")]

    value, number, where, instant, source = residue
    lines.append(f"* largest residue on channel {number}, {where}, at {instant * 1e9:.4f} ns"
                 + ("" if source is None else f", instant taken from {source}"))

    value_droop, droop_channel, opened = droop
    lines.append(f"* largest droop on channel {droop_channel}, in the hold after its window from "
                 f"{opened * 1e9:.4f} ns")

    lines += [f"rate_gsps = {gigasamples:.4f}",
              f"residue_mv = {value * 1e3:.4f}",
              f"droop_mv = {value_droop * 1e3:.4f}"]
    return lines


def main(argv):
    return post_file("settle", argv, "settle.dat", lambda path: report(*measure(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
