import re

import numpy as np
import pytest

from kulmo.measure import timing as measure
from tests.records import printed, refusal, wrdata

VDD = 1.8
NS = 1e-9
PS = 1e-12
EDGE = 50e-12
GRID = 100e-12
END = 124e-9

# rstb, one main run and eight start-up runs whose releases step a quarter slot in clock phase
MAIN_RELEASE = 3.3e-9
MAIN_FALL = 28.1e-9
RELEASES = [30.1e-9 + number * 12.25e-9 for number in range(8)]
RUN = 8e-9

# input, held outputs and pair drains
STEP = 0.2
GAIN = 0.8
DRAIN = 0.6

# lag and overlap are keyed by clock edge, S4 and reset quantities by the slot they lie in,
# settle, leave and channel by the window's slot, first by the start-up release
NOMINAL = {"lag": 300e-12, "overlap": 100e-12, "s4_delay": 250e-12, "reset_start": 150e-12,
           "reset_end": 100e-12, "reset_edge": 40e-12, "dip": 20e-3, "settle": 300e-12,
           "leave": None, "first": 1, "channel": None, "bump": 0.0}

STARTS = {"s2": True, "s2b": False, "s4i": True, "s4ib": False, "s4q": False, "s4qb": True,
          "rst1b": True, "rst2b": True, "rst3b": True, "rst4b": True}

# corners are rows of the record, so a crossing is exact but for the 1 fs rounding of the row times
TOLERANCE = 0.01


def gate(start, edges):
    """Corners of a line from its level at 0 and its (centre, level, width) edges."""
    corners = [(0.0, start)]
    level = start
    for centre, new, width in sorted(edges):
        corners += [(centre - width / 2, level), (centre + width / 2, new)]
        level = new
    return corners


def run_windows(get, falls, last, runs):
    """Slot and channel of every window of the runs, each run's first reset starting after its release."""
    windows = []
    for release, fall, first in runs:
        opening = 2 * int(np.ceil(release / NS / 2))
        while opening < last and falls[opening - 1] + get("reset_start", opening - 1) <= release:
            opening += 2
        for slot in range(opening, last):
            if falls[slot - 1] + get("reset_start", slot - 1) >= fall:
                break
            windows.append((slot, (first - 1 + slot - opening) % 4 + 1))
    return windows


def outputs(get, falls, windows, stimulus):
    """Corners of each differential output: reset, integration, settling and an optional early leave."""
    corners = {channel: [(0.0, 0.0)] for channel in range(1, 5)}
    levels = dict.fromkeys(corners, 0.0)
    for slot, channel in windows:
        start = falls[slot - 1] + get("reset_start", slot - 1)
        opens, closes = falls[slot], falls[slot + 1]
        held = GAIN * np.interp((opens + closes) / 2, *stimulus)
        sign = np.sign(held)
        settle = get("settle", slot)
        corners[channel] += [(start, levels[channel]), (start + 100e-12, 0.0), (opens, 0.0),
                             (closes, held + 5e-3 * sign), (closes + settle - PS, held + 1e-3 * sign),
                             (closes + settle + PS, held)]
        levels[channel] = held
        leave = get("leave", slot)
        if leave is not None:
            middle = closes + NS
            corners[channel] += [(middle + leave - PS, held), (middle + leave + PS, held - 1e-3 * sign)]
            levels[channel] = held - 1e-3 * sign
    return corners


def record(end=END, main_fall=MAIN_FALL, releases=RELEASES, frame=4, static=None, order=measure.COLUMNS,
           rename=None, **changes):
    """A timing.dat as wrdata writes it, from the nominal timing with changes of single events.

    static sets a line's level up to 0.95 ns, and a channel of 0 selects neither line of the pair.
    """
    assert set(changes) <= set(NOMINAL)
    static = static or {}

    def get(quantity, key):
        return changes.get(quantity, {}).get(key, NOMINAL[quantity])

    last = int(round(end / NS)) - 1
    edges = range(1, last + 1)
    falls = {edge: edge * NS + get("lag", edge) for edge in edges}
    runs = [(MAIN_RELEASE, main_fall, 1)] + [
        (release, release + RUN if number < len(releases) - 1 else np.inf, get("first", number + 1))
        for number, release in enumerate(releases) if release < end]
    windows = run_windows(get, falls, last, runs)

    # clocks and level 1
    lines = {name: [] for name in STARTS}
    clock = [(edge * NS, VDD if edge % 2 == 0 else 0.0, EDGE) for edge in edges]
    for edge in edges:
        outgoing, incoming = ("s2", "s2b") if edge % 2 else ("s2b", "s2")
        lines[outgoing].append((falls[edge], 0.0, EDGE))
        lines[incoming].append((falls[edge] - get("overlap", edge), VDD, EDGE))

    # resets and level 2, each S4 line switching only when its next window needs it
    state = {name: STARTS[name] for name in ("s4i", "s4ib", "s4q", "s4qb")}
    for slot, channel in windows:
        reset = slot - 1
        # a linear edge takes 0.8 of its width from 10 % to 90 %
        width = get("reset_edge", reset) / 0.8
        lines[f"rst{channel}b"] += [(falls[reset] + get("reset_start", reset), 0.0, EDGE),
                                    (slot * NS + get("reset_end", reset), VDD, width)]
        chosen = get("channel", slot)
        chosen = channel if chosen is None else chosen
        pair = ("s4i", "s4ib") if slot % 2 == 0 else ("s4q", "s4qb")
        for name, high in zip(pair, (chosen in (1, 2), chosen in (3, 4))):
            if state[name] != high:
                lines[name].append((falls[reset] + get("s4_delay", reset), VDD if high else 0.0, EDGE))
                state[name] = high

    waves = {}
    for name, found in lines.items():
        start = VDD if STARTS[name] else 0.0
        if name in static:
            waves[name] = gate(static[name], found + [(0.95e-9, start, EDGE)])
        else:
            waves[name] = gate(start, found)
    waves["clkp"] = gate(VDD, clock)
    waves["clkn"] = gate(0.0, [(centre, VDD - level, width) for centre, level, width in clock])
    waves["rstb"] = gate(0.0, [(release, VDD, EDGE) for release, _, _ in runs]
                         + [(fall, 0.0, EDGE) for _, fall, _ in runs if fall < end])

    # input, changing sign every frame at a window edge
    changes_at = range(frame, last + 1, frame)
    waves["input"] = gate(STEP, [(edge * NS + NOMINAL["lag"], STEP * (-1) ** (index + 1), EDGE)
                                 for index, edge in enumerate(changes_at)])
    stimulus = np.array(waves["input"]).T

    # pair drains ride up through the overlap and dip after every hand-over, dn by half as much
    for name, share in (("dp", 1.0), ("dn", 0.5)):
        waves[name] = [(0.0, DRAIN)]
        for edge in edges:
            waves[name] += [(falls[edge] - get("overlap", edge) - EDGE, DRAIN),
                            (falls[edge], DRAIN + get("bump", edge)),
                            (falls[edge] + 50e-12, DRAIN - share * get("dip", edge)),
                            (falls[edge] + 150e-12, DRAIN)]
    for channel, corners in outputs(get, falls, windows, stimulus).items():
        waves[f"d{channel}"] = corners

    # corners of different lines that coincide are merged on a 1 fs grid
    arrays = {name: np.array(corners).T for name, corners in waves.items()}
    times = np.concatenate([array[0] for array in arrays.values()] + [np.arange(0, end, GRID)])
    times = np.unique(np.round(times, 15))
    times = np.append(times[times < end], end)
    columns = {name: np.interp(times, *array) for name, array in arrays.items()}
    columns |= {"time": times, "supply": np.full(times.size, VDD)}

    names = [(rename or {}).get(name, name) for name in order]
    return wrdata(names, [columns[name] for name in order])


def run(tmp_path, text):
    (tmp_path / "timing.dat").write_text(text)
    return measure.main(["timing", str(tmp_path)])


def refused(tmp_path, capsys, text, message):
    refusal(capsys, run(tmp_path, text), "timing", message)


def passed(tmp_path, capsys, text):
    assert run(tmp_path, text) == 0
    figures, comments = printed(capsys)
    assert figures["margins_missed"] == 0
    return figures, comments


def failed(tmp_path, capsys, text, line):
    """Figures of a record that misses exactly one margin, with that margin's line on stderr."""
    assert run(tmp_path, text) == 1
    captured = capsys.readouterr()
    assert captured.err.splitlines() == [f"timing: {line}"]
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}
    assert figures["margins_missed"] == 1
    return figures


def rewritten(text, row, column, field):
    lines = text.splitlines()
    fields = lines[row].split()
    fields[column] = field
    lines[row] = " ".join(fields)
    return "\n".join(lines) + "\n"


# nominal record

def test_nominal_record_gives_the_drawn_timing(tmp_path, capsys):
    figures, comments = passed(tmp_path, capsys, record())
    lag, overlap, s4, start, end = (NOMINAL[name] / PS for name in
                                    ("lag", "overlap", "s4_delay", "reset_start", "reset_end"))

    # a reset ends after the clock edge that launches its window, and its S4 edge lies a slot earlier
    expected = {"window_error_ps": 0.0, "window_odd_ps": 1000.0, "window_even_ps": 1000.0,
                "overlap_ps": overlap, "make_before_break_ps": overlap - 0.8 * EDGE / PS,
                "s4_delay_ps": s4, "s4_after_break_ps": s4,
                "reset_after_s4_ps": 1000 + end - lag - s4, "reset_to_make_ps": lag - overlap - end,
                "reset_to_window_ps": lag - end, "reset_width_ps": 1000 + end - lag - start,
                "reset_edge_ps": NOMINAL["reset_edge"] / PS, "hold_to_reset_ps": start,
                "pair_drain_dip_mv": NOMINAL["dip"] * 1e3,
                "clock_lag_min_ps": lag - EDGE / PS * (0.5 - (VDD - 1.4) / VDD),
                "clock_lag_max_ps": lag - EDGE / PS * (0.5 - (VDD - 1.4) / VDD),
                "valid_start_ps": 1000 + lag + NOMINAL["settle"] / PS,
                "valid_end_ps": 3000 + lag + start + 100 * 0.5e-3 / (GAIN * STEP)}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=TOLERANCE), name

    # hand-overs at a frame edge see the input change, and are not used
    assert figures["pair_drain_handovers"] == sum(1 for edge in range(8, 24) if edge % 4)
    assert figures["static_state_errors"] == 0
    assert figures["startup_errors"] == 0
    for number, periods in enumerate([1, 1, 1, 1, 1, 1, 2, 2], start=1):
        assert figures[f"release{number}_channel"] == 1
        assert figures[f"release{number}_periods"] == periods
        phase = 100 + 250 * (number - 1)
        assert figures[f"release{number}_phase_ps"] == pytest.approx(phase, abs=TOLERANCE)
    assert len(comments) == 16


def test_columns_in_another_order(tmp_path, capsys):
    figures, _ = passed(tmp_path, capsys, record(order=tuple(reversed(measure.COLUMNS))))
    assert figures["reset_width_ps"] == pytest.approx(650.0, abs=TOLERANCE)


def test_odd_and_even_windows_of_unequal_length(tmp_path, capsys):
    # every s2 fall 4 ps late lengthens the odd windows and shortens the even ones
    figures, _ = passed(tmp_path, capsys, record(lag={edge: 304e-12 for edge in range(1, 124, 2)}))
    assert figures["window_odd_ps"] == pytest.approx(1004.0, abs=TOLERANCE)
    assert figures["window_even_ps"] == pytest.approx(996.0, abs=TOLERANCE)
    assert figures["window_error_ps"] == pytest.approx(4.0, abs=TOLERANCE)


# margins just past their limits

@pytest.mark.parametrize("lag, fails", [(304.9e-12, False), (305.1e-12, True)])
def test_window_error_just_past_5_ps(tmp_path, capsys, lag, fails):
    text = record(lag={12: lag})
    error = (lag - NOMINAL["lag"]) / PS
    if fails:
        figures = failed(tmp_path, capsys, text, "window_error_ps = 5.1000, at most 5")
    else:
        figures, _ = passed(tmp_path, capsys, text)
    assert figures["window_error_ps"] == pytest.approx(error, abs=TOLERANCE)


@pytest.mark.parametrize("delay, fails", [(499e-12, False), (501e-12, True)])
def test_s4_delay_just_past_500_ps(tmp_path, capsys, delay, fails):
    text = record(s4_delay={13: delay})
    if fails:
        figures = failed(tmp_path, capsys, text, "s4_delay_ps = 501.0000, at most 500")
    else:
        figures, _ = passed(tmp_path, capsys, text)
    assert figures["s4_delay_ps"] == pytest.approx(delay / PS, abs=TOLERANCE)


@pytest.mark.parametrize("delay, fails", [(1e-12, False), (-1e-12, True)])
def test_s4_edge_just_either_side_of_the_level_1_fall(tmp_path, capsys, delay, fails):
    text = record(s4_delay={13: delay})
    if fails:
        figures = failed(tmp_path, capsys, text, "s4_after_break_ps = -1.0000, above 0")
    else:
        figures, _ = passed(tmp_path, capsys, text)
    assert figures["s4_after_break_ps"] == pytest.approx(delay / PS, abs=TOLERANCE)


@pytest.mark.parametrize("overlap, fails", [(41e-12, False), (39e-12, True)])
def test_make_before_break_just_past_0_ps(tmp_path, capsys, overlap, fails):
    # 90 % of a 50 ps edge lies 20 ps from its middle, on each line
    text = record(overlap={14: overlap})
    if fails:
        figures = failed(tmp_path, capsys, text, "make_before_break_ps = -1.0000, above 0")
    else:
        figures, _ = passed(tmp_path, capsys, text)
    assert figures["make_before_break_ps"] == pytest.approx(overlap / PS - 40, abs=TOLERANCE)


def test_break_before_make_reads_negative(tmp_path, capsys):
    text = record(overlap={14: -20e-12})
    figures = failed(tmp_path, capsys, text, "make_before_break_ps = -60.0000, above 0")
    assert figures["overlap_ps"] == pytest.approx(100.0, abs=TOLERANCE)


@pytest.mark.parametrize("edge, fails", [(79e-12, False), (81e-12, True)])
def test_reset_edge_just_past_80_ps(tmp_path, capsys, edge, fails):
    text = record(reset_edge={15: edge})
    if fails:
        figures = failed(tmp_path, capsys, text, "reset_edge_ps = 81.0000, at most 80")
    else:
        figures, _ = passed(tmp_path, capsys, text)
    assert figures["reset_edge_ps"] == pytest.approx(edge / PS, abs=TOLERANCE)


@pytest.mark.parametrize("end, fails", [(199e-12, False), (201e-12, True)])
def test_reset_to_window_just_past_100_ps(tmp_path, capsys, end, fails):
    # a shorter overlap keeps the incoming line's rise after the late reset end
    text = record(reset_end={15: end}, overlap={16: 50e-12})
    if fails:
        figures = failed(tmp_path, capsys, text, "reset_to_window_ps = 99.0000, at least 100")
    else:
        figures, _ = passed(tmp_path, capsys, text)
    assert figures["reset_to_window_ps"] == pytest.approx(300 - end / PS, abs=TOLERANCE)


@pytest.mark.parametrize("overlap, fails", [(199e-12, False), (201e-12, True)])
def test_reset_to_make_just_past_0_ps(tmp_path, capsys, overlap, fails):
    text = record(overlap={16: overlap})
    if fails:
        figures = failed(tmp_path, capsys, text, "reset_to_make_ps = -1.0000, above 0")
    else:
        figures, _ = passed(tmp_path, capsys, text)
    assert figures["reset_to_make_ps"] == pytest.approx(200 - overlap / PS, abs=TOLERANCE)


@pytest.mark.parametrize("start, fails", [(101e-12, False), (99e-12, True)])
def test_hold_to_reset_just_past_100_ps(tmp_path, capsys, start, fails):
    text = record(reset_start={15: start})
    if fails:
        figures = failed(tmp_path, capsys, text, "hold_to_reset_ps = 99.0000, at least 100")
    else:
        figures, _ = passed(tmp_path, capsys, text)
    assert figures["hold_to_reset_ps"] == pytest.approx(start / PS, abs=TOLERANCE)


@pytest.mark.parametrize("start, fails", [(199e-12, False), (201e-12, True)])
def test_reset_width_just_past_600_ps(tmp_path, capsys, start, fails):
    text = record(reset_start={15: start})
    if fails:
        figures = failed(tmp_path, capsys, text, "reset_width_ps = 599.0000, at least 600")
    else:
        figures, _ = passed(tmp_path, capsys, text)
    assert figures["reset_width_ps"] == pytest.approx(800 - start / PS, abs=TOLERANCE)


@pytest.mark.parametrize("end, fails", [(31e-12, False), (29e-12, True)])
def test_reset_after_s4_just_past_250_ps(tmp_path, capsys, end, fails):
    # a late S4 edge, an early reset end and an early reset start keep every other margin
    text = record(s4_delay={15: 480e-12}, reset_end={15: end}, reset_start={15: 120e-12})
    if fails:
        figures = failed(tmp_path, capsys, text, "reset_after_s4_ps = 249.0000, at least 250")
    else:
        figures, _ = passed(tmp_path, capsys, text)
    assert figures["reset_after_s4_ps"] == pytest.approx(220 + end / PS, abs=TOLERANCE)


@pytest.mark.parametrize("settle, fails", [(995e-12, False), (997e-12, True)])
def test_valid_end_just_either_side_of_valid_start(tmp_path, capsys, settle, fails):
    # window 12 closes 3 ps late and settles just before its middle, window 17 closes 3 ps early and
    # leaves its held value 2 ps after its middle
    text = record(lag={13: 303e-12, 18: 297e-12}, settle={12: settle}, leave={17: 2e-12})
    start = 1303 + settle / PS
    if fails:
        figures = failed(tmp_path, capsys, text,
                         f"valid_end_ps = 2299.0000, above valid_start_ps = {start:.4f}")
    else:
        figures, _ = passed(tmp_path, capsys, text)
    assert figures["valid_start_ps"] == pytest.approx(start, abs=TOLERANCE)
    assert figures["valid_end_ps"] == pytest.approx(2299.0, abs=TOLERANCE)


# worst of unequal events, in both orders

def window_from(slot):
    channel = (slot - 4) % 4 + 1
    return f"in channel {channel}'s window from {slot + 0.3:.4f} ns"


@pytest.mark.parametrize("tenth, twentieth", [(302e-12, 304e-12), (304e-12, 302e-12)])
def test_largest_window_error_is_reported(tmp_path, capsys, tenth, twentieth):
    # the windows either side of the moved edge differ by the same 4 ps, so either may be named
    figures, comments = passed(tmp_path, capsys, record(lag={10: tenth, 20: twentieth}))
    assert figures["window_error_ps"] == pytest.approx(4.0, abs=TOLERANCE)
    edge = 20 if twentieth > tenth else 10
    named = [line for line in comments if line.startswith("* window_error_ps")]
    assert named[0] in (f"* window_error_ps {window_from(edge - 1)}",
                        f"* window_error_ps in channel {(edge - 4) % 4 + 1}'s window from {edge}.3040 ns")


@pytest.mark.parametrize("tenth, twentieth", [(150e-12, 70e-12), (70e-12, 150e-12)])
def test_longest_overlap_and_shortest_make_before_break(tmp_path, capsys, tenth, twentieth):
    figures, comments = passed(tmp_path, capsys, record(overlap={10: tenth, 20: twentieth}))
    assert figures["overlap_ps"] == pytest.approx(150.0, abs=TOLERANCE)
    assert figures["make_before_break_ps"] == pytest.approx(30.0, abs=TOLERANCE)
    longest, shortest = (10, 20) if tenth > twentieth else (20, 10)
    assert f"* overlap_ps at the hand-over from s2b to s2 at {longest}.3000 ns" in comments
    assert f"* make_before_break_ps at the hand-over from s2b to s2 at {shortest}.3000 ns" in comments


@pytest.mark.parametrize("tenth, twentieth", [(200e-12, 400e-12), (400e-12, 200e-12)])
def test_latest_and_earliest_s4_edge(tmp_path, capsys, tenth, twentieth):
    figures, comments = passed(tmp_path, capsys, record(s4_delay={10: tenth, 20: twentieth}))
    assert figures["s4_delay_ps"] == pytest.approx(400.0, abs=TOLERANCE)
    assert figures["s4_after_break_ps"] == pytest.approx(200.0, abs=TOLERANCE)
    assert figures["reset_after_s4_ps"] == pytest.approx(400.0, abs=TOLERANCE)
    latest = 20 if twentieth > tenth else 10
    assert f"* s4_delay_ps in the slot from {latest}.3000 ns, on s4q and s4qb" in comments
    channel = (latest + 1 - 4) % 4 + 1
    assert f"* reset_after_s4_ps on channel {channel}, reset from {latest}.4500 ns" in comments


@pytest.mark.parametrize("tenth, twentieth", [(130e-12, 180e-12), (180e-12, 130e-12)])
def test_shortest_reset_and_hold(tmp_path, capsys, tenth, twentieth):
    figures, comments = passed(tmp_path, capsys, record(reset_start={10: tenth, 20: twentieth}))
    assert figures["reset_width_ps"] == pytest.approx(620.0, abs=TOLERANCE)
    assert figures["hold_to_reset_ps"] == pytest.approx(130.0, abs=TOLERANCE)
    narrow, early = (20, 10) if twentieth > tenth else (10, 20)
    width = [line for line in comments if line.startswith("* reset_width_ps")]
    hold = [line for line in comments if line.startswith("* hold_to_reset_ps")]
    assert width == [f"* reset_width_ps on channel {(narrow - 3) % 4 + 1}, reset from {narrow}.4800 ns"]
    assert hold == [f"* hold_to_reset_ps on channel {(early - 3) % 4 + 1}, reset from {early}.4300 ns"]


@pytest.mark.parametrize("tenth, twentieth", [(120e-12, 140e-12), (140e-12, 120e-12)])
def test_earliest_make_and_window_after_a_reset(tmp_path, capsys, tenth, twentieth):
    figures, comments = passed(tmp_path, capsys, record(reset_end={10: tenth, 20: twentieth}))
    assert figures["reset_to_window_ps"] == pytest.approx(160.0, abs=TOLERANCE)
    assert figures["reset_to_make_ps"] == pytest.approx(60.0, abs=TOLERANCE)
    slot = 20 if twentieth > tenth else 10
    assert f"* reset_to_window_ps on channel {(slot - 3) % 4 + 1}, reset from {slot}.4500 ns" in comments


@pytest.mark.parametrize("tenth, twentieth", [(50e-12, 60e-12), (60e-12, 50e-12)])
def test_slowest_reset_edge(tmp_path, capsys, tenth, twentieth):
    figures, comments = passed(tmp_path, capsys, record(reset_edge={10: tenth, 20: twentieth}))
    assert figures["reset_edge_ps"] == pytest.approx(60.0, abs=TOLERANCE)
    slot = 20 if twentieth > tenth else 10
    assert f"* reset_edge_ps on channel {(slot - 3) % 4 + 1}, reset from {slot}.4500 ns" in comments


@pytest.mark.parametrize("tenth, fifteenth", [(303e-12, 298e-12), (298e-12, 303e-12)])
def test_clock_lag_range(tmp_path, capsys, tenth, fifteenth):
    figures, comments = passed(tmp_path, capsys, record(lag={10: tenth, 15: fifteenth}))
    crossing = EDGE / PS * (0.5 - (VDD - 1.4) / VDD)
    assert figures["clock_lag_max_ps"] == pytest.approx(303 - crossing, abs=TOLERANCE)
    assert figures["clock_lag_min_ps"] == pytest.approx(298 - crossing, abs=TOLERANCE)
    if tenth > fifteenth:
        assert "* clock_lag_max_ps at the s2b fall at 10.3030 ns" in comments
        assert "* clock_lag_min_ps at the s2 fall at 15.2980 ns" in comments
    else:
        assert "* clock_lag_max_ps at the s2 fall at 15.3030 ns" in comments
        assert "* clock_lag_min_ps at the s2b fall at 10.2980 ns" in comments


@pytest.mark.parametrize("tenth, twenty_first", [(30e-3, 40e-3), (40e-3, 30e-3)])
def test_largest_pair_drain_dip(tmp_path, capsys, tenth, twenty_first):
    figures, comments = passed(tmp_path, capsys, record(dip={10: tenth, 21: twenty_first}))
    assert figures["pair_drain_dip_mv"] == pytest.approx(40.0, abs=1e-4)
    where = ("from s2 to s2b at 21.3000 ns" if twenty_first > tenth else "from s2b to s2 at 10.3000 ns")
    assert f"* pair_drain_dip_mv on dp at the hand-over {where}" in comments


def test_dip_is_counted_from_the_window_before_not_from_the_rise_through_the_overlap(tmp_path, capsys):
    figures, _ = passed(tmp_path, capsys, record(bump={edge: 100e-3 for edge in range(1, 124)}))
    assert figures["pair_drain_dip_mv"] == pytest.approx(20.0, abs=1e-4)


def test_dip_while_the_input_changes_is_not_used(tmp_path, capsys):
    figures, _ = passed(tmp_path, capsys, record(dip={12: 100e-3}))
    assert figures["pair_drain_dip_mv"] == pytest.approx(20.0, abs=1e-4)


@pytest.mark.parametrize("tenth, twentieth", [(500e-12, 600e-12), (600e-12, 500e-12)])
def test_latest_valid_start(tmp_path, capsys, tenth, twentieth):
    figures, comments = passed(tmp_path, capsys, record(settle={10: tenth, 20: twentieth}))
    assert figures["valid_start_ps"] == pytest.approx(1900.0, abs=TOLERANCE)
    slot = 20 if twentieth > tenth else 10
    assert f"* valid_start_ps {window_from(slot)}" in comments


@pytest.mark.parametrize("tenth, twentieth", [(400e-12, 300e-12), (300e-12, 400e-12)])
def test_earliest_valid_end(tmp_path, capsys, tenth, twentieth):
    figures, comments = passed(tmp_path, capsys, record(leave={10: tenth, 20: twentieth}))
    assert figures["valid_end_ps"] == pytest.approx(2600.0, abs=TOLERANCE)
    slot = 20 if twentieth < tenth else 10
    assert f"* valid_end_ps {window_from(slot)}" in comments


# start-up and static state

def test_release_that_starts_with_channel_3_fails(tmp_path, capsys):
    figures = failed(tmp_path, capsys, record(first={3: 3}), "startup_errors = 1, at most 0")
    assert figures["release3_channel"] == 3
    assert figures["release2_channel"] == 1
    assert figures["startup_errors"] == 1


@pytest.mark.parametrize("line, level", [("s2", 0.0), ("s2b", VDD), ("s4i", 0.0), ("s4ib", VDD),
                                         ("rst3b", 0.0)])
def test_static_state_with_one_wrong_line_fails(tmp_path, capsys, line, level):
    figures = failed(tmp_path, capsys, record(static={line: level}), "static_state_errors = 1, at most 0")
    assert figures["static_state_errors"] == 1


def test_static_state_with_two_wrong_lines(tmp_path, capsys):
    assert run(tmp_path, record(static={"s4i": 0.0, "rst1b": 0.0})) == 1
    figures, comments = printed(capsys)
    assert figures["static_state_errors"] == 2
    assert "* static_state_errors at 0.9000 ns, s4i is not high, rst1b is not high" in comments


# refused records

def test_missing_file_fails(tmp_path, capsys):
    refusal(capsys, measure.main(["timing", str(tmp_path)]), "timing", "timing.dat is missing")


def test_missing_column_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(rename={"rst2b": "rst2"}), "timing.dat has no column rst2b")


def test_repeated_column_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(rename={"d4": "d3"}), "timing.dat names d3 twice")


def test_short_row_fails(tmp_path, capsys):
    lines = record().splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    refused(tmp_path, capsys, "\n".join(lines) + "\n",
            "timing.dat line 41 has 21 fields where the header names 22")


def test_nan_fails(tmp_path, capsys):
    refused(tmp_path, capsys, rewritten(record(), 500, 6, "nan"),
            "timing.dat line 501: nan is NaN or infinite")


def test_garbled_number_fails(tmp_path, capsys):
    refused(tmp_path, capsys, rewritten(record(), 500, 6, "1.7-3"),
            "timing.dat line 501: 1.7-3 is not a number")


def test_time_going_backward_fails(tmp_path, capsys):
    text = record()
    earlier = text.splitlines()[499].split()[0]
    refused(tmp_path, capsys, rewritten(text, 500, 0, earlier), "timing.dat line 501: time does not increase")


def test_record_ending_before_the_static_state_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(end=0.8e-9), "the record does not reach the static state at 0.9000 ns")


def test_rstb_falling_less_than_a_frame_after_the_main_span_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(main_fall=27.9e-9),
            "rstb falls at 27.9000 ns, less than a frame after the main span's end at 24.0000 ns")


def test_too_few_windows_fails():
    # level-1 lines that stop switching leave the main span without its windows
    windows = [measure.Window(opens * NS + 0.3 * NS, (opens + 1.3) * NS, "s2") for opens in range(8, 23)]
    held = type("Held", (), {"windows": windows, "channel": lambda self, index: 1})()
    with pytest.raises(measure.MeasureError, match="short record, 15 windows from 8.0000 ns to 24.0000 ns "
                                                   "where 16 are needed"):
        measure.main_windows(held, measure.MAIN_END, 28e-9)


def test_seven_releases_fail(tmp_path, capsys):
    refused(tmp_path, capsys, record(end=110e-9), "7 start-up releases after 28.1000 ns where 8 are needed")


def test_nine_releases_fail(tmp_path, capsys):
    refused(tmp_path, capsys, record(releases=RELEASES + [123.9e-9]),
            "9 start-up releases after 28.1000 ns where 8 are needed")


def test_undecided_channel_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(channel={14: 0}), "channel undecided in the window from 14.3000 ns")


def test_wrong_level_1_line_high_fails(tmp_path, capsys):
    # the incoming line rises before the middle of the window that its hand-over ends
    refused(tmp_path, capsys, record(overlap={14: 600e-12}),
            "channel undecided in the window from 13.3000 ns")


def test_reset_without_a_following_window_fails(tmp_path, capsys):
    # the level-2 lines keep channel 2 where channel 4's window should be
    refused(tmp_path, capsys, record(channel={15: 2}),
            "channel 4's reset from 14.4500 ns has no window of its channel after it")


def test_input_changing_through_every_hand_over_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(frame=1), "the input changes through every hand-over of the main span")
