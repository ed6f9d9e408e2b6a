import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kulmo.measure import fft, mismatch, noise, settle
from kulmo.spice import cards, evaluate, parameters
from tests import test_measure_fft, test_measure_mismatch, test_measure_noise, test_measure_settle
from tests.records import deck_figures, figures_log, refusal, scaled

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "stimulus"
NAMES = sorted(path.stem for path in CASES.glob("*.toml"))

POST = {"fft": fft, "settle": settle, "mismatch": mismatch, "noise": noise}
RECORD = {"fft": "fft.dat", "settle": "settle.dat", "mismatch": "mismatch.dat", "noise": "noise.dat"}

# the stage's transconductance in the synthetic noise runs, the same at DC and per volt of AC drive
TRANSCONDUCTANCE_MS = test_measure_noise.OPERATING_POINT["gm_stage_ms"]


def load(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def planted(text, replacements):
    """The deck text with each replacement made, refused unless its old text occurs exactly once."""
    for replacement in replacements:
        assert text.count(replacement["old"]) == 1, replacement["old"]
        text = text.replace(replacement["old"], replacement["new"])
    return text


def input_sources(text, pattern):
    """The values, evaluated over the deck's parameters, that pattern's group picks from its vinp and vinn lines."""
    names = parameters(text, {"vdd": 1.8})
    found = {}
    for line in cards(text):
        fields = line.split()
        if fields[0].lower() in ("vinp", "vinn"):
            values = re.findall(r"\{[^}]*\}|\S+", re.search(pattern, line, re.I).group(1))
            found[fields[0].lower()] = [evaluate(value, names) for value in values]
    return found["vinp"], found["vinn"]


def ac_drive(text):
    """Differential AC magnitude that the deck's vinp and vinn apply."""
    (positive,), (negative,) = input_sources(text, r"\bac\s+(\{[^}]*\}|\S+)")
    return positive - negative


def noise_figures(text):
    """What the noise deck prints for a stage of TRANSCONDUCTANCE_MS: its .csparam values, the operating point
    of the synthetic runs, gm_stage_ms from the deck's own expression and the applied drive, and gm_dc_ms,
    which no AC source changes."""
    figures = {**test_measure_noise.OPERATING_POINT, **deck_figures(text)}
    expression = re.search(r"^let gm_stage_ms = (.*)$", text, re.M).group(1)
    current = TRANSCONDUCTANCE_MS * 1e-3 * ac_drive(text)
    figures["gm_stage_ms"] = evaluate(expression.replace("v(sensep) - v(sensen)", "current"),
                                      {"current": current, "ac_drive_v": figures["ac_drive_v"]})
    figures["gm_dc_ms"] = TRANSCONDUCTANCE_MS
    return figures


def fft_tone(text):
    """Differential peak-to-peak amplitude and frequency of the sine that the deck's vinp and vinn apply."""
    positive, negative = input_sources(text, r"sin\s*\((.*)\)")
    assert positive[2] == negative[2]
    return 2 * (positive[1] - negative[1]), positive[2]


def record(bench, change, deck):
    """A synthetic record of the bench that meets its post script, with the case's record plant applied. The fft
    record's input column is the tone of the deck's own sources."""
    if bench == "noise":
        frequency = test_measure_noise.FREQUENCY
        above = change.get("zero_above_hz", np.inf)
        density = np.where(frequency > above, 0.0, test_measure_noise.QUIET)
        return test_measure_noise.table({path: density for path in test_measure_noise.DEVICES})
    text = {"fft": lambda: test_measure_fft.record(test_measure_fft.sine(), tone=fft_tone(deck)),
            "settle": test_measure_settle.record, "mismatch": test_measure_mismatch.record}[bench]()
    return scaled(text, change["column"], change["scale"]) if change else text


def run(folder, bench, deck, change):
    (folder / RECORD[bench]).write_text(record(bench, change, deck))
    figures = noise_figures(deck) if bench == "noise" else deck_figures(deck)
    (folder / "run.log").write_text(figures_log(figures))
    return POST[bench].main([bench, str(folder)])


def test_every_case_of_the_issue_is_present():
    assert set(NAMES) >= {"fft_tenth_of_full_scale", "fft_tone_at_1490_mhz", "mismatch_column_at_half_scale",
                          "noise_density_zero_above_100_mhz", "noise_drive_doubled", "noise_drive_doubled_in_sources",
                          "settle_input_at_tenth_of_full_scale"}


@pytest.mark.parametrize("bench", list(POST))
def test_committed_deck_on_a_clean_record_passes(tmp_path, capsys, bench):
    assert run(tmp_path, bench, (ROOT / "benches" / f"{bench}.sp").read_text(), {}) == 0
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("name", NAMES)
def test_planted_stimulus_fails_the_run(tmp_path, capsys, name):
    case = load(name)
    bench = case["bench"]
    deck = planted((ROOT / "benches" / f"{bench}.sp").read_text(), case.get("deck", []))
    refusal(capsys, run(tmp_path, bench, deck, case.get("record", {})), bench, case["refusal"])
