"""Waveform records as ngspice's wrdata writes them, and the figures a post script prints."""

import re


def wrdata(names, columns):
    """Text of a wrdata file with wr_vecnames and wr_singlescale, one row a time point."""
    header = "".join(f" {name:<17}" for name in names)
    rows = ["".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    return "\n".join([header] + rows) + "\n"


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
