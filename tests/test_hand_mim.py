import subprocess
import sys
from pathlib import Path

import pytest

from kulmo.catalogue import ARRAYS
from kulmo.measure import hand_mim
from tests.runs import write_case

ROOT = Path(__file__).resolve().parent.parent
LOG_NAME = f"{hand_mim.CELL}_{hand_mim.GROUP}_ff"

# caparray_a's extracted body and its group A value at tt, typed from a scratch sign-off run of
# the working tree of 2026-12-19
CAPARRAY_A_BODY = """X0 ta bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 tb bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 tb bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 ta bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X15 tb bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X16 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X17 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X18 ta bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X19 ta bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X20 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X21 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X22 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X23 tb bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 bot ta 1.246e-13
Cw1 bot tb 1.246e-13
Cw2 bot untied_substrate 6.68477e-14
Cw3 ta tb 2.58392e-15
Cw4 ta untied_substrate 1.99332e-15
Cw5 tb untied_substrate 1.99332e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m"""
CAPARRAY_A_LOG = """caparray_a_a_ff = 9.5335724000e+02
caparray_a_b_ff = 9.5335724000e+02
"""
SAMPLE_RATIO = 1.0000

# group A by hand, four units of 10.15 x 10.15 um at 2 fF/um^2, and the Cw lines on ta
MIM_FF = 824.18
WIRING_FF = 124.6 + 2.58392 + 1.99332


def cell_text(body=CAPARRAY_A_BODY, cell=hand_mim.CELL, ports="ta tb bot"):
    return f"* {cell}, extracted by Magic\n.subckt {cell} {ports}\n{body}\n.ends {cell}\n"


def edited(old, new):
    assert old in CAPARRAY_A_BODY
    return cell_text(CAPARRAY_A_BODY.replace(old, new))


@pytest.fixture
def case(tmp_path):
    return write_case(tmp_path / "case", cell_text(), CAPARRAY_A_LOG)


def run(folder):
    return hand_mim.main(["hand_mim", str(folder)])


def refused(folder, capsys, message):
    assert run(folder) != 0
    assert message in capsys.readouterr().err


# the scratch run

def test_sample_is_inside_window(case, capsys):
    assert run(case) == 0
    out = capsys.readouterr().out
    ratio = float(out.split("ratio measured/(MIM + wiring) = ")[1].split()[0])
    assert ratio == pytest.approx(SAMPLE_RATIO, abs=1e-4)


def test_sample_from_command_line(case):
    result = subprocess.run([sys.executable, "-m", "kulmo.measure.hand_mim", str(case)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "MIM model: 824.180 fF" in result.stdout
    assert "ratio measured/MIM = 1.1567" in result.stdout


def test_sample_terms_match_paper():
    terms = hand_mim.hand_terms(cell_text())
    assert terms["mim"] == pytest.approx(MIM_FF, abs=1e-3)
    assert terms["wiring"] == pytest.approx(WIRING_FF, abs=1e-3)


# ratio window

@pytest.mark.parametrize("ratio, code", [
    (hand_mim.RATIO_LOW - 0.001, 1),
    (hand_mim.RATIO_LOW + 0.001, 0),
    (hand_mim.RATIO_HIGH - 0.001, 0),
    (hand_mim.RATIO_HIGH + 0.001, 1),
])
def test_window_edges(tmp_path, capsys, ratio, code):
    measured = ratio * (MIM_FF + WIRING_FF)
    folder = write_case(tmp_path / "run", cell_text(), f"{LOG_NAME} = {measured!r}\n")
    assert run(folder) == code
    assert ("outside" in capsys.readouterr().err) == bool(code)


# units of group A

def test_missing_unit(tmp_path, capsys):
    cells = edited("X18 ta bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", "")
    refused(write_case(tmp_path / "run", cells, CAPARRAY_A_LOG), capsys, "3 units on ta, not 4")


def test_extra_unit(tmp_path, capsys):
    cells = edited("X1 bot bot", "X1 ta bot")
    refused(write_case(tmp_path / "run", cells, CAPARRAY_A_LOG), capsys, "5 units on ta, not 4")


@pytest.mark.parametrize("size", ["l=10 w=10.5", "l=9.9 w=10", "w=10", "l=10 w=10 m=2"])
def test_unit_of_wrong_size(tmp_path, capsys, size):
    cells = edited("X19 ta bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
                   f"X19 ta bot sky130_fd_pr__cap_mim_m3_1 {size}")
    refused(write_case(tmp_path / "run", cells, CAPARRAY_A_LOG), capsys, "X19")


def test_top_plate_listed_second(tmp_path, capsys):
    cells = edited("X19 ta bot", "X19 bot ta")
    refused(write_case(tmp_path / "run", cells, CAPARRAY_A_LOG), capsys,
            "has ta as its bottom plate")


def test_units_of_one_cell_only():
    other = cell_text("X0 ta bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10", cell="caparray_z")
    assert hand_mim.units(other + cell_text()) == hand_mim.UNITS


# refused inputs

def test_missing_folder(tmp_path, capsys):
    refused(tmp_path / "absent", capsys, "is not a folder")


def test_missing_cells(tmp_path, capsys):
    refused(write_case(tmp_path / "run", log=CAPARRAY_A_LOG), capsys, "cells.spice is missing")


def test_missing_run_log(tmp_path, capsys):
    refused(write_case(tmp_path / "run", cells=cell_text()), capsys, "run.log is missing")


def test_missing_subcircuit(tmp_path, capsys):
    folder = write_case(tmp_path / "run", cell_text(cell="caparray_b"), CAPARRAY_A_LOG)
    refused(folder, capsys, f"no subcircuit {hand_mim.CELL}")


def test_missing_top_port(tmp_path, capsys):
    folder = write_case(tmp_path / "run", cell_text(ports="tb bot"), CAPARRAY_A_LOG)
    refused(folder, capsys, "has no port ta")


@pytest.mark.parametrize("old, new", [
    ("Cw0 bot ta 1.246e-13", "Cw0 bot ta 1.24.6e-13"),
    ("X0 ta bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X0 ta bot sky130_fd_pr__cap_mim_m3_1 l=10 w=1O"),
])
def test_garbled_cell_number(tmp_path, capsys, old, new):
    refused(write_case(tmp_path / "run", edited(old, new), CAPARRAY_A_LOG), capsys,
            "is not a number")


@pytest.mark.parametrize("value", ["9.53x35724e+02", "nan", "", "-9.5e+02"])
def test_garbled_log_value(tmp_path, capsys, value):
    folder = write_case(tmp_path / "run", cell_text(), f"{LOG_NAME} = {value}\n")
    refused(folder, capsys, LOG_NAME)


def test_missing_log_line(tmp_path, capsys):
    folder = write_case(tmp_path / "run", cell_text(), "caparray_a_b_ff = 9.5335724000e+02\n")
    refused(folder, capsys, f"no {LOG_NAME}")


def test_duplicate_log_line(tmp_path, capsys):
    folder = write_case(tmp_path / "run", cell_text(), CAPARRAY_A_LOG + CAPARRAY_A_LOG)
    refused(folder, capsys, "printed 2 times")


def test_constants_follow_the_catalogue():
    params = ARRAYS[hand_mim.CELL]
    assert hand_mim.WIDTH == params["w"]
    assert hand_mim.LENGTH == params["l"]
    assert hand_mim.UNITS == params["groups"][0]
