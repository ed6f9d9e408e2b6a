import pytest

from kulmo.measure import MeasureError, hand_clock
from kulmo.measure.simulate import ROOT, frontend_decks

BLOCKS = ROOT / "blocks" / "frontend4"
CORE_POWER_MW = 1.255


def netlist():
    return (BLOCKS / "clockgen4.spice").read_text() + (BLOCKS / "core4.spice").read_text()


def hand_mw():
    return sum(row[2] for row in hand_clock.hand_power(hand_clock.subcircuits(netlist()))) * 1e3


def folders(tmp_path, ratio=1.0, frontend=None, core=None, cells=True):
    frontend_folder, core_folder = tmp_path / "frontend", tmp_path / "core"
    frontend_folder.mkdir()
    core_folder.mkdir()
    if frontend is None:
        frontend = f"power_mw = {CORE_POWER_MW + ratio * hand_mw():.10e}\n"
    if core is None:
        core = f"power_mw = {CORE_POWER_MW:.10e}\n"
    (frontend_folder / "run.log").write_text(frontend)
    (core_folder / "run.log").write_text(core)
    if cells:
        (frontend_folder / "cells.spice").write_text(netlist())
    return [str(frontend_folder), str(core_folder)]


def test_device_capacitance_by_hand():
    # nfet_01v8 2 / 0.15 um: Cox = 3.9 e0 / 4.148 nm = 8.3248 mF/m^2 over 2 um x (150 - 2 x 9.879) nm
    # gives 2.1685 fF, and cgso and cgdo add 0.4898 fF each
    terms = hand_clock.device_capacitance("nfet_01v8", 2.0, 0.15)
    assert terms["gate"] == pytest.approx(3.1481e-15, rel=1e-3)
    assert terms["drain"] == pytest.approx(0.4898e-15, rel=1e-3)
    assert terms["source"] == pytest.approx(0.4898e-15, rel=1e-3)


def test_width_on_a_bin_limit():
    assert hand_clock.device_capacitance("nfet_01v8", 0.42, 0.15)["gate"] == pytest.approx(0.6611e-15, rel=1e-3)


def test_reset_line_by_hand():
    # two 60 um reset pfets (76.41 fF of oxide and 6.30 fF of overlap each) and the drains of the
    # 8 um nfet and 32 um pfet that drive the line
    capacitance = hand_clock.net_capacitance(hand_clock.subcircuits(netlist()))
    assert capacitance["rst1b"] == pytest.approx(169.06e-15, rel=2e-3)


def test_every_net_has_an_activity():
    rows = hand_clock.hand_power(hand_clock.subcircuits(netlist()))
    assert {row[0] for row in rows} <= set(hand_clock.ACTIVITY)
    assert [row[2] for row in rows] == sorted((row[2] for row in rows), reverse=True)
    assert rows[0][0] in ("s2", "s2b", "rst1b", "rst2b", "rst3b", "rst4b")


def test_unknown_net_is_refused():
    cells = hand_clock.subcircuits(netlist())
    cells["clockgen4"][1].append("xspare spare s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15".split())
    with pytest.raises(MeasureError, match="the activity table has no spare"):
        hand_clock.net_capacitance(cells)


def test_stale_entry_is_refused(monkeypatch):
    monkeypatch.setitem(hand_clock.ACTIVITY, "xs2.a5", hand_clock.CLOCK)
    with pytest.raises(MeasureError, match="xs2.a5, which clockgen4 lacks"):
        hand_clock.net_capacitance(hand_clock.subcircuits(netlist()))


@pytest.mark.parametrize("old, new, message", [
    ("XD2N line d vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15", "XD2N line d vss vss sky130_fd_pr__nfet_01v8 L=0.15",
     "xs2.xd2n has no w"),
    ("W=24 L=0.15", "W=24u2 L=0.15", "w=24u2 is not a number"),
    ("Xn2 s2 n2 vdd vss inv4", "Xn2 s2 n2 vdd inv4", "xn2 gives 3 nodes to inv4, which has 4"),
    ("Xk2 s2 k2 vdd vss inv1", "Xk2 s2 k2 vdd vss inv2", "xk2: inv2 is neither"),
])
def test_garbled_netlist_fails(old, new, message):
    text = netlist()
    assert old in text
    with pytest.raises(MeasureError, match=message):
        hand_clock.net_capacitance(hand_clock.subcircuits(text.replace(old, new, 1)))


@pytest.mark.parametrize("ratio, inside", [(0.6999, False), (0.7001, True), (1.2999, True), (1.3001, False)])
def test_window_edges(ratio, inside):
    assert hand_clock.within(ratio) is inside


@pytest.mark.parametrize("ratio, status", [(0.69, 1), (0.71, 0), (1.29, 0), (1.31, 1)])
def test_ratio_inside_and_outside(tmp_path, capsys, ratio, status):
    assert hand_clock.main(["hand_clock"] + folders(tmp_path, ratio)) == status
    captured = capsys.readouterr()
    assert f"ratio simulated/hand = {ratio:.4f}" in captured.out
    assert ("outside [0.7, 1.3]" in captured.err) is bool(status)


def test_largest_ten_on_comment_lines(tmp_path, capsys):
    assert hand_clock.main(["hand_clock"] + folders(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("# largest 10 of 89 nets")
    assert all(line.startswith("# ") for line in lines[1:11]) and not lines[11].startswith("#")
    assert lines[1].split()[1] in ("s2", "s2b", "rst1b", "rst2b", "rst3b", "rst4b")


def test_folders_in_the_wrong_order_fail(tmp_path, capsys):
    frontend, core = folders(tmp_path)
    (tmp_path / "core" / "cells.spice").write_text(netlist())
    assert hand_clock.main(["hand_clock", core, frontend]) == 1
    assert "outside" in capsys.readouterr().err


@pytest.mark.parametrize("side", [0, 1])
def test_missing_run_log_fails(tmp_path, capsys, side):
    given = folders(tmp_path)
    (tmp_path / ("frontend", "core")[side] / "run.log").unlink()
    assert hand_clock.main(["hand_clock"] + given) == 1
    assert "run.log is missing" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert hand_clock.main(["hand_clock"] + folders(tmp_path, cells=False)) == 1
    assert "cells.spice is missing" in capsys.readouterr().err


@pytest.mark.parametrize("frontend, core, message", [
    ("supply_a = -1.9e-03\n", None, "prints no power_mw"),
    (None, "", "prints no power_mw"),
    ("power_mw = 3.45.1\n", None, "power_mw = 3.45.1 is not a number"),
    (None, "power_mw = nan\n", "power_mw = nan is not a number"),
    ("power_mw = 3.4\npower_mw = 3.5\n", None, "prints power_mw 2 times"),
])
def test_missing_or_garbled_figure_fails(tmp_path, capsys, frontend, core, message):
    assert hand_clock.main(["hand_clock"] + folders(tmp_path, frontend=frontend, core=core)) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [[], ["one"], ["one", "two", "three"], ["--write", "folder", "one"]])
def test_wrong_arguments_fail(capsys, arguments):
    assert hand_clock.main(["hand_clock"] + arguments) == 1
    assert "hand_clock: give" in capsys.readouterr().err


def test_decks():
    decks = hand_clock.decks()
    core4 = frontend_decks()
    for text in decks.values():
        assert text.splitlines()[1] == "* written by kulmo/measure/hand_clock.py"
        assert "meas tran supply_a avg i(vdd) from=24n to=40n" in text
        assert "vinp vinp 0 {vcm}" in text and "vinn vinn 0 {vcm}" in text
        assert all(f"c{channel}{side} out{channel}{side} 0 50f" in text for channel in range(1, 5) for side in "pn")
    fft = (ROOT / "benches" / "fft.sp").read_text().splitlines()
    frontend = decks["clock_frontend"].splitlines()
    for source in ("vclkp", "vclkn", "vrstb", "iref", ".param slot"):
        assert [line for line in frontend if line.startswith(source + " ")] == \
            [line for line in fft if line.startswith(source + " ")]
    assert core4.IDEAL_TIMING in decks["clock_core"] and core4.PHASES in decks["clock_core"]


def fake_simulate(tmp_path, figures):
    calls = []

    def simulate(name, bench, deck, corners, **options):
        calls.append((bench, deck, corners, options))
        folder = tmp_path / "runs" / bench / "tt_27"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(figures.get(bench, ""))
        return folder.parent

    return simulate, calls


def test_write_runs_both_decks(tmp_path, monkeypatch):
    simulate, calls = fake_simulate(tmp_path, {"clock_frontend": "power_mw = 3.45\n", "clock_core": "power_mw = 1.25\n"})
    monkeypatch.setattr(hand_clock, "simulate", simulate)
    assert hand_clock.main(["hand_clock", "--write", str(tmp_path / "decks")]) == 0
    assert [call[0] for call in calls] == ["clock_frontend", "clock_core"]
    assert all(call[2] == ["tt_27"] and call[1].read_text().startswith("clock power") for call in calls)
    assert calls[0][3] == {"schematic": hand_clock.FRONTEND, "cells": ("core4", "frontend4")}
    assert calls[1][3] == {}


def test_write_fails_on_a_run_without_figure(tmp_path, monkeypatch, capsys):
    simulate, _ = fake_simulate(tmp_path, {"clock_frontend": "power_mw = 3.45\n"})
    monkeypatch.setattr(hand_clock, "simulate", simulate)
    assert hand_clock.main(["hand_clock", "--write", str(tmp_path / "decks")]) == 1
    assert "clock_core/tt_27/run.log prints no power_mw" in capsys.readouterr().err
