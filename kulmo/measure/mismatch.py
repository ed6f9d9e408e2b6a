"""Gain and offset of each channel of the front end and their spread, from the mismatch bench's waveform.

Run by signoff after each run of benches/mismatch.sp: python3 -m kulmo.measure.mismatch
"""

import sys

import numpy as np

from kulmo.measure import MeasureError, post_file
from kulmo.measure.record import (AGREEMENT, CHANNELS, LAG_LONGEST, LAG_SHORTEST, ROUNDING, check_end, clock_edges,
                                  crossings, log, read_record, stimulus_figure)

COLUMNS = ("time", "v(clkp)", "input") + tuple(f"d{channel}" for channel in range(1, CHANNELS + 1))

# each window opens and closes one clock lag, LAG_SHORTEST to LAG_LONGEST, after the clkp edges that
# launch it; the stack lags the input by up to 33 ps more, so the window that holds the step loses
# charge, and no sample is taken from it or from a window that opens within GAP slots after the step
GAP = 1.0

# differential input before and after the step
HIGH = 0.1
LOW = -0.1


def step_instant(time, stimulus):
    """Instant at which the input passes the middle of its two levels, refused unless it does so once."""
    instants, _ = crossings(time, stimulus)
    if not instants.size:
        raise MeasureError("the input has no step")
    if instants.size > 1:
        listed = ", ".join(f"{instant * 1e9:.4f}" for instant in instants[:4])
        raise MeasureError(f"the input steps {instants.size} times, at {listed} ns")
    return instants[0]


def windows(edges, step):
    """Last window of each channel that closes by the step at the longest lag, and its first read window that
    opens GAP slots or more after the step at the shortest lag."""
    slot = np.median(np.diff(edges))
    read = range(len(edges) - 2)
    chosen = {}
    for channel in range(1, CHANNELS + 1):
        own = [window for window in read if window % CHANNELS + 1 == channel]
        before = [window for window in own if edges[window + 1] + LAG_LONGEST <= step + ROUNDING]
        after = [window for window in own if edges[window] + LAG_SHORTEST >= step + GAP * slot - ROUNDING]
        if not before:
            raise MeasureError(f"channel {channel} has no window that closes before the input step at "
                               f"{step * 1e9:.4f} ns")
        if not after:
            raise MeasureError(f"channel {channel} has no window that opens {GAP * slot * 1e9:g} ns or more "
                               f"after the input step at {step * 1e9:.4f} ns and is read within the run")
        chosen[channel] = (before[-1], after[0])
    return chosen


def printed_levels(folder):
    """The printed input levels before and after the step in V, refused unless they are the bench's."""
    text, where = log(folder)
    definition = f"the mismatch bench's input steps from {HIGH * 1e3:+g} mV to {LOW * 1e3:+g} mV differential"
    return tuple(stimulus_figure(text, where, name, level * 1e3, "mV", definition) * 1e-3
                 for name, level in (("step_high_mv", HIGH), ("step_low_mv", LOW)))


def check_levels(time, stimulus, edges, chosen, levels):
    """Refuses an input column that differs by more than AGREEMENT from the printed level in the middle of any
    window read."""
    for channel, pair in chosen.items():
        for window, name, expected in zip(pair, ("step_high_mv", "step_low_mv"), levels):
            found = np.interp((edges[window] + edges[window + 1]) / 2, time, stimulus)
            if not abs(found - expected) <= AGREEMENT * abs(expected):
                raise MeasureError(f"the input column is {found * 1e3:.4f} mV in channel {channel}'s window from "
                                   f"{edges[window] * 1e9:.4f} ns, where {name} is {expected * 1e3:g} mV, "
                                   f"within {AGREEMENT * 100:g} %")


def channel_figures(time, stimulus, held, edges, chosen):
    """Gain and input-referred offset of each channel from its two held samples."""
    figures = {}
    for channel, (before, after) in chosen.items():
        pair = (before, after)
        output = [np.interp(edges[window + 2], time, held[channel - 1]) for window in pair]
        level = [np.interp((edges[window] + edges[window + 1]) / 2, time, stimulus) for window in pair]
        gain = (output[0] - output[1]) / (level[0] - level[1])
        if not gain > 0:
            raise MeasureError(f"channel {channel} has a gain of {gain:.6f}, so its offset cannot be "
                               f"referred to the input")
        figures[channel] = {"gain": gain, "offset": (output[0] + output[1]) / 2 / gain}
    return figures


def measure(path):
    levels = printed_levels(path.parent)
    time, clock, columns = read_record(path, COLUMNS)
    stimulus, held = columns[0], columns[1:]
    step = step_instant(time, stimulus)
    edges = clock_edges(time, clock, 3, every=True)
    chosen = windows(edges, step)
    check_levels(time, stimulus, edges, chosen, levels)
    check_end(max(edges[after + 2] for _, after in chosen.values()), time[-1])
    return step, channel_figures(time, stimulus, held, edges, chosen)


def report(step, figures):
    gains = {channel: found["gain"] for channel, found in figures.items()}
    offsets = {channel: found["offset"] for channel, found in figures.items()}
    largest = max(gains, key=gains.get)
    smallest = min(gains, key=gains.get)

    lines = [f"* input step at {step * 1e9:.4f} ns",
             f"* largest gain on channel {largest}, smallest on channel {smallest}"]
    lines += [f"ch{channel}_gain = {gain:.6f}" for channel, gain in gains.items()]
    lines += [f"ch{channel}_offset_mv = {offset * 1e3:.4f}" for channel, offset in offsets.items()]
    spread = (gains[largest] - gains[smallest]) / np.mean(list(gains.values()))
    lines += [f"gain_mismatch_pct = {spread * 100:.4f}",
              f"offset_mismatch_mv = {(max(offsets.values()) - min(offsets.values())) * 1e3:.4f}"]
    return lines


def main(argv):
    return post_file("mismatch", argv, "mismatch.dat", lambda path: report(*measure(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
