import math

import numpy as np
import pytest

from kulmo.measure import MeasureError, hand_noise
from tests.records import wrdata

SLOT = 1e-9
EDGE = 50e-12


def record(noise, end=None, rms=0.3e-3, seed=1):
    """A noise_check.dat whose noisy copy holds the noiseless one's samples plus noise of this rms."""
    random = np.random.default_rng(seed)
    count = hand_noise.WINDOWS + 4
    edges = np.arange(2, 8 + count + 2) * SLOT
    end = end if end is not None else (8 + hand_noise.WINDOWS + 3) * SLOT
    times = np.unique(np.concatenate([edges - EDGE / 2, edges, edges + EDGE / 2, edges + SLOT / 2, [0.0, end]]))
    times = times[times <= end]
    corners = [(0.0, 0.0)]
    for number, edge in enumerate(edges):
        low, high = (0.0, 1.8) if number % 2 == 0 else (1.8, 0.0)
        corners += [(edge - EDGE / 2, low), (edge + EDGE / 2, high)]
    clock = np.interp(times, *np.array(corners).T)
    samples = random.normal(0.0, rms, size=(4, times.size)) if noise else np.zeros((4, times.size))
    clean = np.tile(np.sin(times * 1e9), (4, 1)) * 0.05
    return wrdata(hand_noise.COLUMNS, [times, clock, *(clean + samples), *clean])


def test_floor_is_the_median_above_the_flicker_corner():
    frequency = np.array([1e6, 1e7, 1e8, 3e8, 1e9, 1e10])
    density = np.array([9.0, 5.0, 1.0, 3.0, 2.0, 7.0])
    assert hand_noise.floor(frequency, density) == 2.0
    with pytest.raises(MeasureError, match="no point"):
        hand_noise.floor(np.array([1e6, 2e10]), np.array([1.0, 1.0]))


def test_deck_injects_half_the_differential_density_a_side():
    text = hand_noise.deck_text(1.5e-5, "* phases")
    assert ".param amplitude=1.500000e-05 step=2e-11" in text
    assert "inoisep dpa 0 dc 0 trrandom(2 {step} 0 {amplitude} 0)" in text
    assert "inoisen dna 0 dc 0 trrandom(2 {step} 0 {amplitude} 0)" in text
    assert text.count(" channel4\n") == 4 and text.count(" core4\n") == 1


def test_held_noise_of_a_known_rms(tmp_path):
    (tmp_path / "noise_check.dat").write_text(record(True))
    measured, count = hand_noise.held_noise(tmp_path / "noise_check.dat")
    assert count == hand_noise.WINDOWS
    # 256 samples give the rms within about 4 % at one sigma
    assert measured == pytest.approx(0.3e-3, rel=0.15)


def test_noiseless_copies_give_zero(tmp_path):
    (tmp_path / "noise_check.dat").write_text(record(False))
    assert hand_noise.held_noise(tmp_path / "noise_check.dat")[0] == pytest.approx(0.0, abs=1e-12)


def test_run_ending_at_its_last_read_fails(tmp_path):
    (tmp_path / "noise_check.dat").write_text(record(True, end=(8 + hand_noise.WINDOWS + 1) * SLOT + 0.1e-9))
    with pytest.raises(MeasureError):
        hand_noise.held_noise(tmp_path / "noise_check.dat")


@pytest.mark.parametrize("ratio, status", [(0.749, 1), (0.751, 0), (1.249, 0), (1.251, 1)])
def test_agreement_limit(monkeypatch, capsys, ratio, status):
    monkeypatch.setattr(hand_noise, "compare", lambda noise, check: (["line"], ratio))
    assert hand_noise.main(["hand_noise", "noise", "check"]) == status


def test_missing_inputs_fail(tmp_path, capsys):
    assert hand_noise.main(["hand_noise", str(tmp_path / "noise"), str(tmp_path / "check")]) == 1
    assert "is missing" in capsys.readouterr().err
    assert hand_noise.main(["hand_noise", str(tmp_path)]) == 1
    assert "cross-check's run folder" in capsys.readouterr().err


def test_deck_instances_match_the_ports_of_core4():
    from kulmo.measure.simulate import ROOT, frontend_decks
    from tests.test_core4 import cards, subcircuits

    ports = {name: len(body["ports"]) for name, body in
             subcircuits((ROOT / "blocks" / "frontend4" / "core4.spice").read_text()).items()}
    text = hand_noise.deck_text(1e-9, frontend_decks().PHASES)
    instances = [fields for fields in cards(text) if fields[0].lower().startswith("x")]
    assert {fields[-1] for fields in instances} == {"bias4", "gm4", "demux4", "channel4", "core4"}
    for fields in instances:
        assert len(fields) - 2 == ports[fields[-1]], " ".join(fields)
