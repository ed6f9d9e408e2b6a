import subprocess
import sys
from pathlib import Path

import pytest

from kulmo.catalogue import PAIRS
from kulmo.measure import hand
from tests.runs import write_case

ROOT = Path(__file__).resolve().parent.parent
LOG_NAME = f"{hand.CELL}_{hand.NET}_ff"

# pair_e's capacitors and its four bench values at tt, typed from the sign-off run of
# commit 297bc6b; the transistors are left out because the hand figure does not read them
PAIR_E_WIRING = """Cw2 b ga 3.65443e-15
Cw4 b s 2.51439e-15
Cw6 da ga 2.19541e-15
Cw9 db ga 1.2499e-16
Cw10 db gb 2.19541e-15
Cw12 ga gb 4.708e-16
Cw13 ga s 7.7079e-16"""
PAIR_E_LOG = """pair_e_da_ff = 1.4608029788e+01
pair_e_db_ff = 1.4608029788e+01
pair_e_ga_ff = 3.6988632849e+01
pair_e_gb_ff = 3.6988632849e+01
"""


def cell_text(*elements, cell=hand.CELL, ports="da db ga gb s b"):
    body = "\n".join(elements)
    return f"* {cell}, extracted by Magic\n.subckt {cell} {ports}\n{body}\n.ends {cell}\n"


def pair_e_cells():
    return cell_text(PAIR_E_WIRING)


@pytest.fixture
def case(tmp_path):
    return write_case(tmp_path / "case", pair_e_cells(), PAIR_E_LOG)


def hand_total_ff():
    return sum(hand.hand_terms(pair_e_cells()).values())


def run(folder):
    return hand.main(["hand", str(folder)])


# the run of commit 297bc6b

def test_run_of_record_is_inside_window(case, capsys):
    assert run(case) == 0
    assert "ratio measured/hand" in capsys.readouterr().out


def test_run_of_record_from_command_line(case):
    result = subprocess.run([sys.executable, "-m", "kulmo.measure.hand", str(case)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    ratio = float(result.stdout.split("ratio measured/hand = ")[1])
    assert hand.within_window(ratio)


# ratio window

@pytest.mark.parametrize("ratio, inside", [
    (hand.RATIO_LOW - 0.001, False),
    (hand.RATIO_LOW, True),
    (hand.RATIO_HIGH, True),
    (hand.RATIO_HIGH + 0.001, False),
])
def test_window_edges(ratio, inside):
    assert hand.within_window(ratio) is inside


@pytest.mark.parametrize("ratio, code", [
    (hand.RATIO_LOW - 0.001, 1),
    (hand.RATIO_LOW + 0.001, 0),
    (hand.RATIO_HIGH - 0.001, 0),
    (hand.RATIO_HIGH + 0.001, 1),
])
def test_command_line_window(tmp_path, capsys, ratio, code):
    measured = ratio * hand_total_ff()
    folder = write_case(tmp_path / "run", pair_e_cells(),
                        f"{LOG_NAME} = {measured!r}\n")
    assert run(folder) == code
    assert ("outside" in capsys.readouterr().err) == bool(code)


# wiring sum

@pytest.mark.parametrize("order", [1, -1])
def test_wiring_counts_net_on_either_terminal(order):
    capacitors = ["Cw0 ga b 1e-15", "Cw1 s ga 2e-15"][::order]
    assert hand.wiring(cell_text(*capacitors), hand.CELL, "ga") == pytest.approx(3e-15)


def test_wiring_skips_other_nets_and_devices():
    text = cell_text("X0 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=0.25",
                     "Cw0 ga b 1e-15", "Cw1 da db 5e-15", "Cw2 gb ga 2e-15", "Cw3 b s 7e-15")
    assert hand.wiring(text, hand.CELL, "ga") == pytest.approx(3e-15)


def test_wiring_of_one_cell_only():
    text = cell_text("Cw0 ga b 4e-15", cell="pair_d") + cell_text("Cw0 ga b 1e-15")
    assert hand.wiring(text, hand.CELL, "ga") == pytest.approx(1e-15)


# refused inputs

def refused(folder, capsys, message):
    assert run(folder) != 0
    assert message in capsys.readouterr().err


def test_missing_folder(tmp_path, capsys):
    refused(tmp_path / "absent", capsys, "is not a folder")


def test_missing_run_log(tmp_path, capsys):
    folder = write_case(tmp_path / "run", cells=pair_e_cells())
    refused(folder, capsys, "run.log is missing")


def test_missing_cells(tmp_path, capsys):
    folder = write_case(tmp_path / "run", log=PAIR_E_LOG)
    refused(folder, capsys, "cells.spice is missing")


def test_run_log_without_gate_value(tmp_path, capsys):
    log = "".join(line + "\n" for line in PAIR_E_LOG.splitlines()
                  if not line.startswith(LOG_NAME))
    folder = write_case(tmp_path / "run", pair_e_cells(), log)
    refused(folder, capsys, f"no {LOG_NAME}")


@pytest.mark.parametrize("value", ["3.69x88e+01", "nan", "", "-3.7e+01"])
def test_garbled_gate_value(tmp_path, capsys, value):
    folder = write_case(tmp_path / "run", pair_e_cells(),
                        f"{LOG_NAME} = {value}\n")
    refused(folder, capsys, LOG_NAME)


def test_garbled_capacitor(tmp_path, capsys):
    folder = write_case(tmp_path / "run", cell_text("Cw0 ga b 1.2.3e-15"),
                        PAIR_E_LOG)
    refused(folder, capsys, "is not a number")


def test_missing_subcircuit(tmp_path, capsys):
    folder = write_case(tmp_path / "run", cell_text("Cw0 ga b 1e-15", cell="pair_d"),
                        PAIR_E_LOG)
    refused(folder, capsys, f"no subcircuit {hand.CELL}")


def test_missing_net(tmp_path, capsys):
    folder = write_case(tmp_path / "run", cell_text("Cw0 da b 1e-15", ports="da db gb s b"),
                        PAIR_E_LOG)
    refused(folder, capsys, f"no port {hand.NET}")


def test_net_without_wiring(tmp_path, capsys):
    folder = write_case(tmp_path / "run", cell_text("Cw0 da b 1e-15"),
                        PAIR_E_LOG)
    refused(folder, capsys, f"no Cw capacitor on {hand.NET}")


def test_constants_follow_the_catalogue():
    params = PAIRS[hand.CELL]
    assert hand.WIDTH == pytest.approx(params["w"] * 1e-6)
    assert hand.LENGTH == pytest.approx(params["l"] * 1e-6)
    assert hand.FINGERS == params["pattern"].count("A") * params["fingers"]
    assert params["device"] == "nfet_01v8"
