import math

import pytest

from kulmo.measure import hand_settle
from kulmo.measure.hand_fft import stage_transconductance
from kulmo.measure.record import integration_capacitance

GM_MS, GMB_MS, RS_KOHM, STANDING_UA, RESET_OHM = 2.8, 0.54, 1.3, 258.0, 71.0


def sizing_log(**changed):
    values = {"gm_ms": GM_MS, "gmb_ms": GMB_MS, "rs_kohm": RS_KOHM, "standing_ua": STANDING_UA,
              "reset_ohm": RESET_OHM, **changed}
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def hand_figures():
    stage = stage_transconductance(GM_MS * 1e-3, GMB_MS * 1e-3, RS_KOHM * 1e3)
    gain = stage * 1e-9 / integration_capacitance()
    residue, _, _ = hand_settle.residue_hand(stage, STANDING_UA * 1e-6, RESET_OHM)
    return gain, residue


def folders(tmp_path, monkeypatch, gain_ratios=(1.0, 1.0, 1.0, 1.0), residue_ratio=1.0, log=None):
    gain, residue = hand_figures()
    channels = {channel: {"gain": gain * ratio, "offset": 0.0} for channel, ratio in enumerate(gain_ratios, 1)}
    monkeypatch.setattr(hand_settle.mismatch, "measure", lambda path: (12e-9, channels))
    monkeypatch.setattr(hand_settle.settle, "measure",
                        lambda path: ((32, 1.0, None), (residue * residue_ratio, 1, "out1n", 11e-9, None),
                                      (0.0, 1, 8e-9)))
    sizing = tmp_path / "sizing"
    sizing.mkdir()
    (sizing / "run.log").write_text(sizing_log() if log is None else log)
    return ["hand_settle", str(sizing), str(tmp_path / "mismatch"), str(tmp_path / "settle")]


def test_residue_by_hand():
    # 258 uA standing and 0.8 mS x 0.1 V on 1054.67 fF for 1 ns, then 200 ps at 71 Ohm
    residue, excursion, on = hand_settle.residue_hand(0.8e-3, 258e-6, 71.0)
    assert on == pytest.approx(200e-12)
    assert excursion == pytest.approx((258e-6 + 80e-6) * 1e-9 / 1054.67e-15, rel=1e-5)
    assert residue == pytest.approx(excursion * math.exp(-200e-12 / (71.0 * 1054.67e-15)), rel=1e-9)


@pytest.mark.parametrize("kind, ratio, inside", [
    ("gain", 0.8999, False), ("gain", 0.9001, True), ("gain", 1.0999, True), ("gain", 1.1001, False),
    ("residue", 0.6666, False), ("residue", 0.6667, True), ("residue", 1.4999, True), ("residue", 1.5001, False),
])
def test_windows(kind, ratio, inside):
    assert hand_settle.within(kind, ratio) is inside


def test_matching_runs_pass(tmp_path, monkeypatch, capsys):
    assert hand_settle.main(folders(tmp_path, monkeypatch, (0.95, 1.0, 1.05, 0.99), 1.2)) == 0
    out = capsys.readouterr().out
    assert "channel 3 gain measured" in out and "ratio measured/hand = 1.0500" in out
    assert "ratio measured/hand = 1.2000" in out


@pytest.mark.parametrize("gain_ratios, residue_ratio", [((1.0, 1.12, 1.0, 1.0), 1.0), ((1.0, 1.0, 1.0, 0.88), 1.0),
                                                        ((1.0,) * 4, 1.6), ((1.0,) * 4, 0.6)])
def test_any_ratio_outside_fails(tmp_path, monkeypatch, capsys, gain_ratios, residue_ratio):
    assert hand_settle.main(folders(tmp_path, monkeypatch, gain_ratios, residue_ratio)) == 1
    assert "outside its window" in capsys.readouterr().err


def test_garbled_sizing_log_fails(tmp_path, monkeypatch, capsys):
    assert hand_settle.main(folders(tmp_path, monkeypatch, log=sizing_log(reset_ohm="71R"))) == 1
    assert "reset_ohm = 71R is not a number" in capsys.readouterr().err


def test_missing_inputs_fail(tmp_path, capsys):
    assert hand_settle.main(["hand_settle", str(tmp_path / "a"), str(tmp_path / "b"), str(tmp_path / "c")]) == 1
    assert "is missing" in capsys.readouterr().err
    assert hand_settle.main(["hand_settle", str(tmp_path)]) == 1
    assert "give the sizing, mismatch and short-reset settle run folders" in capsys.readouterr().err
