import importlib.util
from pathlib import Path

import pytest

from tests.phases import violations

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def generator():
    spec = importlib.util.spec_from_file_location("core4_deck", BENCHES / "core4_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["fft", "settle", "mismatch"])
def test_committed_deck_is_the_generated_one(name):
    assert (BENCHES / f"{name}.sp").read_text() == generator().deck(name)


@pytest.mark.parametrize("name", ["fft", "settle", "mismatch"])
def test_every_deck_keeps_the_timing_margins(name):
    assert violations((BENCHES / f"{name}.sp").read_text()) == []


def test_short_reset_ends_too_soon_after_its_s4_edge():
    short = generator().deck("settle", "400p")
    assert "rstend=400p" in short
    assert any("after s4" in line for line in violations(short))
