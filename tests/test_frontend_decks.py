import importlib.util
import re
from pathlib import Path

import pytest

from kulmo.measure.record import LAG_LONGEST, LAG_SHORTEST
from kulmo.spice import cards, evaluate, parameters
from tests.phases import GATES, violations
from tests.records import deck_figures

BENCHES = Path(__file__).resolve().parent.parent / "benches"
NAMES = ["fft", "settle", "mismatch"]
PORTS = {"vinp", "vinn", "clkp", "clkn", "rstb", "iref", "vdd"}


def generator():
    spec = importlib.util.spec_from_file_location("frontend_deck", BENCHES / "frontend_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sources(text):
    """Node driven by each independent source of a deck, by source name."""
    return {line.split()[0].lower(): line.split()[1].lower() for line in cards(text)[1:]
            if re.match(r"[vi]\w*\s", line, re.IGNORECASE)}


@pytest.mark.parametrize("name", NAMES)
def test_committed_deck_is_the_generated_one(name):
    assert (BENCHES / f"{name}.sp").read_text() == generator().deck(name)


@pytest.mark.parametrize("name", NAMES + ["noise"])
def test_decks_drive_only_the_ports_of_frontend4(name):
    text = (BENCHES / f"{name}.sp").read_text()
    assert "frontend4" in text and "core4" not in text.split("\n", 1)[1].replace("frontend4", "")
    driven = set(sources(text).values())
    assert not driven & set(GATES)
    assert {"clkp", "clkn", "rstb"} <= driven


@pytest.mark.parametrize("name", NAMES)
def test_ideal_phase_decks_of_core4_keep_the_timing_margins(name):
    assert violations(generator().deck(name, core4=True)) == []


def test_short_reset_ends_too_soon_after_its_s4_edge():
    short = generator().deck("settle", core4=True, rstend="400p")
    assert "rstend=400p" in short
    assert any("after s4" in line for line in violations(short))


def test_frontend4_decks_refuse_a_moved_reset():
    with pytest.raises(ValueError):
        generator().deck("settle", rstend="400p")


def test_stated_lag_is_the_middle_of_the_post_scripts_range():
    names = parameters((BENCHES / "settle.sp").read_text(), {"vdd": 1.8})
    assert names["lag"] == pytest.approx((LAG_SHORTEST + LAG_LONGEST) / 2, abs=1e-12)


@pytest.mark.parametrize("name, other", [("fft", "settle"), ("mismatch", "settle")])
def test_settle_releases_rstb_at_another_phase_of_clkp(name, other):
    first = parameters((BENCHES / f"{name}.sp").read_text(), {"vdd": 1.8})["release"]
    second = parameters((BENCHES / f"{other}.sp").read_text(), {"vdd": 1.8})["release"]
    period = 2e-9
    assert first % period < period / 2 < second % period


def test_mismatch_step_lies_half_a_slot_after_a_clkp_edge():
    text = (BENCHES / "mismatch.sp").read_text()
    names = parameters(text, {"vdd": 1.8})
    pwl = re.search(r"vinp vinp 0 pwl\((.*)\)", text).group(1)
    fields = re.findall(r"\{[^}]*\}|\S+", pwl)
    step = (evaluate(fields[2], names) + evaluate(fields[4], names)) / 2
    assert step % names["slot"] == pytest.approx(names["slot"] / 2, abs=1e-15)


def test_settle_frames_keep_ninety_percent_of_every_window_at_one_level():
    names = parameters((BENCHES / "settle.sp").read_text(), {"vdd": 1.8})
    for lag in (LAG_SHORTEST, LAG_LONGEST):
        inside = abs(names["lag"] - lag) + names["edge"] / 2
        assert inside <= 0.1 * names["slot"]


def source(text, name, shape):
    """Values of the shape(...) of one independent source, evaluated over the deck's parameters."""
    names = parameters(text, {"vdd": 1.8})
    line = next(line for line in cards(text)[1:] if line.split()[0].lower() == name)
    inside = re.search(rf"{shape}\s*\((.*)\)", line, re.IGNORECASE).group(1)
    return [evaluate(field, names) for field in re.findall(r"\{[^}]*\}|\S+", inside)]


def printed(name):
    return deck_figures((BENCHES / f"{name}.sp").read_text())


def test_fft_prints_the_tone_that_its_sources_apply():
    text = (BENCHES / "fft.sp").read_text()
    (_, positive, frequency), (_, negative, other) = source(text, "vinp", "sin"), source(text, "vinn", "sin")
    figures = printed("fft")
    assert 2 * (positive - negative) == pytest.approx(figures["input_vpp"], rel=1e-12)
    assert frequency == other == pytest.approx(figures["input_mhz"] * 1e6, rel=1e-12)
    slot = parameters(text, {"vdd": 1.8})["slot"]
    assert figures["input_cycles"] / figures["record_samples"] / slot == pytest.approx(frequency, rel=1e-12)


def test_settle_prints_the_full_scale_that_its_sources_apply():
    text = (BENCHES / "settle.sp").read_text()
    positive, negative = source(text, "vinp", "pulse"), source(text, "vinn", "pulse")
    full_scale = printed("settle")["full_scale_mv"] * 1e-3
    assert positive[0] - negative[0] == pytest.approx(full_scale, rel=1e-12)
    assert positive[1] - negative[1] == pytest.approx(-full_scale, rel=1e-12)


def test_mismatch_prints_the_steps_that_its_sources_apply():
    text = (BENCHES / "mismatch.sp").read_text()
    positive, negative = source(text, "vinp", "pwl"), source(text, "vinn", "pwl")
    figures = printed("mismatch")
    for index in (1, 3):
        assert positive[index] - negative[index] == pytest.approx(figures["step_high_mv"] * 1e-3, rel=1e-12)
    assert positive[5] - negative[5] == pytest.approx(figures["step_low_mv"] * 1e-3, rel=1e-12)


def test_noise_prints_the_drive_and_common_mode_that_its_sources_apply():
    text = (BENCHES / "noise.sp").read_text()
    names = parameters(text, {"vdd": 1.8})
    figures = printed("noise")
    drive = {}
    for line in cards(text):
        fields = line.split()
        if fields[0].lower() in ("vinp", "vinn"):
            assert evaluate(fields[fields.index("dc") + 1], names) == figures["common_mode_v"]
            drive[fields[0].lower()] = evaluate(fields[fields.index("ac") + 1], names)
    assert drive["vinp"] - drive["vinn"] == pytest.approx(figures["ac_drive_v"], rel=1e-12)
    assert figures["dc_step_v"] == pytest.approx(0.01, rel=1e-12)


@pytest.mark.parametrize("name", NAMES)
def test_ideal_phase_decks_print_the_same_stimulus(name):
    assert deck_figures(generator().deck(name, core4=True)) == printed(name)


@pytest.mark.parametrize("name", NAMES + ["noise"])
def test_every_stimulus_figure_is_printed(name):
    text = (BENCHES / f"{name}.sp").read_text()
    control = text[text.index(".control"):]
    listed = {word for line in control.splitlines() if line.startswith("print ") for word in line.split()[1:]}
    assert set(printed(name)) - {"supply", "common_mode_v", "dc_step_v"} <= listed
