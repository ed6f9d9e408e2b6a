import importlib.util
import re
from pathlib import Path

import pytest

from kulmo.catalogue import PAIRS
from kulmo.measure import pair as measure

ROOT = Path(__file__).parents[1]


def log(values):
    """A run.log as ngspice prints it, one line a node."""
    lines = ["No. of Data Rows : 1"]
    for cell, nodes in values.items():
        for node, value in nodes.items():
            lines.append(f"{cell}_{node}_ff = {value}")
    return "\n".join(lines) + "\n"


def even(value=10.0):
    return {node: value for node in measure.NODES}


FIRST = list(PAIRS)[0]


def catalogue(first):
    """Every pair cell of the catalogue at even sides, and the first one at these values."""
    values = {cell: even() for cell in PAIRS}
    values[FIRST] = first
    return values


def run(tmp_path, values):
    (tmp_path / "run.log").write_text(values if isinstance(values, str) else log(values))
    return measure.main(["pair", str(tmp_path)])


def printed(capsys):
    return [float(value) for value in re.findall(r"^cap_skew_pct = (\S+)$", capsys.readouterr().out, re.M)]


def test_just_past_the_limit(tmp_path, capsys):
    # 10.305 fF against 10.0 fF is 3.004 % of their mean
    assert run(tmp_path, catalogue({"da": 10.305, "db": 10.0, "ga": 5.0, "gb": 5.0})) == 0
    skew = printed(capsys)[0]
    assert skew == pytest.approx(3.0042, abs=1e-4) and skew > 3.0


def test_just_inside_the_limit(tmp_path, capsys):
    assert run(tmp_path, catalogue({"da": 10.0, "db": 10.0, "ga": 5.0, "gb": 5.1515})) == 0
    assert printed(capsys)[0] < 3.0


@pytest.mark.parametrize("order", [(10.0, 10.5), (10.5, 10.0)])
def test_either_side_larger_gives_the_same_skew(tmp_path, capsys, order):
    assert run(tmp_path, catalogue({"da": order[0], "db": order[1], "ga": 5.0, "gb": 5.0})) == 0
    assert printed(capsys)[0] == pytest.approx(0.5 / 10.25 * 100, abs=1e-4)


@pytest.mark.parametrize("drain, gate", [((10.0, 10.1), (10.0, 10.2)), ((10.0, 10.2), (10.0, 10.1))])
def test_worst_of_drain_and_gate_in_both_orders(tmp_path, capsys, drain, gate):
    values = catalogue({"da": drain[0], "db": drain[1], "ga": gate[0], "gb": gate[1]})
    assert run(tmp_path, values) == 0
    assert printed(capsys)[0] == pytest.approx(0.2 / 10.1 * 100, abs=1e-4)


def test_one_figure_for_each_cell(tmp_path, capsys):
    assert run(tmp_path, {cell: even() for cell in PAIRS}) == 0
    assert printed(capsys) == [0.0] * len(PAIRS)


def test_every_catalogue_cell_must_be_measured(tmp_path, capsys):
    values = {cell: even() for cell in PAIRS}
    values.pop(list(PAIRS)[-1])
    assert run(tmp_path, values) == 1
    assert "no capacitance" in capsys.readouterr().err


@pytest.mark.parametrize("garbled", ["nan", "3.7e+00,0.0e+00", "-3.7", "0", "fF"])
def test_garbled_value_fails(tmp_path, capsys, garbled):
    values = {cell: even() for cell in PAIRS}
    values[list(PAIRS)[0]]["gb"] = garbled
    assert run(tmp_path, values) == 1
    assert printed(capsys) == []


def test_missing_node_fails(tmp_path, capsys):
    values = {cell: even() for cell in PAIRS}
    del values[list(PAIRS)[0]]["da"]
    assert run(tmp_path, values) == 1
    assert "da" in capsys.readouterr().err


def test_value_printed_twice_fails(tmp_path):
    text = log({cell: even() for cell in PAIRS})
    text += f"{list(PAIRS)[0]}_da_ff = 10.0\n"
    assert run(tmp_path, text) == 1


def test_unknown_cell_fails(tmp_path):
    values = {cell: even() for cell in PAIRS}
    values["nokit"] = even()
    assert run(tmp_path, values) == 1


def test_empty_log_fails(tmp_path):
    assert run(tmp_path, "") == 1


def test_missing_log_fails(tmp_path, capsys):
    assert measure.main(["pair", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_folder_from_signoff(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log({cell: even() for cell in PAIRS}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pair"]) == 0


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["pair"]) == 1


def test_committed_deck_is_the_generated_one():
    spec = importlib.util.spec_from_file_location("pair_deck", ROOT / "benches" / "pair_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "benches" / "pair.sp").read_text() == module.deck()


def test_deck_drives_every_node_of_every_pair():
    deck = (ROOT / "benches" / "pair.sp").read_text()
    for cell in PAIRS:
        for node in measure.NODES:
            assert re.search(rf"^v{node}_{cell} {node}_{cell} 0 dc \{{vdd/2\}} ac 1$", deck, re.M)
            assert f"{cell}_{node}_ff" in deck
