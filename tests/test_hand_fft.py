import math
import re

import numpy as np
import pytest

from kulmo.measure import hand_fft
from kulmo.measure.record import integration_capacitance
from tests.test_core4 import ROOT
from tests.test_measure_fft import INDEX, record

GM_MS = 2.8
GMB_MS = 0.54
RS_KOHM = 1.3
BRANCHES_UA = 700.0


def op_log(gm=GM_MS, gmb=GMB_MS, rs=RS_KOHM, branches=BRANCHES_UA, extra=""):
    return (f"gm_ms = {gm}\ngmb_ms = {gmb}\nrs_kohm = {rs}\n"
            f"branches_ua = {branches}\n{extra}")


def cells_text():
    """The netlist of frontend4 as a run folder's cells.spice holds it, with no include lines."""
    block = ROOT / "blocks" / "frontend4"
    text = "\n".join((block / name).read_text() for name in ("core4.spice", "clockgen4.spice", "frontend4.spice"))
    return re.sub(r"^\.include.*$", "", text, flags=re.MULTILINE)


def hand_power_mw():
    return BRANCHES_UA * 1e-3 * hand_fft.SUPPLY + sum(row[2] for row in hand_fft.hand_clock.hand_power(
        hand_fft.hand_clock.subcircuits(cells_text()))) * 1e3


def hand_amplitude():
    return hand_fft.amplitude_hand(hand_fft.stage_transconductance(GM_MS * 1e-3, GMB_MS * 1e-3, RS_KOHM * 1e3))


def folders(tmp_path, amplitude_ratio=1.0, power_ratio=1.0, op=None, power=None):
    op_folder, fft_folder = tmp_path / "op", tmp_path / "fft"
    op_folder.mkdir()
    fft_folder.mkdir()
    (op_folder / "run.log").write_text(op_log() if op is None else op)
    power = hand_power_mw() * power_ratio if power is None else power
    (fft_folder / "run.log").write_text(f"power_mw = {power}\n")
    (fft_folder / "cells.spice").write_text(cells_text())

    amplitude = hand_amplitude() * amplitude_ratio
    samples = amplitude * np.sin(2 * math.pi * 63 * INDEX / 128 + 0.3)
    samples += amplitude * 1e-3 * np.sin(2 * math.pi * 189 * INDEX / 128)
    (fft_folder / "fft.dat").write_text(record(samples))
    return [str(op_folder), str(fft_folder)]


def test_body_effect_lowers_gm_as_in_the_signal_path_figures():
    assert hand_fft.stage_transconductance(3.06e-3, 0.0, 1.3e3) == pytest.approx(1.02e-3, abs=0.005e-3)
    assert hand_fft.stage_transconductance(3.06e-3, 0.53e-3, 1.3e3) == pytest.approx(0.92e-3, abs=0.005e-3)


def test_amplitude_by_hand():
    # 1 mS into 1054.7 fF for 1 ns gives 0.9482 V/V, sinc at 492.1875 MHz is 0.6465
    assert integration_capacitance() == pytest.approx(1054.67e-15, rel=1e-5)
    assert hand_fft.amplitude_hand(1e-3) == pytest.approx(0.2 * 0.94816 * 0.64651, rel=1e-4)


@pytest.mark.parametrize("ratio, inside", [(0.8999, False), (0.9001, True), (1.0999, True), (1.1001, False)])
def test_window_edges(ratio, inside):
    assert hand_fft.within(ratio) is inside


def test_matching_run_passes(tmp_path, capsys):
    assert hand_fft.main(["hand_fft"] + folders(tmp_path, 0.95, 1.04)) == 0
    out = capsys.readouterr().out
    assert "ratio measured/hand = 0.9500" in out
    assert "ratio measured/hand = 1.0400" in out


@pytest.mark.parametrize("ratio, inside", [(0.6999, False), (0.7001, True), (1.2999, True), (1.3001, False)])
def test_power_window_edges(ratio, inside):
    assert hand_fft.power_within(ratio) is inside


@pytest.mark.parametrize("amplitude_ratio, power_ratio, message", [
    (1.12, 1.0, "amplitude ratio 1.1200 outside [0.9, 1.1]"),
    (0.5, 1.0, "amplitude ratio 0.5000 outside [0.9, 1.1]"),
    (1.0, 0.68, "power ratio 0.6800 outside [0.7, 1.3]"),
    (1.0, 2.0, "power ratio 2.0000 outside [0.7, 1.3]"),
])
def test_either_ratio_outside_fails(tmp_path, capsys, amplitude_ratio, power_ratio, message):
    assert hand_fft.main(["hand_fft"] + folders(tmp_path, amplitude_ratio, power_ratio)) == 1
    assert message in capsys.readouterr().err


def test_clock_generation_is_about_half_of_the_hand_power():
    clock = hand_power_mw() - BRANCHES_UA * 1e-3 * hand_fft.SUPPLY
    assert 1.5 < clock < 2.1


def test_power_without_the_clock_generation_fails(tmp_path, capsys):
    # the bias branches alone, as core4 on ideal phases drew
    power = BRANCHES_UA * 1e-3 * hand_fft.SUPPLY
    assert hand_fft.main(["hand_fft"] + folders(tmp_path, power=power)) == 1
    assert "power ratio" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    op_folder, fft_folder = folders(tmp_path)
    (tmp_path / "fft" / "cells.spice").unlink()
    assert hand_fft.main(["hand_fft", op_folder, fft_folder]) == 1
    assert "cells.spice is missing" in capsys.readouterr().err


@pytest.mark.parametrize("op, message", [
    (op_log().replace("gmb_ms = 0.54\n", ""), "prints no gmb_ms"),
    (op_log(extra="gm_ms = 2.9\n"), "prints gm_ms 2 times"),
    (op_log(rs="1.3k"), "rs_kohm = 1.3k is not a number"),
])
def test_garbled_op_log_fails(tmp_path, capsys, op, message):
    assert hand_fft.main(["hand_fft"] + folders(tmp_path, op=op)) == 1
    assert message in capsys.readouterr().err


def test_missing_files_fail(tmp_path, capsys):
    op_folder, fft_folder = folders(tmp_path)
    (tmp_path / "fft" / "fft.dat").unlink()
    assert hand_fft.main(["hand_fft", op_folder, fft_folder]) == 1
    assert "fft.dat is missing" in capsys.readouterr().err
    assert hand_fft.main(["hand_fft", str(tmp_path / "nowhere"), fft_folder]) == 1
    assert "run.log is missing" in capsys.readouterr().err
    assert hand_fft.main(["hand_fft", op_folder]) == 1
