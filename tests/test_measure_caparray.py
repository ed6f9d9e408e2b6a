import importlib.util
import re
from pathlib import Path

import pytest

from kulmo.catalogue import ARRAYS
from kulmo.measure import caparray as measure
from kulmo.primitives.mim import BOTTOM, group_letters, top_ports

ROOT = Path(__file__).parents[1]

FIRST = list(ARRAYS)[0]


def log(values):
    """A run.log as ngspice prints it, one line a group."""
    lines = ["No. of Data Rows : 1"]
    for cell, groups in values.items():
        for letter, value in groups.items():
            lines.append(f"{cell}_{letter}_ff = {value}")
    return "\n".join(lines) + "\n"


def exact(cell, unit=25.0):
    groups = ARRAYS[cell]["groups"]
    return {letter: unit * count for letter, count in zip(group_letters(len(groups)), groups)}


def catalogue(cell=FIRST, caps=None):
    """Every array cell of the catalogue at its drawn shares, and one of them at these values."""
    values = {name: exact(name) for name in ARRAYS}
    if caps is not None:
        values[cell] = dict(zip(group_letters(len(caps)), caps))
    return values


def run(tmp_path, values):
    (tmp_path / "run.log").write_text(values if isinstance(values, str) else log(values))
    return measure.main(["caparray", str(tmp_path)])


def printed(capsys):
    return [float(value) for value in re.findall(r"^ratio_error_pct = (\S+)$", capsys.readouterr().out, re.M)]


def figures(capsys, cell):
    """The errors printed for one cell's groups, in the order of its groups."""
    values = printed(capsys)
    start = sum(len(ARRAYS[name]["groups"]) for name in list(ARRAYS)[:list(ARRAYS).index(cell)])
    return values[start:start + len(ARRAYS[cell]["groups"])]


def test_just_past_the_limit(tmp_path, capsys):
    # 100.501 fF of 200 fF is a share of 0.502505 against 0.5 drawn, 0.501 % over
    assert run(tmp_path, catalogue(caps=(100.501, 99.499))) == 0
    errors = figures(capsys, FIRST)
    assert errors == pytest.approx([0.501, 0.501], abs=1e-4) and min(errors) > 0.5


def test_just_inside_the_limit(tmp_path, capsys):
    assert run(tmp_path, catalogue(caps=(100.499, 99.501))) == 0
    assert figures(capsys, FIRST) == pytest.approx([0.499, 0.499], abs=1e-4)


@pytest.mark.parametrize("caps", [(100.3, 99.7), (99.7, 100.3)])
def test_either_group_larger_gives_the_same_error(tmp_path, capsys, caps):
    assert run(tmp_path, catalogue(caps=caps)) == 0
    assert figures(capsys, FIRST) == pytest.approx([0.3, 0.3], abs=1e-4)


@pytest.mark.parametrize("caps", [(101.0, 100.0, 98.0, 100.0), (98.0, 100.0, 101.0, 100.0)])
def test_each_group_keeps_its_own_error_in_both_orders(tmp_path, capsys, caps):
    # of 399 fF, 98 fF is 392/399 of its drawn quarter, 100 fF 400/399 and 101 fF 404/399
    assert run(tmp_path, catalogue("caparray_b", caps)) == 0
    expected = [abs(4 * cap / 399 - 1) * 100 for cap in caps]
    assert figures(capsys, "caparray_b") == pytest.approx(expected, abs=1e-4)
    assert max(expected) == pytest.approx(700 / 399)


@pytest.mark.parametrize("groups, caps", [((2, 6), (26.0, 74.0)), ((6, 2), (74.0, 26.0))])
def test_drawn_share_is_units_of_the_total(tmp_path, capsys, monkeypatch, groups, caps):
    # 26 fF of 100 fF against 2 of 8 units is 4 % over, 74 fF against 6 of 8 is 1.33 % under
    monkeypatch.setattr(measure, "ARRAYS", {"caparray_u": {"w": 10.0, "l": 10.0, "groups": groups}})
    assert run(tmp_path, {"caparray_u": dict(zip("ab", caps))}) == 0
    out = capsys.readouterr().out
    assert "drawn 25.0000 %" in out and "drawn 75.0000 %" in out
    expected = ["4.0000", "1.3333"] if groups == (2, 6) else ["1.3333", "4.0000"]
    assert re.findall(r"^ratio_error_pct = (\S+)$", out, re.M) == expected


def test_one_figure_for_each_group(tmp_path, capsys):
    assert run(tmp_path, catalogue()) == 0
    assert printed(capsys) == [0.0] * sum(len(params["groups"]) for params in ARRAYS.values())


def test_comments_hold_no_figure(tmp_path, capsys):
    assert run(tmp_path, catalogue(caps=(100.3, 99.7))) == 0
    comments = [line for line in capsys.readouterr().out.splitlines() if line.startswith("* ")]
    assert len(comments) == sum(len(params["groups"]) for params in ARRAYS.values())
    assert not any(re.search(r" = [-+.\d]", line) for line in comments)


def test_every_catalogue_cell_must_be_measured(tmp_path, capsys):
    values = catalogue()
    values.pop(list(ARRAYS)[-1])
    assert run(tmp_path, values) == 1
    assert "no capacitance" in capsys.readouterr().err


@pytest.mark.parametrize("garbled", ["nan", "8.3e+02,0.0e+00", "-830", "0", "0.0e+00", "1e999", "fF", ""])
def test_garbled_value_fails(tmp_path, capsys, garbled):
    values = catalogue()
    values[FIRST]["b"] = garbled
    assert run(tmp_path, values) == 1
    assert printed(capsys) == []


def test_missing_group_fails(tmp_path, capsys):
    values = catalogue()
    del values["caparray_c"]["h"]
    assert run(tmp_path, values) == 1
    assert "group h" in capsys.readouterr().err


def test_value_printed_twice_fails(tmp_path, capsys):
    text = log(catalogue()) + f"{FIRST}_a_ff = 100.0\n"
    assert run(tmp_path, text) == 1
    assert "twice" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["nokit_a", "caparray_d_a", "pair_a_da"])
def test_unknown_cell_fails(tmp_path, capsys, name):
    text = log(catalogue()) + f"{name}_ff = 100.0\n"
    assert run(tmp_path, text) == 1
    assert printed(capsys) == []


@pytest.mark.parametrize("letter", ["c", "aa", "A"])
def test_unknown_group_fails(tmp_path, capsys, letter):
    text = log(catalogue()) + f"{FIRST}_{letter}_ff = 100.0\n"
    assert run(tmp_path, text) == 1
    assert "has no group" in capsys.readouterr().err


def test_empty_log_fails(tmp_path):
    assert run(tmp_path, "") == 1


def test_missing_log_fails(tmp_path, capsys):
    assert measure.main(["caparray", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert measure.main(["caparray", str(tmp_path / "absent")]) == 1
    assert "missing" in capsys.readouterr().err


def test_folder_from_signoff(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(log(catalogue()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["caparray"]) == 0


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["caparray"]) == 1


def test_committed_deck_is_the_generated_one():
    spec = importlib.util.spec_from_file_location("caparray_deck", ROOT / "benches" / "caparray_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "benches" / "caparray.sp").read_text() == module.deck()


def test_deck_drives_every_group_alone():
    deck = (ROOT / "benches" / "caparray.sp").read_text()
    for cell, params in ARRAYS.items():
        ports = top_ports(len(params["groups"]))
        for letter, port in zip(group_letters(len(ports)), ports):
            nets = ["0"] * (len(ports) + 1)
            nets[(ports + [BOTTOM]).index(port)] = f"{port}_{cell}"
            assert re.search(rf"^x{port}_{cell} {' '.join(nets)} {cell}$", deck, re.M)
            assert re.search(rf"^v{port}_{cell} {port}_{cell} 0 dc 0 ac 1$", deck, re.M)
            assert f"let {cell}_{letter}_ff = 1e15 * imag(-i(v{port}_{cell}))" in deck
