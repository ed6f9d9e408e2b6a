"""Waveform records as ngspice's wrdata writes them, a run.log of figures, the stimulus figures that a
deck prints and the figures that a post script prints."""

import re

from kulmo.spice import cards, evaluate, parameters


def wrdata(names, columns):
    """Text of a wrdata file with wr_vecnames and wr_singlescale, one row a time point."""
    header = "".join(f" {name:<17}" for name in names)
    rows = ["".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    return "\n".join([header] + rows) + "\n"


def figures_log(figures):
    """Text of a run.log with a line 'name = value' for each figure, left out where the value is None and
    written as it stands where it is a string."""
    lines = ["No. of Data Rows : 1"]
    for name, value in figures.items():
        if value is not None:
            lines.append(f"{name} = {value}" if isinstance(value, str) else f"{name} = {value:.10e}")
    return "\n".join(lines) + "\n"


def changed(text, name, change):
    """A wrdata text with each value of one column replaced by change(time, value)."""
    lines = text.splitlines()
    index = lines[0].split().index(name)
    rows = [line.split() for line in lines[1:]]
    for fields in rows:
        fields[index] = f"{change(float(fields[0]), float(fields[index])): .10e}"
    return "\n".join([lines[0]] + [" ".join(fields) for fields in rows]) + "\n"


def scaled(text, name, factor):
    return changed(text, name, lambda time, value: value * factor)


def deck_figures(text, vdd=1.8):
    """Every .csparam of a deck, evaluated over its .param values as ngspice would before printing them."""
    names = parameters(text, {"vdd": vdd})
    found = {}
    for line in cards(text):
        if line.lower().startswith(".csparam"):
            for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", line[len(".csparam"):]):
                found[name.lower()] = evaluate(expression, names)
    return found


def printed(capsys):
    """Figures and comment lines of a post script's output."""
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}
    return figures, [line for line in out.splitlines() if line.startswith("*")]


def refusal(capsys, status, program, message):
    """Asserts that a post script failed with its name and the message on stderr, and printed nothing."""
    assert status == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"{program}: ") and message in captured.err
