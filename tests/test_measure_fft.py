import math
import re

import numpy as np
import pytest

from kulmo.measure import fft as measure
from kulmo.measure.record import LAG_LONGEST, LAG_SHORTEST
from tests.records import figures_log

AMPLITUDE = 0.1
VDD = 1.8
SLOT = 1e-9
EDGE = 50e-12
INDEX = np.arange(measure.SAMPLES)

# an output is reset from 100 ps into the slot before its window, down to 0 by 300 ps
RESET_START = 100e-12
RESET_END = 300e-12

# output offset common to every channel, far above any spur but left out as DC
COMMON = 0.02

# per-channel bins of HD3 and HD5 of 63 cycles in 32 samples
CHANNEL_HD3 = 3
CHANNEL_HD5 = 5

# the deck's stimulus figures
STIMULUS = {"input_vpp": 0.4, "input_cycles": 63, "record_samples": 128, "input_mhz": 492.1875}


def sine(cycles=measure.CYCLES, amplitude=AMPLITUDE, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * INDEX / measure.SAMPLES + phase)


def below(dbc):
    """Amplitude of a sine whose power lies dbc under that of the fundamental."""
    return AMPLITUDE * 10 ** (-dbc / 20)


def hd(order, dbc):
    return sine(order * measure.CYCLES, below(dbc), 0.7)


def half_rate(dbc):
    """Odd/even channel offsets, a tone at fs/2 whose power is the square of the offset."""
    offset = below(dbc) / math.sqrt(2)
    return np.resize([offset, -offset], measure.SAMPLES)


def quarter_rate(dbc):
    """Offsets of channels 1 and 3 in opposite directions, a tone at fs/4."""
    offset = below(dbc)
    return np.resize([offset, 0.0, -offset, 0.0], measure.SAMPLES)


def output(opens, values):
    """Corners of a differential output reset to 0 in the slot before each window, integrated over the window
    and held until its next reset."""
    corners = [(0.0, 0.0)]
    for instant, value in zip(opens, values):
        reset = instant - SLOT
        corners += [(reset + RESET_START, corners[-1][1]), (reset + RESET_END, 0.0),
                    (instant, 0.0), (instant + SLOT, value)]
    reset = opens[-1] + 3 * SLOT
    corners += [(reset + RESET_START, corners[-1][1]), (reset + RESET_END, 0.0)]
    return np.array(corners).T


def record(samples, end=138e-9, shift=0.0, late=0.0, lag=0.0, order=(1, 2, 3, 4), names=measure.COLUMNS,
           tone=(0.4, 492.1875e6)):
    """An fft.dat as wrdata writes it, with the clock and input of the bench and each output reset, integrated
    and held.

    Every clock crossing is moved by shift, and the one at 71 ns by late on top. Each window opens lag after
    the clkp edge that launches it, and output c integrates the windows of channel order[c - 1]. The input is
    a sine of tone's peak-to-peak differential amplitude and frequency, sampled every 10 ps.
    """
    edges = np.arange(1, 142) * SLOT + shift
    edges[71 - 1] += late

    # clkp, high from 0 and falling at 1 ns
    clock = [(0.0, VDD)]
    for number, edge in enumerate(edges):
        before, after = (VDD, 0.0) if number % 2 == 0 else (0.0, VDD)
        clock += [(edge - EDGE / 2, before), (edge + EDGE / 2, after)]
    waveforms = [np.array(clock).T]

    # window k is launched by the edge at 8 + k ns
    opens = edges[7:7 + measure.SAMPLES] + lag
    for channel in order:
        waveforms.append(output(opens[channel - 1::measure.CHANNELS], samples[channel - 1::measure.CHANNELS]))

    times = np.concatenate([waveform[0] for waveform in waveforms] + [edges + SLOT / 2, np.arange(0, end, 10e-12)])
    times = np.unique(np.round(times, 15))
    times = np.append(times[times < end], end)
    columns = [times] + [np.interp(times, *waveform) for waveform in waveforms]
    columns.insert(2, tone[0] / 2 * np.sin(2 * np.pi * tone[1] * times))

    header = "".join(f" {name:<17}" for name in names)
    rows = ["".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    return "\n".join([header] + rows) + "\n"


def edit(text, number, change):
    """The text with its line of this number, counted from 1, passed through change."""
    lines = text.splitlines()
    lines[number - 1:number] = change(lines[number - 1])
    return "\n".join(lines) + "\n"


def field(text, number, index, replacement):
    def change(line):
        fields = line.split()
        fields[index] = replacement
        return [" ".join(fields)]
    return edit(text, number, change)


def run_log(changes=None):
    return figures_log({**STIMULUS, **(changes or {})})


def run(tmp_path, text, log=None):
    (tmp_path / "fft.dat").write_text(text)
    if log is not False:
        (tmp_path / "run.log").write_text(log or run_log())
    return measure.main(["fft", str(tmp_path)])


def printed(capsys):
    out = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}


def refused(tmp_path, capsys, text, message, log=None):
    assert run(tmp_path, text, log) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("fft: ") and message in captured.err


# spurs and figures

@pytest.mark.parametrize("dbc", [39.99, 40.01])
def test_hd3_just_past_the_sfdr_limit(tmp_path, capsys, dbc):
    assert run(tmp_path, record(sine() + hd(3, dbc) + COMMON)) == 0
    figures = printed(capsys)
    assert figures["sfdr_dbc"] == pytest.approx(dbc, abs=1e-3)
    assert figures["spur_bin"] == 61


@pytest.mark.parametrize("tone, tone_bin", [(half_rate, 64), (quarter_rate, 32)])
@pytest.mark.parametrize("tone_dbc, hd3_dbc", [(45.0, 50.0), (50.0, 45.0)])
def test_larger_of_an_offset_tone_and_hd3_is_reported(tmp_path, capsys, tone, tone_bin, tone_dbc, hd3_dbc):
    assert run(tmp_path, record(sine() + tone(tone_dbc) + hd(3, hd3_dbc))) == 0
    figures = printed(capsys)
    assert figures["sfdr_dbc"] == pytest.approx(45.0, abs=1e-3)
    assert figures["spur_bin"] == (tone_bin if tone_dbc < hd3_dbc else 61)


def test_sndr_adds_the_power_of_every_spur(tmp_path, capsys):
    assert run(tmp_path, record(sine() + half_rate(50.0) + hd(3, 45.0) + COMMON)) == 0
    assert printed(capsys)["sndr_db"] == pytest.approx(-10 * math.log10(10 ** -4.5 + 10 ** -5.0), abs=1e-3)


def test_largest_spur_named_in_a_comment(tmp_path, capsys):
    assert run(tmp_path, record(sine() + hd(3, 52.31))) == 0
    assert capsys.readouterr().out.startswith("* largest spur at bin 61, 476.6 MHz, -52.31 dBc\n")


def test_clean_record_gives_the_sine_amplitude_in_every_channel(tmp_path, capsys):
    assert run(tmp_path, record(sine())) == 0
    figures = printed(capsys)
    assert figures["amplitude_mv"] == pytest.approx(100.0, abs=1e-4)
    assert figures["sndr_db"] > 200
    for channel in range(1, 5):
        assert figures[f"ch{channel}_amplitude_mv"] == pytest.approx(100.0, abs=1e-4)
        assert figures[f"ch{channel}_sfdr_dbc"] > 200


def test_offset_of_one_channel_is_seen_only_in_the_interleaved_record(tmp_path, capsys):
    offsets = np.resize([0.0, 0.005, 0.0, 0.0], measure.SAMPLES)
    assert run(tmp_path, record(sine() + offsets)) == 0
    figures = printed(capsys)

    # 5 mV on one channel in four puts 5 mV ** 2 / 8 into bin 32
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / (0.005 ** 2 / 8))
    assert figures["sfdr_dbc"] == pytest.approx(expected, abs=1e-3)
    assert figures["spur_bin"] == 32
    for channel in range(1, 5):
        assert figures[f"ch{channel}_sfdr_dbc"] > 200


@pytest.mark.parametrize("hd3_dbc, hd5_dbc", [(45.0, 50.0), (50.0, 45.0)])
def test_channel_sfdr_of_one_distorted_channel(hd3_dbc, hd5_dbc):
    samples = sine()
    samples[2::4] += hd(3, hd3_dbc)[2::4] + hd(5, hd5_dbc)[2::4]
    channels = measure.channel_figures(samples)
    assert channels[3]["sfdr_dbc"] == pytest.approx(45.0, abs=1e-3)
    for channel in (1, 2, 4):
        assert channels[channel]["sfdr_dbc"] > 200

    bins = measure.power(samples[2::4])
    assert bins[CHANNEL_HD3 if hd3_dbc < hd5_dbc else CHANNEL_HD5] == pytest.approx(below(45.0) ** 2 / 2)


def test_dead_channel_fails(tmp_path, capsys):
    samples = sine()
    samples[1::4] = 0.0
    refused(tmp_path, capsys, record(samples), "channel 2 has no power at its fundamental bin 1")


def test_spectrum_with_nothing_but_the_fundamental_fails():
    bins = np.zeros(17)
    bins[1] = 1.0
    with pytest.raises(measure.MeasureError, match="no power outside its fundamental bin 1"):
        measure.largest_spur(bins, 1, "channel 1")


# clock and read instants

def test_record_on_the_bench_clock_reads_one_slot_after_each_window(tmp_path, capsys):
    samples = sine() + hd(3, 50.0)
    (tmp_path / "fft.dat").write_text(record(samples))
    time, clock, _, outputs = measure.read(tmp_path / "fft.dat")
    read, reads = measure.sample(time, clock, outputs)
    assert reads == pytest.approx(np.arange(10, 138) * 1e-9, abs=1e-15)
    assert read == pytest.approx(samples, abs=1e-12)
    assert run(tmp_path, record(samples)) == 0
    assert len(printed(capsys)) == 12


@pytest.mark.parametrize("shift, first_read", [(-0.9e-12, 10e-9), (-1.1e-12, 12e-9)])
def test_record_starts_at_8_ns_within_a_picosecond(tmp_path, shift, first_read):
    (tmp_path / "fft.dat").write_text(record(sine(), end=140e-9, shift=shift))
    time, clock, _, outputs = measure.read(tmp_path / "fft.dat")
    reads = measure.sample(time, clock, outputs)[1]
    assert reads[0] == pytest.approx(first_read + shift, abs=1e-15)


@pytest.mark.parametrize("lag", [LAG_SHORTEST, LAG_LONGEST])
def test_outputs_lagging_the_clock_give_the_same_figures(tmp_path, capsys, lag):
    samples = sine() + half_rate(45.0) + hd(3, 50.0) + COMMON
    assert run(tmp_path, record(samples)) == 0
    expected = printed(capsys)
    assert expected["sfdr_dbc"] == pytest.approx(45.0, abs=1e-3)

    assert run(tmp_path, record(samples, lag=lag)) == 0
    assert printed(capsys) == pytest.approx(expected, abs=1e-4)


# the divider started two slots off, as in review case R1, so every read falls in its output's reset
@pytest.mark.parametrize("lag", [LAG_SHORTEST, LAG_LONGEST])
def test_channels_two_slots_off_fail(tmp_path, capsys, lag):
    refused(tmp_path, capsys, record(sine(), lag=lag, order=(3, 4, 1, 2)), "not the fundamental's bin 63")


def test_short_record_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(sine(), end=120e-9), "short record")


def test_uneven_clock_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(sine(), late=12e-12), "uneven clock, the slot from 70.0000 ns")


def test_clock_just_inside_the_spacing_limit_passes(tmp_path):
    assert run(tmp_path, record(sine(), late=9e-12)) == 0


@pytest.mark.parametrize("end", [137.1e-9, 137.24e-9])
def test_s2_last_read_too_close_to_the_end_fails(tmp_path, capsys, end):
    refused(tmp_path, capsys, record(sine(), end=end), "the last read at 137.0000 ns is less than 0.25 ns")


def test_s2_run_ending_just_over_a_quarter_slot_after_the_last_read_passes(tmp_path):
    assert run(tmp_path, record(sine(), end=137.26e-9)) == 0


# input

def test_fundamental_away_from_bin_63_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(sine(cycles=61)), "the largest bin is 61, not the fundamental's bin 63")


def test_non_coherent_input_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(sine(cycles=63.05)), "the input is not coherent, bin 62 is only")


def test_tone_in_bin_62_just_past_the_leak_limit_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(sine() + sine(62, below(39.99))), "bin 62 is only 39.99 dB")


def test_tone_in_bin_62_just_inside_the_leak_limit_passes(tmp_path, capsys):
    assert run(tmp_path, record(sine() + sine(62, below(40.01)))) == 0
    assert printed(capsys)["spur_bin"] == 62


# stimulus figures

PEAK_TO_PEAK = "the fft bench's tone is 0.4 V peak to peak differential"


@pytest.mark.parametrize("share", [-0.5e-6, 0.5e-6])
def test_peak_to_peak_just_inside_the_printed_tolerance_passes(tmp_path, share):
    assert run(tmp_path, record(sine()), run_log({"input_vpp": 0.4 * (1 + share)})) == 0


@pytest.mark.parametrize("share", [-2e-6, 2e-6])
def test_peak_to_peak_just_past_the_printed_tolerance_fails(tmp_path, capsys, share):
    refused(tmp_path, capsys, record(sine()), f"input_vpp = {0.4 * (1 + share):.7g} V, {PEAK_TO_PEAK}",
            run_log({"input_vpp": 0.4 * (1 + share)}))


def test_tenth_of_full_scale_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(sine()), f"input_vpp = 0.04 V, {PEAK_TO_PEAK}", run_log({"input_vpp": 0.04}))


@pytest.mark.parametrize("samples", [127, 129])
def test_record_of_another_length_fails(tmp_path, capsys, samples):
    refused(tmp_path, capsys, record(sine()),
            f"record_samples = {samples}, the fft bench's record holds 128 samples",
            run_log({"record_samples": samples}))


@pytest.mark.parametrize("cycles", [62, 64, 62.5])
def test_cycles_not_prime_to_the_record_fail(tmp_path, capsys, cycles):
    refused(tmp_path, capsys, record(sine()), f"input_cycles = {cycles:g} is not a whole number prime to the 128",
            run_log({"input_cycles": cycles, "input_mhz": cycles / 128 * 1e3}))


@pytest.mark.parametrize("cycles", [61, 65])
def test_coherent_tone_of_other_cycles_fails(tmp_path, capsys, cycles):
    refused(tmp_path, capsys, record(sine()),
            f"input_cycles = {cycles}, the fft bench's tone has 63 cycles in the record",
            run_log({"input_cycles": cycles, "input_mhz": cycles / 128 * 1e3}))


@pytest.mark.parametrize("megahertz", [500.0, 1490.0])
def test_tone_at_or_above_half_the_rate_fails(tmp_path, capsys, megahertz):
    refused(tmp_path, capsys, record(sine()),
            f"input_mhz = {megahertz:g} MHz, the fft bench's tone lies below fs/2, 500 MHz for the record's clock",
            run_log({"input_mhz": megahertz}))


@pytest.mark.parametrize("cycles", [63 - 0.9e-3, 63 + 0.9e-3])
def test_frequency_just_inside_coherence_passes(tmp_path, cycles):
    assert run(tmp_path, record(sine()), run_log({"input_mhz": cycles / 128 * 1e3})) == 0


@pytest.mark.parametrize("cycles", [63 - 1.1e-3, 63 + 1.1e-3])
def test_frequency_just_past_coherence_fails(tmp_path, capsys, cycles):
    refused(tmp_path, capsys, record(sine()), f"gives {cycles:.5f} cycles in 128 slots of 1000.000 ps",
            run_log({"input_mhz": cycles / 128 * 1e3}))


@pytest.mark.parametrize("name", list(STIMULUS))
def test_missing_stimulus_figure_fails(tmp_path, capsys, name):
    refused(tmp_path, capsys, record(sine()), f"prints no {name}", run_log({name: None}))


@pytest.mark.parametrize("value", ["0.4x", "nan", "1e999"])
def test_garbled_stimulus_figure_fails(tmp_path, capsys, value):
    refused(tmp_path, capsys, record(sine()), "input_vpp", run_log({"input_vpp": value}))


def test_repeated_stimulus_figure_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(sine()), "prints input_cycles 2 times", run_log() + "input_cycles = 63\n")


def test_missing_run_log_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(sine()), "run.log is missing", False)


# file

def test_missing_file_fails(tmp_path, capsys):
    assert measure.main(["fft", str(tmp_path)]) == 1
    assert "fft.dat is missing" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "\n \n"])
def test_empty_file_fails(tmp_path, capsys, text):
    refused(tmp_path, capsys, text, "fft.dat is empty")


def test_header_without_rows_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(sine()).splitlines()[0] + "\n", "fft.dat has a header but no data")


def test_missing_column_fails(tmp_path, capsys):
    names = ("time", "v(clkp)", "input", "d1", "d2", "d5", "d4")
    refused(tmp_path, capsys, record(sine(), names=names), "fft.dat has no column d3")


def test_record_with_the_clock_column_of_the_old_deck_fails(tmp_path, capsys):
    names = ("time", "v(clk)", "input", "d1", "d2", "d3", "d4")
    refused(tmp_path, capsys, record(sine(), names=names), "fft.dat has no column v(clkp)")


def test_duplicated_column_fails(tmp_path, capsys):
    names = ("time", "v(clkp)", "input", "d1", "d2", "d3", "d2")
    refused(tmp_path, capsys, record(sine(), names=names), "fft.dat names d2 twice")


def test_garbled_number_fails(tmp_path, capsys):
    refused(tmp_path, capsys, field(record(sine()), 200, 3, "7.7e-0x"),
            "fft.dat line 200: 7.7e-0x is not a number")


@pytest.mark.parametrize("change, count", [(lambda line: [line.rsplit(None, 1)[0]], 6),
                                           (lambda line: [line + " 0.0"], 8),
                                           (lambda line: ["", line], 0)])
def test_wrong_field_count_fails(tmp_path, capsys, change, count):
    refused(tmp_path, capsys, edit(record(sine()), 200, change),
            f"fft.dat line 200 has {count} fields where the header names 7")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "1e999"])
def test_nan_or_infinite_value_fails(tmp_path, capsys, value):
    refused(tmp_path, capsys, field(record(sine()), 200, 3, value),
            f"fft.dat line 200: {value} is NaN or infinite")


def test_time_not_increasing_fails(tmp_path, capsys):
    refused(tmp_path, capsys, edit(record(sine()), 200, lambda line: [line, line]),
            "fft.dat line 201: time does not increase")


def test_folder_from_signoff(tmp_path, monkeypatch):
    (tmp_path / "fft.dat").write_text(record(sine()))
    (tmp_path / "run.log").write_text(run_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["fft"]) == 0


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["fft"]) == 1


# input column

@pytest.mark.parametrize("factor", [0.991, 1.009])
def test_input_column_just_inside_1_pct_of_full_scale_passes(tmp_path, factor):
    assert run(tmp_path, record(sine(), tone=(0.4 * factor, 492.1875e6))) == 0


@pytest.mark.parametrize("factor", [0.989, 1.011])
def test_input_column_just_past_1_pct_of_full_scale_fails(tmp_path, capsys, factor):
    refused(tmp_path, capsys, record(sine(), tone=(0.4 * factor, 492.1875e6)),
            f"the input column holds {400 * factor:.4f} mV peak to peak at input_mhz = 492.1875 MHz")


def test_input_column_at_a_tenth_of_full_scale_fails(tmp_path, capsys):
    refused(tmp_path, capsys, record(sine(), tone=(0.04, 492.1875e6)),
            "the input column holds 40.0000 mV peak to peak")


@pytest.mark.parametrize("hertz", [1.4921875e9, 484.375e6])
def test_input_column_at_another_frequency_fails(tmp_path, capsys, hertz):
    # 1.49 GHz folds onto the fundamental's bin in the record and 484.4 MHz is bin 62, one bin off
    refused(tmp_path, capsys, record(sine(), tone=(0.4, hertz)), "the input column holds")


def test_missing_input_column_fails(tmp_path, capsys):
    names = ("time", "v(clkp)", "stimulus", "d1", "d2", "d3", "d4")
    refused(tmp_path, capsys, record(sine(), names=names), "fft.dat has no column input")
