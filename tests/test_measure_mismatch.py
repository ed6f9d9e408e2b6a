import numpy as np
import pytest

from kulmo.measure import mismatch as measure
from kulmo.measure.record import LAG_LONGEST, LAG_SHORTEST
from tests.records import changed, figures_log, printed, refusal, scaled, wrdata

VDD = 1.8
SLOT = 1e-9
EDGE = 50e-12
STEP = 12.5e-9
END = 19.5e-9
LEVEL = 0.1
GAIN = 0.82

STEPS = {"step_high_mv": 100.0, "step_low_mv": -100.0}


def held(channel, gains, offsets, opens, steps):
    """Differential output held after the window that opens at this instant, from the input at its middle."""
    middle = opens + SLOT / 2
    level = LEVEL * (-1.0) ** sum(middle > step for step in steps)
    return gains[channel - 1] * (level + offsets[channel - 1])


def record(gains=(GAIN,) * 4, offsets=(0.0,) * 4, steps=(STEP,), replaced=None, lag=0.0, order=(1, 2, 3, 4),
           end=END, names=measure.COLUMNS):
    """A mismatch.dat as wrdata writes it, each channel reset in the slot before its window and held after it.

    offsets are referred to the input, and replaced maps the clkp edge that launches a window, in ns, to
    what is held after that window instead. Every window opens lag after its clkp edge, and channel c
    integrates the windows of channel order[c - 1].
    """
    replaced = replaced or {}
    edges = np.arange(1, 22) * SLOT

    # clkp, high from 0 and falling at 1 ns
    clock = [(0.0, VDD)]
    for number, edge in enumerate(edges):
        before, after = (VDD, 0.0) if number % 2 == 0 else (0.0, VDD)
        clock += [(edge - EDGE / 2, before), (edge + EDGE / 2, after)]

    stimulus = [(0.0, LEVEL)]
    for number, step in enumerate(steps):
        stimulus += [(step - EDGE / 2, LEVEL * (-1.0) ** number),
                     (step + EDGE / 2, LEVEL * (-1.0) ** (number + 1))]

    waveforms = [np.array(clock).T, np.array(stimulus).T]
    for channel in range(1, 5):
        corners = [(0.0, 0.0)]
        for launch in np.arange(order[channel - 1] - 1, 21, 4) * SLOT:
            opens = launch + lag
            value = held(channel, gains, offsets, opens, steps)
            value = replaced.get(round(launch * 1e9), value)
            if launch > 0:
                corners += [(opens - 900e-12, corners[-1][1]), (opens - 700e-12, 0.0)]
            corners += [(opens, 0.0), (opens + SLOT, value)]
        waveforms.append(np.array(corners).T)

    times = np.concatenate([waveform[0] for waveform in waveforms] + [np.arange(0, END, 100e-12)])
    times = np.unique(np.round(times, 15))
    times = np.append(times[times < end], end)
    columns = [times] + [np.interp(times, *waveform) for waveform in waveforms]

    return wrdata(names, columns)


def run_log(changes=None):
    return figures_log({**STEPS, **(changes or {})})


def run(tmp_path, text, log=None):
    (tmp_path / "mismatch.dat").write_text(text)
    if log is not False:
        (tmp_path / "run.log").write_text(log or run_log())
    return measure.main(["mismatch", str(tmp_path)])


def refused(tmp_path, capsys, text, message, log=None):
    refusal(capsys, run(tmp_path, text, log), "mismatch", message)


# gain and offset

def test_matched_channels(tmp_path, capsys):
    assert run(tmp_path, record()) == 0
    figures, comments = printed(capsys)
    assert comments[0] == "* input step at 12.5000 ns"
    for channel in range(1, 5):
        assert figures[f"ch{channel}_gain"] == pytest.approx(GAIN, abs=1e-6)
        assert figures[f"ch{channel}_offset_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["gain_mismatch_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["offset_mismatch_mv"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("spread", [2.99, 3.01])
@pytest.mark.parametrize("largest, smallest", [(2, 3), (3, 2)])
def test_gain_mismatch_just_past_3_pct(tmp_path, capsys, spread, largest, smallest):
    gains = [GAIN] * 4
    gains[largest - 1] = GAIN * (1 + spread / 200)
    gains[smallest - 1] = GAIN * (1 - spread / 200)
    assert run(tmp_path, record(gains=gains, offsets=(2e-3, -1e-3, 0.5e-3, 0.0))) == 0
    figures, comments = printed(capsys)
    assert figures["gain_mismatch_pct"] == pytest.approx(spread, abs=1e-3)
    assert figures[f"ch{largest}_gain"] == pytest.approx(gains[largest - 1], abs=1e-6)
    assert figures["ch1_offset_mv"] == pytest.approx(2.0, abs=1e-3)
    assert comments[1] == f"* largest gain on channel {largest}, smallest on channel {smallest}"


@pytest.mark.parametrize("spread", [9.99e-3, 10.01e-3])
@pytest.mark.parametrize("largest, smallest", [(1, 4), (4, 1)])
def test_offset_mismatch_just_past_10_mv(tmp_path, capsys, spread, largest, smallest):
    offsets = [1e-3] * 4
    offsets[largest - 1] = spread / 2
    offsets[smallest - 1] = -spread / 2
    gains = (GAIN * 1.01, GAIN, GAIN * 0.99, GAIN)
    assert run(tmp_path, record(gains=gains, offsets=offsets)) == 0
    figures = printed(capsys)[0]
    assert figures["offset_mismatch_mv"] == pytest.approx(spread * 1e3, abs=1e-3)
    assert figures[f"ch{largest}_offset_mv"] == pytest.approx(spread * 1e3 / 2, abs=1e-3)
    assert figures[f"ch{smallest}_offset_mv"] == pytest.approx(-spread * 1e3 / 2, abs=1e-3)


def test_dead_channel_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(gains=(GAIN, 0.0, GAIN, GAIN)),
            "channel 2 has a gain of 0.000000, so its offset cannot be referred to the input")


# windows read

def test_window_at_the_step_is_not_read(tmp_path, capsys):
    # channel 1's window from 12 ns holds 5 % less than the one from 16 ns, which alone is read
    assert run(tmp_path, record(replaced={12: -0.95 * GAIN * LEVEL})) == 0
    assert printed(capsys)[0]["ch1_gain"] == pytest.approx(GAIN, abs=1e-6)


def test_window_opening_within_a_slot_after_the_step_is_not_read(tmp_path, capsys):
    # on frontend4 channel 2's window from 13 ns opens 0.72 to 0.81 ns after the step, less than GAP, so
    # the one from 17 ns is read
    assert run(tmp_path, record(replaced={13: -0.95 * GAIN * LEVEL})) == 0
    assert printed(capsys)[0]["ch2_gain"] == pytest.approx(GAIN, abs=1e-6)


def test_run_that_ends_before_channel_1_is_read_again_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(replaced={12: -0.95 * GAIN * LEVEL}, end=17.5e-9),
            "channel 1 has no window that opens 1 ns or more after the input step at 12.5000 ns "
            "and is read within the run")


def test_step_too_early_for_a_sample_before_it_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(steps=(10.5e-9,)),
            "channel 3 has no window that closes before the input step at 10.5000 ns")


@pytest.mark.parametrize("end", [19.1e-9, 19.24e-9])
def test_s2_last_read_too_close_to_the_end_fails(tmp_path, capsys, end):
    refused(tmp_path, capsys, record(end=end), "the last read at 19.0000 ns is less than 0.25 ns")


def test_s2_run_ending_just_over_a_quarter_slot_after_the_last_read_passes(tmp_path):
    assert run(tmp_path, record(end=19.26e-9)) == 0


# lag and channel order

@pytest.mark.parametrize("lag", [LAG_SHORTEST, LAG_LONGEST])
def test_outputs_lagging_the_clock_give_the_same_figures(tmp_path, capsys, lag):
    case = {"gains": (GAIN * 1.01, GAIN, GAIN * 0.99, GAIN), "offsets": (2e-3, -1e-3, 0.5e-3, 0.0)}
    assert run(tmp_path, record(**case)) == 0
    expected = printed(capsys)[0]
    assert expected["gain_mismatch_pct"] == pytest.approx(2.0, abs=1e-4)
    assert expected["offset_mismatch_mv"] == pytest.approx(3.0, abs=1e-4)

    assert run(tmp_path, record(**case, lag=lag)) == 0
    assert printed(capsys)[0] == pytest.approx(expected, abs=1e-6)


# the divider started two slots off, as in review case R1, so every read falls in its output's reset
@pytest.mark.parametrize("lag", [LAG_SHORTEST, LAG_LONGEST])
def test_channels_two_slots_off_fail(tmp_path, capsys, lag):
    refused(tmp_path, capsys, record(lag=lag, order=(3, 4, 1, 2)), "channel 1 has a gain of 0.000000")


# stimulus

DEFINITION = "the mismatch bench's input steps from +100 mV to -100 mV differential"


@pytest.mark.parametrize("name", list(STEPS))
@pytest.mark.parametrize("share", [-0.5e-6, 0.5e-6])
def test_step_levels_just_inside_the_printed_tolerance_pass(tmp_path, name, share):
    assert run(tmp_path, record(), run_log({name: STEPS[name] * (1 + share)})) == 0


@pytest.mark.parametrize("name", list(STEPS))
@pytest.mark.parametrize("share", [-2e-6, 2e-6])
def test_step_levels_just_past_the_printed_tolerance_fail(tmp_path, capsys, name, share):
    value = STEPS[name] * (1 + share)
    refused(tmp_path, capsys, record(), f"{name} = {value:.7g} mV, {DEFINITION}", run_log({name: value}))


def test_steps_in_the_other_order_fail(tmp_path, capsys):
    refused(tmp_path, capsys, record(), f"step_high_mv = -100 mV, {DEFINITION}",
            run_log({"step_high_mv": -100.0, "step_low_mv": 100.0}))


def before_step(factor):
    return lambda time, value: value * factor if time < STEP else value


def after_step(factor):
    return lambda time, value: value * factor if time > STEP else value


@pytest.mark.parametrize("side", [before_step, after_step])
@pytest.mark.parametrize("factor", [0.991, 1.009])
def test_input_column_just_inside_1_pct_of_a_printed_level_passes(tmp_path, side, factor):
    assert run(tmp_path, changed(record(), "input", side(factor))) == 0


@pytest.mark.parametrize("side, name, level, opened", [(before_step, "step_high_mv", 100, "8.0000"),
                                                       (after_step, "step_low_mv", -100, "16.0000")])
@pytest.mark.parametrize("factor", [0.989, 1.011])
def test_input_column_just_past_1_pct_of_a_printed_level_fails(tmp_path, capsys, side, name, level, opened, factor):
    refused(tmp_path, capsys, changed(record(), "input", side(factor)),
            f"the input column is {level * factor:.4f} mV in channel 1's window from {opened} ns, where {name} "
            f"is {level} mV, within 1 %")


def test_input_column_at_half_scale_is_refused_not_used(tmp_path, capsys):
    refused(tmp_path, capsys, scaled(record(), "input", 0.5), "the input column is 50.0000 mV")


def test_channel_gain_is_referred_to_the_input_column(tmp_path, capsys):
    # 0.9 % above the printed levels passes and lowers every gain by as much
    assert run(tmp_path, scaled(record(), "input", 1.009)) == 0
    assert printed(capsys)[0]["ch3_gain"] == pytest.approx(GAIN / 1.009, abs=1e-6)


@pytest.mark.parametrize("name", list(STEPS))
def test_missing_step_level_fails(tmp_path, capsys, name):
    refused(tmp_path, capsys, record(), f"prints no {name}", run_log({name: None}))


def test_missing_run_log_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(), "run.log is missing", False)


# input and file

def test_input_without_a_step_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(steps=()), "the input has no step")


def test_input_with_two_steps_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(steps=(12.5e-9, 15.5e-9)),
            "the input steps 2 times, at 12.5000, 15.5000 ns")


def test_missing_file_fails(tmp_path, capsys):
    assert measure.main(["mismatch", str(tmp_path)]) == 1
    assert "mismatch.dat is missing" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(names=("time", "v(clkp)", "vin", "d1", "d2", "d3", "d4")),
            "mismatch.dat has no column input")


@pytest.mark.parametrize("replacement, message", [("0.1O", "0.1O is not a number"),
                                                  ("nan", "nan is NaN or infinite")])
def test_garbled_number_fails(tmp_path, capsys, replacement, message):
    lines = record().splitlines()
    fields = lines[120].split()
    fields[2] = replacement
    lines[120] = " ".join(fields)
    refused(tmp_path, capsys, "\n".join(lines) + "\n", f"mismatch.dat line 121: {message}")
