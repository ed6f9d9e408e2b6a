"""Window, hand-over and reset timing of the front end's gate lines, from the timing bench's waveform.

Run by signoff after each run of benches/timing.sp: python3 -m kulmo.measure.timing
"""

import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from kulmo.measure import MeasureError, post_file
from kulmo.measure.record import check_columns, check_time, read_table

# margins in ps
WINDOW_ERROR = 5.0
MAKE_BEFORE_BREAK = 0.0
S4_DELAY = 500.0
S4_AFTER_BREAK = 0.0
RESET_AFTER_S4 = 250.0
RESET_TO_MAKE = 0.0
RESET_TO_WINDOW = 100.0
RESET_WIDTH = 600.0
RESET_EDGE = 80.0
HOLD_TO_RESET = 100.0

COLUMNS = ("time", "clkp", "clkn", "rstb", "supply", "s2", "s2b", "s4i", "s4ib", "s4q", "s4qb",
           "rst1b", "rst2b", "rst3b", "rst4b", "dp", "dn", "input", "d1", "d2", "d3", "d4")
CHANNELS = 4
RELEASES = 8
WINDOWS = 16

# instants and levels of the record; events of the main span may reach a frame past its end, and
# rstb must stay high until then
MAIN_START = 8e-9
MAIN_END = 24e-9
FRAME = 4e-9
STATIC = 0.9e-9
SLOT = 1e-9
SWITCH_THRESHOLD = 1.4
HIGH = 0.9
LOW = 0.1
DRAIN_AFTER = 200e-12
INPUT_STEP = 1e-3
VALID_BAND = 0.5e-3

# level-1 lines, the level-2 pair that selects between the channels of each one's window and
# switches in the slot opened by its fall, and the line that selects each channel
OTHER = {"s2": "s2b", "s2b": "s2"}
BRANCH = {"s2": ("s4i", "s4ib"), "s2b": ("s4q", "s4qb")}
SELECT = {1: "s4i", 2: "s4q", 3: "s4ib", 4: "s4qb"}
SELECTED = {line: channel for channel, line in SELECT.items()}

# lines as the noise bench needs them, True for high
STATIC_STATE = {"s2": True, "s2b": False, "s4i": True, "s4ib": False,
                "rst1b": True, "rst2b": True, "rst3b": True, "rst4b": True}

MARGINS = (("window_error_ps", "at most", WINDOW_ERROR),
           ("make_before_break_ps", "above", MAKE_BEFORE_BREAK),
           ("s4_delay_ps", "at most", S4_DELAY),
           ("s4_after_break_ps", "above", S4_AFTER_BREAK),
           ("reset_after_s4_ps", "at least", RESET_AFTER_S4),
           ("reset_to_make_ps", "above", RESET_TO_MAKE),
           ("reset_to_window_ps", "at least", RESET_TO_WINDOW),
           ("reset_width_ps", "at least", RESET_WIDTH),
           ("reset_edge_ps", "at most", RESET_EDGE),
           ("hold_to_reset_ps", "at least", HOLD_TO_RESET),
           ("valid_end_ps", "above", "valid_start_ps"),
           ("static_state_errors", "at most", 0),
           ("startup_errors", "at most", 0))

# line is the level-1 line high through the window
Window = namedtuple("Window", "opens closes line")


def ns(instant):
    return f"{instant * 1e9:.4f} ns"


def last_before(instants, instant, what):
    index = np.searchsorted(instants, instant, side="left") - 1
    if index < 0:
        raise MeasureError(f"no {what} before {ns(instant)}")
    return instants[index]


def first_after(instants, instant, what):
    index = np.searchsorted(instants, instant, side="right")
    if index == len(instants):
        raise MeasureError(f"no {what} after {ns(instant)}")
    return instants[index]


class Record:
    """Columns of timing.dat, with the crossings, windows and channels read from them."""

    def __init__(self, path):
        names, table = read_table(path, check_columns(COLUMNS))
        self.time = table[:, names.index("time")]
        check_time(self.time, Path(path).name)
        self.columns = {name: table[:, names.index(name)] for name in COLUMNS[1:]}
        self.found = {}
        self.channels = {}

        falls = sorted((instant, line) for line in OTHER for instant in self.edges(line, False))
        self.falls = np.array([instant for instant, _ in falls])
        self.fallen = [line for _, line in falls]
        self.windows = [Window(opens, closes, OTHER[line])
                        for (opens, line), (closes, _) in zip(falls, falls[1:])]
        self.opens = self.falls[:-1]

    def at(self, name, instant):
        return float(np.interp(instant, self.time, self.columns[name]))

    def edges(self, name, rising, fraction=0.5, level=None):
        """Instants at which a line passes a share of the supply, or a level in V, in one direction."""
        key = (name, rising, fraction, level)
        if key not in self.found:
            threshold = fraction * self.columns["supply"] if level is None else level
            excess = self.columns[name] - threshold
            high = excess >= 0
            before = np.nonzero(high[1:] != high[:-1])[0]
            before = before[high[before + 1] == rising]
            after = before + 1
            share = excess[before] / (excess[before] - excess[after])
            self.found[key] = self.time[before] + share * (self.time[after] - self.time[before])
        return self.found[key]

    def channel(self, index):
        """Channel of a window from the gate lines at its middle, refused unless exactly one is selected."""
        if index not in self.channels:
            window = self.windows[index]
            middle = (window.opens + window.closes) / 2
            half = self.at("supply", middle) / 2
            first, second = BRANCH[window.line]
            lines = (window.line, OTHER[window.line], first, second)
            high = {name: self.at(name, middle) > half for name in lines}
            if not high[window.line] or high[OTHER[window.line]] or high[first] == high[second]:
                raise MeasureError(f"channel undecided in the window from {ns(window.opens)}")
            self.channels[index] = SELECTED[first if high[first] else second]
        return self.channels[index]

    def following(self, instant, channel):
        """The first window of a channel among the next CHANNELS windows to open after an instant."""
        first = np.searchsorted(self.opens, instant, side="right")
        for index in range(first, min(first + CHANNELS, len(self.windows))):
            if self.channel(index) == channel:
                return self.windows[index]
        return None

    def preceding(self, instant, channel):
        """The last window of a channel among the last CHANNELS windows to open before an instant."""
        last = np.searchsorted(self.opens, instant, side="left") - 1
        for index in range(last, max(last - CHANNELS, -1), -1):
            if self.channel(index) == channel:
                return self.windows[index]
        return None

    def incoming_rise(self, line, instant):
        """Rise of a level-1 line taking over at an instant, the first after its own last fall before it."""
        low = last_before(self.edges(line, False), instant, f"fall of {line}")
        return first_after(self.edges(line, True), low, f"rise of {line}")

    def between(self, name, start, end):
        """Values of a column from start to end, the two ends interpolated."""
        inside = (self.time > start) & (self.time < end)
        return np.concatenate([[self.at(name, start)], self.columns[name][inside], [self.at(name, end)]])


def main_span(record):
    """End of the main run, when rstb falls again, and the start-up releases after it."""
    rises = record.edges("rstb", True)
    if not rises.size:
        raise MeasureError("rstb never rises")
    falls = record.edges("rstb", False)
    stop = first_after(falls, rises[0], "fall of rstb")
    if stop < MAIN_END + FRAME:
        raise MeasureError(f"rstb falls at {ns(stop)}, less than a frame after the main span's end at "
                           f"{ns(MAIN_END)}")
    releases = rises[rises > stop]
    if releases.size != RELEASES:
        raise MeasureError(f"{releases.size} start-up releases after {ns(stop)} where {RELEASES} are needed")
    return stop, releases


def main_windows(record, end, stop):
    inside = [index for index, window in enumerate(record.windows)
              if MAIN_START <= window.opens < end and window.closes < stop]
    if len(inside) < WINDOWS:
        raise MeasureError(f"short record, {len(inside)} windows from {ns(MAIN_START)} to {ns(end)} "
                           f"where {WINDOWS} are needed")
    for index in inside:
        record.channel(index)
    return inside


def window_figures(record, inside):
    lengths = {"s2": [], "s2b": []}
    errors = []
    for index in inside:
        window = record.windows[index]
        length = (window.closes - window.opens) * 1e12
        lengths[window.line].append(length)
        where = f"in channel {record.channel(index)}'s window from {ns(window.opens)}"
        errors.append((abs(length - SLOT * 1e12), where))
    if not lengths["s2"] or not lengths["s2b"]:
        raise MeasureError("the main span lacks an odd or an even window")
    return {"window_error_ps": max(errors, key=lambda error: error[0]),
            "window_odd_ps": (np.mean(lengths["s2"]), None),
            "window_even_ps": (np.mean(lengths["s2b"]), None)}


def handovers(record, end):
    """Incoming rise, outgoing fall and place of each hand-over whose fall lies in the main span.

    The incoming rise is the first after that line's own fall one slot earlier, so a rise that comes
    late gives a negative overlap rather than the rise a period before.
    """
    found = []
    for fall, outgoing in zip(record.falls, record.fallen):
        if not MAIN_START <= fall < end:
            continue
        incoming = OTHER[outgoing]
        rise = record.incoming_rise(incoming, fall)
        found.append((rise, fall, outgoing, f"at the hand-over from {outgoing} to {incoming} at {ns(fall)}"))
    return found


def handover_figures(record, found):
    overlaps, makes = [], []
    for rise, fall, outgoing, where in found:
        incoming = OTHER[outgoing]
        made = first_after(record.edges(incoming, True, HIGH), rise, f"90 % rise of {incoming}")
        broken = last_before(record.edges(outgoing, False, HIGH), fall, f"90 % fall of {outgoing}")
        overlaps.append(((fall - rise) * 1e12, where))
        makes.append(((broken - made) * 1e12, where))
    return {"overlap_ps": max(overlaps, key=lambda pair: pair[0]),
            "make_before_break_ps": min(makes, key=lambda pair: pair[0])}


def drain_figures(record, found):
    """Largest fall of a pair drain from its level at the middle of the window before a hand-over to its
    least level from the incoming rise to DRAIN_AFTER past the outgoing fall.

    The drains ride up on the gates' coupling through the overlap, so the level at the incoming rise
    would overstate the dip.
    """
    dips = []
    used = 0
    for rise, fall, _, where in found:
        closing = np.searchsorted(record.falls, fall)
        if closing == 0:
            continue
        before = (record.falls[closing - 1] + fall) / 2
        steps = record.between("input", before, fall + DRAIN_AFTER)
        if steps.max() - steps.min() > INPUT_STEP:
            continue
        used += 1
        for name in ("dp", "dn"):
            least = record.between(name, rise, fall + DRAIN_AFTER).min()
            dips.append(((record.at(name, before) - least) * 1e3, f"on {name} {where}"))
    if not used:
        raise MeasureError("the input changes through every hand-over of the main span")
    return {"pair_drain_dip_mv": max(dips, key=lambda dip: dip[0]), "pair_drain_handovers": (used, None)}


def nearest(record, name, instant):
    crossings = np.concatenate([record.edges(name, True), record.edges(name, False)])
    if not crossings.size:
        raise MeasureError(f"{name} never switches")
    return crossings[np.argmin(np.abs(crossings - instant))]


def s4_figures(record, inside):
    """Latest and earliest S4 edge of each slot from the level-1 fall that opens it.

    Each line's edge is the crossing nearest the fall, so an edge that comes just before the fall
    reads as negative instead of the edge two slots later.
    """
    delays, breaks = [], []
    for index in inside:
        window = record.windows[index]
        pair = BRANCH[OTHER[window.line]]
        offsets = [(nearest(record, name, window.opens) - window.opens) * 1e12 for name in pair]
        where = f"in the slot from {ns(window.opens)}, on {pair[0]} and {pair[1]}"
        delays.append((max(offsets), where))
        breaks.append((min(offsets), where))
    return {"s4_delay_ps": max(delays, key=lambda delay: delay[0]),
            "s4_after_break_ps": min(breaks, key=lambda delay: delay[0])}


def clock_figures(record, end):
    lags = []
    for fall, line in zip(record.falls, record.fallen):
        if not MAIN_START <= fall < end:
            continue
        switched = last_before(record.edges(line, False, level=SWITCH_THRESHOLD), fall,
                               f"fall of {line} through {SWITCH_THRESHOLD:g} V")
        direction = "rise" if line == "s2b" else "fall"
        clock = last_before(record.edges("clkp", line == "s2b"), switched, f"clkp {direction}")
        lags.append(((switched - clock) * 1e12, f"at the {line} fall at {ns(fall)}"))
    return {"clock_lag_min_ps": min(lags, key=lambda lag: lag[0]),
            "clock_lag_max_ps": max(lags, key=lambda lag: lag[0])}


def main_resets(record, end):
    """Start, channel and end of every reset pulse that starts in the main span, in order."""
    found = []
    for channel in range(1, CHANNELS + 1):
        name = f"rst{channel}b"
        for start in record.edges(name, False):
            if MAIN_START <= start < end:
                found.append((start, channel, first_after(record.edges(name, True), start, f"end of {name}")))
    return sorted(found)


def hold_end(record, closes):
    after = np.searchsorted(record.falls, closes, side="right") + 1
    if after >= len(record.falls):
        raise MeasureError(f"the hold after the window closing at {ns(closes)} does not end")
    return record.falls[after]


def reset_figures(record, resets):
    if not resets:
        raise MeasureError("no reset starts in the main span")
    figures = {name: [] for name in ("reset_after_s4_ps", "reset_to_make_ps", "reset_to_window_ps",
                                     "reset_width_ps", "reset_edge_ps", "hold_to_reset_ps")}
    for start, channel, end in resets:
        name = f"rst{channel}b"
        where = f"on channel {channel}, reset from {ns(start)}"
        window = record.following(start, channel)
        if window is None:
            raise MeasureError(f"channel {channel}'s reset from {ns(start)} has no window of its channel "
                               f"after it")
        held = record.preceding(start, channel)
        if held is None:
            raise MeasureError(f"channel {channel}'s reset from {ns(start)} has no window of its channel "
                               f"before it")

        make = record.incoming_rise(window.line, window.opens)
        selects = last_before(record.edges(SELECT[channel], True), window.opens, f"rise of {SELECT[channel]}")
        edge = (first_after(record.edges(name, True, HIGH), end, f"90 % rise of {name}")
                - last_before(record.edges(name, True, LOW), end, f"10 % rise of {name}"))

        hold = hold_end(record, held.closes)
        for figure, value in (("reset_after_s4_ps", end - selects), ("reset_to_make_ps", make - end),
                              ("reset_to_window_ps", window.opens - end), ("reset_width_ps", end - start),
                              ("reset_edge_ps", edge), ("hold_to_reset_ps", start - hold)):
            figures[figure].append((value * 1e12, where))

    pick = {name: min for name in figures} | {"reset_edge_ps": max}
    return {name: pick[name](found, key=lambda pair: pair[0]) for name, found in figures.items()}


def hold_interval(time, output, middle, where):
    """Instants around the middle of a hold at which the output leaves VALID_BAND of its middle value.

    The end is infinite when the output never leaves.
    """
    held = np.interp(middle, time, output)
    before, after = time < middle, time > middle
    times = np.concatenate([time[before], [middle], time[after]])
    values = np.concatenate([output[before], [held], output[after]])
    centre = np.count_nonzero(before)
    outside = np.abs(values - held) > VALID_BAND

    def meet(outer, inner):
        level = held + np.sign(values[outer] - held) * VALID_BAND
        share = (level - values[outer]) / (values[inner] - values[outer])
        return times[outer] + share * (times[inner] - times[outer])

    earlier = np.nonzero(outside[:centre])[0]
    if not earlier.size:
        raise MeasureError(f"the output {where} is never outside {VALID_BAND * 1e3:g} mV of its held value")
    later = np.nonzero(outside[centre + 1:])[0]
    end = meet(centre + 1 + later[0], centre + later[0]) if later.size else np.inf
    return meet(earlier[-1], earlier[-1] + 1), end


def valid_figures(record, inside, end):
    starts, ends = [], []
    for index in inside:
        window = record.windows[index]
        channel = record.channel(index)
        where = f"in channel {channel}'s window from {ns(window.opens)}"
        clock = "clkp" if window.line == "s2" else "clkn"
        launch = last_before(record.edges(clock, True), window.opens, f"rise of {clock}")
        first, last = hold_interval(record.time, record.columns[f"d{channel}"], window.closes + SLOT, where)
        if last < end:
            starts.append(((first - launch) * 1e12, where))
            ends.append(((last - launch) * 1e12, where))
    if not starts:
        raise MeasureError("no output of the main span is valid over an interval that ends inside it")
    return {"valid_start_ps": max(starts, key=lambda pair: pair[0]),
            "valid_end_ps": min(ends, key=lambda pair: pair[0])}


def static_figures(record):
    if record.time[0] > STATIC or record.time[-1] < STATIC:
        raise MeasureError(f"the record does not reach the static state at {ns(STATIC)}")
    supply = record.at("supply", STATIC)
    wrong = []
    for name, high in STATIC_STATE.items():
        level = record.at(name, STATIC)
        if not (level > HIGH * supply if high else level < LOW * supply):
            wrong.append(f"{name} is not {'high' if high else 'low'}")
    return {"static_state_errors": (len(wrong), f"at {ns(STATIC)}, {', '.join(wrong)}" if wrong else None)}


def release_figures(record, releases):
    starts = np.sort(np.concatenate([record.edges(f"rst{channel}b", False)
                                     for channel in range(1, CHANNELS + 1)]))
    rises = record.edges("clkp", True)
    figures = {}
    wrong = []
    for number, release in enumerate(releases, start=1):
        start = first_after(starts, release, f"reset after start-up release {number}")
        index = np.searchsorted(record.opens, start, side="right")
        if index == len(record.windows):
            raise MeasureError(f"no window opens after the reset from {ns(start)}")
        channel = record.channel(index)
        if channel != 1:
            wrong.append(f"from release {number} at {ns(release)}, first channel {channel}")
        periods = np.count_nonzero((rises > release) & (rises <= record.windows[index].opens))
        phase = release - last_before(rises, release, "rise of clkp")
        figures |= {f"release{number}_channel": (channel, None),
                    f"release{number}_periods": (int(periods), None),
                    f"release{number}_phase_ps": (phase * 1e12, None)}
    figures["startup_errors"] = (len(wrong), ", ".join(wrong) or None)
    return figures


def measure(path):
    """Every figure of the record as its value and where its worst case was found."""
    record = Record(path)
    static = static_figures(record)
    stop, releases = main_span(record)
    end = MAIN_END
    inside = main_windows(record, end, stop)
    found = handovers(record, end)
    figures = {}
    for part in (window_figures(record, inside), handover_figures(record, found),
                 s4_figures(record, inside), reset_figures(record, main_resets(record, end)),
                 drain_figures(record, found), clock_figures(record, end),
                 valid_figures(record, inside, stop), static, release_figures(record, releases)):
        figures |= part
    return figures


def text(value):
    return f"{value}" if isinstance(value, int) else f"{value:.4f}"


def misses(figures):
    found = []
    for name, relation, limit in MARGINS:
        value = figures[name][0]
        bound = figures[limit][0] if isinstance(limit, str) else limit
        if not {"at least": value >= bound, "at most": value <= bound, "above": value > bound}[relation]:
            against = f"{limit} = {text(bound)}" if isinstance(limit, str) else f"{limit:g}"
            found.append(f"{name} = {text(value)}, {relation} {against}")
    return found


def report(figures, missed):
    lines = [f"* {name} {where}" for name, (_, where) in figures.items() if where]
    lines += [f"{name} = {text(value)}" for name, (value, _) in figures.items()]
    return lines + [f"margins_missed = {len(missed)}"]


def main(argv):
    missed = []

    def post(path):
        figures = measure(path)
        missed.extend(misses(figures))
        return report(figures, missed)

    status = post_file("timing", argv, "timing.dat", post)
    for line in missed:
        print(f"timing: {line}", file=sys.stderr)
    return 1 if status or missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
