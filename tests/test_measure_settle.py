import numpy as np
import pytest

from kulmo.measure import settle as measure
from kulmo.measure.record import LAG_LONGEST, LAG_SHORTEST, clock_edges
from tests.records import changed, figures_log, printed, refusal, scaled, wrdata

VDD = 1.8
SLOT = 1e-9
EDGE = 50e-12
END = 44e-9

# held levels of a full-scale sample
COMMON = 1.6
HELD = 0.16

# the branch node moves the held output up to the S4 edge, at most 268.5 ps after the window closes,
# and droop must not count it
BRANCH = 3e-3
S4 = 268.5e-12

# the deck changes the input one lag, the middle of the range, after a clkp rise
INPUT_LAG = 264e-12

# droop is counted from HOLD_START after the clkp edge that ends a window to the second edge after it
COUNTED = 2 * SLOT - measure.HOLD_START


def frame_sign(instant):
    """Sign of the input in the frame of this instant, positive up to 12 ns and alternating from there."""
    frame = int(np.floor(instant / (4 * SLOT) + 1e-9))
    return -1.0 if frame >= 3 and frame % 2 == 1 else 1.0


def output(channel, side, residue, pedestal, release, onset, droop, wrong, early, lag):
    """Corners of one output: reset to vdd less its residue, release step, window, hold and droop.

    The output integrates the windows of channel, each opening lag after the clkp edge that launches it.
    An output without a pedestal sinks by 1 mV every 100 ps from 700 ps into its reset slot, so the
    residue read on it tells at which instant it was read. The hold droops at a steady rate from the S4
    edge, by droop over the span that the post script counts.
    """
    corners = [(0.0, COMMON)]
    sign = 1.0 if side == "p" else -1.0
    branch = BRANCH if side == "p" else 0.0
    leak = droop / COUNTED if side == "p" else 0.0
    for window in range(channel - 1, 48, 4):
        opens = window * SLOT + lag
        reset = opens - SLOT
        held = COMMON + sign * HELD / 2 * frame_sign(opens) * (-1.0 if window in wrong else 1.0)
        settled = VDD - residue
        if reset > 0:
            start = corners[-1][1]
            for delay in (0, 25e-12, 50e-12, 100e-12, 200e-12):
                level = settled + (start - settled) * np.exp(-delay / 25e-12)
                corners.append((reset + 100e-12 + delay, level))
            corners.append((reset + 400e-12, settled))
            if pedestal:
                # the start of the step is sampled finely, as ngspice does at the gate's breakpoint
                corners += [(reset + release + delay, settled + onset * delay)
                            for delay in (0, 1e-12, 2e-12, 4e-12)]
                corners += [(reset + release + 10e-12, settled + (VDD + pedestal - settled) / 2),
                            (reset + release + 20e-12, VDD + pedestal),
                            (opens - 100e-12, VDD + pedestal),
                            (opens, VDD + pedestal - early)]
            else:
                corners += [(reset + 700e-12, settled), (opens, settled - 3e-3)]
        # hold, up to where the next reset starts
        kicked = opens + SLOT + S4
        ends = opens + 3 * SLOT + 100e-12
        corners += [(opens + SLOT, held),
                    (kicked, held + branch),
                    (ends, held + branch + leak * (ends - kicked))]
    return np.array(sorted(corners)).T


def record(residues=None, pedestals=None, releases=None, droops=None, wrong=(), early=15e-3,
           onset=0.5e9, lag=0.0, order=(1, 2, 3, 4), end=END, names=measure.COLUMNS):
    """A settle.dat as wrdata writes it, with the clock and input of the bench and each output's resets.

    residues, pedestals and releases (into the reset slot) are keyed by output name, droops by channel,
    and wrong lists the windows, counted in ns from 0, whose held sample has the wrong sign. Each step
    rises at onset (V/s) for its first 4 ps. Every output, reset slot included, lags the clock by lag, and
    channel c integrates the windows of channel order[c - 1].
    """
    residues = residues or {}
    pedestals = pedestals or {}
    releases = releases or {}
    droops = droops or {}
    edges = np.arange(1, 46) * SLOT

    # clkp, high from 0 and falling at 1 ns
    clock = [(0.0, VDD)]
    for number, edge in enumerate(edges):
        before, after = (VDD, 0.0) if number % 2 == 0 else (0.0, VDD)
        clock += [(edge - EDGE / 2, before), (edge + EDGE / 2, after)]

    # input, changing sign every frame from 12 ns
    stimulus = [(0.0, 0.2)]
    for frame in np.arange(12, 48, 4) * SLOT + INPUT_LAG:
        stimulus += [(frame - EDGE / 2, 0.2 * frame_sign(frame - SLOT)),
                     (frame + EDGE / 2, 0.2 * frame_sign(frame))]

    waveforms = [np.array(clock).T, np.array(stimulus).T]
    for channel in range(1, 5):
        for side in measure.SIDES:
            name = f"out{channel}{side}"
            waveforms.append(output(order[channel - 1], side, residues.get(name, 0.2e-3),
                                    pedestals.get(name, 30e-3), releases.get(name, 800e-12), onset,
                                    droops.get(channel, 0.0), wrong, early, lag))

    # corners of different outputs that coincide are merged on a 1 fs grid
    times = np.concatenate([waveform[0] for waveform in waveforms] + [np.arange(0, END, 100e-12)])
    times = np.unique(np.round(times, 15))
    times = np.append(times[times < end], end)
    columns = [times] + [np.interp(times, *waveform) for waveform in waveforms]
    columns.insert(3, np.full(times.size, VDD))

    return wrdata(names, columns)


def run(tmp_path, text, log=None):
    (tmp_path / "settle.dat").write_text(text)
    if log is not False:
        (tmp_path / "run.log").write_text(log or figures_log({"full_scale_mv": 200.0}))
    return measure.main(["settle", str(tmp_path)])


def counted(tmp_path):
    """Valid samples, rate and first invalid sample of the settle.dat in tmp_path."""
    time, clock, stimulus, _, sides = measure.read_settle(tmp_path / "settle.dat")
    edges = clock_edges(time, clock, measure.WINDOWS + 2, every=True)
    return measure.rate(time, stimulus, sides, edges)


def refused(tmp_path, capsys, text, message, log=None):
    refusal(capsys, run(tmp_path, text, log), "settle", message)


# reset residue

@pytest.mark.parametrize("residue", [0.99e-3, 1.01e-3])
def test_residue_just_past_1_mv_on_both_sides(tmp_path, capsys, residue):
    residues = {f"out{channel}{side}": residue for channel in range(1, 5) for side in "pn"}
    assert run(tmp_path, record(residues)) == 0
    assert printed(capsys)[0]["residue_mv"] == pytest.approx(residue * 1e3, abs=0.005)


@pytest.mark.parametrize("side", ["p", "n"])
def test_residue_just_past_1_mv_on_one_side(tmp_path, capsys, side):
    assert run(tmp_path, record({f"out3{side}": 1.01e-3})) == 0
    figures, comments = printed(capsys)
    assert figures["residue_mv"] == pytest.approx(1.01, abs=0.005)
    assert f"* largest residue on channel 3, out3{side}, at 9.8000 ns" in comments


def test_residues_of_opposite_sign_give_their_difference(tmp_path, capsys):
    assert run(tmp_path, record({"out2p": 0.6e-3, "out2n": -0.6e-3})) == 0
    figures, comments = printed(capsys)
    assert figures["residue_mv"] == pytest.approx(1.2, abs=0.005)
    assert "* largest residue on channel 2, differential, at 8.8000 ns" in comments


def test_pedestal_after_the_instant_does_not_count(tmp_path, capsys):
    pedestals = {f"out{channel}{side}": 40e-3 for channel in range(1, 5) for side in "pn"}
    assert run(tmp_path, record({"out4n": 0.3e-3}, pedestals)) == 0
    assert printed(capsys)[0]["residue_mv"] == pytest.approx(0.3, abs=0.005)


@pytest.mark.parametrize("release", [750e-12, 850e-12])
def test_output_without_a_step_takes_the_instant_of_its_other_side(tmp_path, capsys, release):
    assert run(tmp_path, record({"out2n": 0.5e-3}, {"out2n": 0.0}, {"out2p": release})) == 0
    figures, comments = printed(capsys)
    assert figures["residue_mv"] == pytest.approx(0.5 + (release - 700e-12) * 1e10, abs=0.005)
    where = f"at {8 + release * 1e9:.4f} ns, instant taken from out2p"
    assert f"* largest residue on channel 2, out2n, {where}" in comments


@pytest.mark.parametrize("first, third", [(780e-12, 820e-12), (820e-12, 780e-12)])
def test_channel_without_a_step_takes_the_instant_of_the_nearest_channel(tmp_path, capsys, first, third):
    # channel 2's first reset is nearest channel 3's, and each later one lies as near channel 1's before
    # it as channel 3's after it, so it takes channel 1's
    pedestals = {"out2p": 0.0, "out2n": 0.0}
    releases = {"out1p": first, "out1n": first, "out3p": third, "out3n": third}
    assert run(tmp_path, record({"out2p": 0.2e-3, "out2n": 0.2e-3}, pedestals, releases)) == 0
    figures, comments = printed(capsys)

    # 0.2 mV of residue and 1.2 mV sunk by 820 ps
    assert figures["residue_mv"] == pytest.approx(1.4, abs=0.005)
    if first < third:
        assert ("* largest residue on channel 2, out2p, at 8.8200 ns, "
                "instant taken from channel 3's reset from 9.0000 ns") in comments
    else:
        assert "instant taken from channel 1's reset from" in comments[1]


@pytest.mark.parametrize("first, second", [(740e-12, 800e-12), (800e-12, 740e-12)])
def test_differential_residue_is_read_at_the_earlier_step(tmp_path, capsys, first, second):
    # read at the later step the differential output would hold the other side's 30 mV pedestal
    releases = {"out4p": first, "out4n": second}
    assert run(tmp_path, record({"out4p": 0.3e-3, "out4n": -0.4e-3}, releases=releases)) == 0
    figures, comments = printed(capsys)
    assert figures["residue_mv"] == pytest.approx(0.7, abs=0.005)
    assert "* largest residue on channel 4, differential, at 10.7400 ns" in comments


def test_run_without_any_step_fails(tmp_path, capsys):
    pedestals = {f"out{channel}{side}": 0.0 for channel in range(1, 5) for side in "pn"}
    refused(tmp_path, capsys, record(pedestals=pedestals), "no reset release step in any output of the run")


@pytest.mark.parametrize("first, second", [(0.6e-3, 0.8e-3), (0.8e-3, 0.6e-3)])
def test_larger_residue_of_two_channels_is_reported(tmp_path, capsys, first, second):
    assert run(tmp_path, record({"out1p": first, "out3n": second})) == 0
    figures, comments = printed(capsys)
    assert figures["residue_mv"] == pytest.approx(0.8, abs=0.005)
    where = "channel 1, out1p, at 11.8000 ns" if first > second else "channel 3, out3n, at 9.8000 ns"
    assert f"* largest residue on {where}" in comments


def test_small_pedestal_pulled_below_vdd_before_the_window_opens(tmp_path, capsys):
    pedestals = {f"out{channel}{side}": 20e-3 for channel in range(1, 5) for side in "pn"}
    assert run(tmp_path, record({"out1p": 0.4e-3}, pedestals, early=25e-3)) == 0
    assert printed(capsys)[0]["residue_mv"] == pytest.approx(0.4, abs=0.005)


def test_residue_is_read_before_a_step_that_comes_after_the_clkp_edge(tmp_path, capsys):
    # at the longest lag, the step of channel 3's reset from 9 ns comes 108 ps after the clkp edge at 10 ns
    assert run(tmp_path, record({"out3p": 1.01e-3}, lag=LAG_LONGEST)) == 0
    figures, comments = printed(capsys)
    assert figures["residue_mv"] == pytest.approx(1.01, abs=0.005)
    assert "* largest residue on channel 3, out3p, at 10.1075 ns" in comments


def test_output_without_a_step_is_read_at_a_step_after_the_clkp_edge(tmp_path, capsys):
    # out2n sinks 1.5 mV from 700 ps into its reset to out2p's step at 9.1575 ns, after the edge at 9 ns
    releases = {"out2p": 850e-12}
    assert run(tmp_path, record({"out2n": 0.5e-3}, {"out2n": 0.0}, releases, lag=LAG_LONGEST)) == 0
    figures, comments = printed(capsys)
    assert figures["residue_mv"] == pytest.approx(2.0, abs=0.005)
    assert "* largest residue on channel 2, out2n, at 9.1575 ns, instant taken from out2p" in comments


@pytest.mark.xfail(strict=True, reason="listed miss: a step that starts at under a tenth of its steepest "
                   "rise is taken as settled until it speeds up, so a residue below vdd reads too small")
def test_step_with_a_slow_start(tmp_path, capsys):
    assert run(tmp_path, record({"out1p": 1.1e-3}, onset=0.2e9)) == 0
    assert printed(capsys)[0]["residue_mv"] == pytest.approx(1.1, abs=0.005)


# rate

def test_every_sample_valid_gives_1_gsps(tmp_path, capsys):
    assert run(tmp_path, record()) == 0
    figures, comments = printed(capsys)
    assert figures["rate_gsps"] == pytest.approx(1.0, abs=1e-4)
    assert comments[0] == "* 32 of 32 samples have the sign of the input"


def test_channel_of_wrong_sign_gives_0_75_gsps(tmp_path, capsys):
    assert run(tmp_path, record(wrong=range(9, 48, 4))) == 0
    figures, comments = printed(capsys)
    assert figures["rate_gsps"] == pytest.approx(0.75, abs=1e-4)
    assert comments[0] == ("* 24 of 32 samples have the sign of the input, "
                           "the first that does not is channel 2's from 9.0000 ns")


def test_one_sample_of_wrong_sign_is_just_under_1_gsps(tmp_path, capsys):
    assert run(tmp_path, record(wrong=[39])) == 0
    assert printed(capsys)[0]["rate_gsps"] == pytest.approx(31 / 32, abs=1e-4)


# droop

@pytest.mark.parametrize("droop", [1.99e-3, 2.01e-3])
def test_droop_just_past_2_mv(tmp_path, capsys, droop):
    assert run(tmp_path, record(droops={3: droop})) == 0
    figures, comments = printed(capsys)
    assert figures["droop_mv"] == pytest.approx(droop * 1e3, abs=0.005)
    assert comments[2].startswith("* largest droop on channel 3, in the hold after its window from ")


@pytest.mark.parametrize("second, fourth", [(0.7e-3, 1.3e-3), (1.3e-3, 0.7e-3)])
def test_larger_droop_of_two_channels_is_reported(tmp_path, capsys, second, fourth):
    assert run(tmp_path, record(droops={2: second, 4: fourth})) == 0
    figures, comments = printed(capsys)
    assert figures["droop_mv"] == pytest.approx(1.3, abs=0.005)
    assert f"* largest droop on channel {2 if second > fourth else 4}" in comments[2]


@pytest.mark.parametrize("lag", [0.0, LAG_LONGEST])
def test_branch_node_before_650_ps_is_not_droop(tmp_path, capsys, lag):
    assert run(tmp_path, record(lag=lag)) == 0
    assert printed(capsys)[0]["droop_mv"] == pytest.approx(0.0, abs=1e-4)


# lag and channel order

@pytest.mark.parametrize("lag", [LAG_SHORTEST, LAG_LONGEST])
def test_outputs_lagging_the_clock_give_the_same_figures(tmp_path, capsys, lag):
    case = {"residues": {"out3p": 0.8e-3, "out2n": -0.4e-3}, "droops": {4: 1.3e-3}, "wrong": [21]}
    assert run(tmp_path, record(**case)) == 0
    expected = printed(capsys)[0]
    assert expected == pytest.approx({"rate_gsps": 31 / 32, "residue_mv": 0.8, "droop_mv": 1.3}, abs=1e-4)

    assert run(tmp_path, record(**case, lag=lag)) == 0
    assert printed(capsys)[0] == pytest.approx(expected, abs=1e-4)


# the divider started two slots off, as in review case R1, so every read falls in its output's reset
# and no reset is where it is sought
@pytest.mark.parametrize("lag", [LAG_SHORTEST, LAG_LONGEST])
def test_channels_two_slots_off_fail(tmp_path, capsys, lag):
    refused(tmp_path, capsys, record(lag=lag, order=(3, 4, 1, 2)), "no reset release step in any output")
    assert counted(tmp_path)[:2] == (0, 0.0)


@pytest.mark.parametrize("lag", [LAG_SHORTEST, LAG_LONGEST])
def test_channels_one_slot_late_fail_the_rate(tmp_path, capsys, lag):
    # one slot off, the fft and mismatch reads land in a neighbouring window's hold and their figures
    # stay right, so the order is caught here, by samples of the wrong sign
    assert run(tmp_path, record(lag=lag, order=(4, 1, 2, 3))) == 0
    figures, comments = printed(capsys)
    assert figures["rate_gsps"] == pytest.approx(25 / 32, abs=1e-4)
    assert "the first that does not is channel 1's from 12.0000 ns" in comments[0]


@pytest.mark.parametrize("lag", [LAG_SHORTEST, LAG_LONGEST])
def test_channels_one_slot_early_fail(tmp_path, capsys, lag):
    refused(tmp_path, capsys, record(lag=lag, order=(2, 3, 4, 1)), "no reset release step in any output")


# stimulus

FULL_SCALE = "the settle bench's input is +200 and -200 mV differential"


@pytest.mark.parametrize("share", [-0.5e-6, 0.5e-6])
def test_full_scale_just_inside_the_printed_tolerance_passes(tmp_path, share):
    assert run(tmp_path, record(), figures_log({"full_scale_mv": 200 * (1 + share)})) == 0


@pytest.mark.parametrize("share", [-2e-6, 2e-6])
def test_full_scale_just_past_the_printed_tolerance_fails(tmp_path, capsys, share):
    refused(tmp_path, capsys, record(), f"full_scale_mv = {200 * (1 + share):.7g} mV, {FULL_SCALE}",
            figures_log({"full_scale_mv": 200 * (1 + share)}))


@pytest.mark.parametrize("factor", [0.991, 1.009])
def test_input_column_just_inside_1_pct_of_full_scale_passes(tmp_path, factor):
    assert run(tmp_path, scaled(record(), "input", factor)) == 0


@pytest.mark.parametrize("factor", [0.989, 1.011])
def test_input_column_just_past_1_pct_of_full_scale_fails(tmp_path, capsys, factor):
    refused(tmp_path, capsys, scaled(record(), "input", factor),
            f"the input column is {200 * factor:.4f} mV in the window from 8.0000 ns, where full_scale_mv is 200 mV")


def test_input_column_at_a_tenth_of_the_printed_full_scale_fails(tmp_path, capsys):
    refused(tmp_path, capsys, scaled(record(), "input", 0.1), "the input column is 20.0000 mV")


@pytest.mark.parametrize("first", [1.0, -1.0])
def test_frame_that_keeps_the_sign_of_the_one_before_fails(tmp_path, capsys, first):
    # the frame from 20 ns takes the sign of the one from 16 ns, whichever sign the run starts with
    def change(time, value):
        return first * (abs(value) if 20.3e-9 < time < 24.2e-9 else value)
    refused(tmp_path, capsys, changed(record(), "input", change),
            f"the input column is {first * 200:.4f} mV in the window from 20.0000 ns, where the settle bench's "
            f"input changes sign from frame to frame and is {-first * 200:+g} mV")


def test_input_of_the_other_sign_throughout_passes(tmp_path, capsys):
    assert run(tmp_path, scaled(record(), "input", -1.0)) == 0
    assert printed(capsys)[0]["rate_gsps"] == pytest.approx(0.0, abs=1e-4)


def test_missing_full_scale_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(), "prints no full_scale_mv", figures_log({}))


def test_garbled_full_scale_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(), "full_scale_mv = 2OO is not a number", figures_log({"full_scale_mv": "2OO"}))


def test_missing_run_log_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(), "run.log is missing", log=False)


# record

@pytest.mark.parametrize("end", [41.1e-9, 41.24e-9])
def test_s2_last_read_too_close_to_the_end_fails(tmp_path, capsys, end):
    refused(tmp_path, capsys, record(end=end), "the last read at 41.0000 ns is less than 0.25 ns")


def test_run_that_ends_before_the_last_hold_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(end=41.26e-9), "short record, the hold after window 31")


def test_short_record_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(end=30e-9),
            "short record, 23 clock crossings from 8 ns where 34 are needed")


def test_missing_file_fails(tmp_path, capsys):
    assert measure.main(["settle", str(tmp_path)]) == 1
    assert "settle.dat is missing" in capsys.readouterr().err


def test_empty_file_fails(tmp_path, capsys):
    refused(tmp_path, capsys, "", "settle.dat is empty")


def test_missing_column_fails(tmp_path, capsys):
    names = measure.COLUMNS[:-1] + ("v(out4m)",)
    refused(tmp_path, capsys, record(names=names), "settle.dat has no column v(out4n)")


def test_garbled_number_fails(tmp_path, capsys):
    lines = record().splitlines()
    fields = lines[300].split()
    fields[6] = "1.7-3"
    lines[300] = " ".join(fields)
    refused(tmp_path, capsys, "\n".join(lines) + "\n", "settle.dat line 301: 1.7-3 is not a number")


def test_step_released_while_the_reset_still_settles():
    # a short reset: 300 mV settling with 78 ps from 100 ps, released at 350 ps by a 40 mV step
    time = np.arange(0, 1000e-12, 5e-12)
    settling = np.where(time < 100e-12, -0.3, -0.3 * np.exp(-(time - 100e-12) / 78e-12))
    step = 0.04 * np.clip((time - 350e-12) / 25e-12, 0, 1)
    excess = settling + step
    instant = measure.release(time, excess, 0.0, 1000e-12)
    assert instant == pytest.approx(350e-12, abs=5e-12)
    assert np.interp(instant, time, excess) == pytest.approx(-0.3 * np.exp(-250 / 78), abs=0.6e-3)
