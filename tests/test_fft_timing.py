import pytest

from tests.phases import PhaseError, violations
from tests.test_frontend_decks import generator

# the ideal phases of core4 that make hand's runs use
DECK = generator().deck("fft", core4=True)


def changed(old, new):
    assert old in DECK
    return DECK.replace(old, new)


def test_fft_bench_phases_keep_every_margin():
    assert violations(DECK) == []


def test_resets_one_slot_early_are_found():
    early = DECK
    for channel, slot in ((1, "3*slot"), (3, "slot"), (4, "2*slot")):
        early = early.replace(f"rst{channel}b 0 pulse({{vdd}} 0 {{{slot}+rststart}}",
                              f"rst{channel}b 0 pulse({{vdd}} 0 {{{slot}-slot+rststart}}")
    assert early != DECK
    assert any("does not rise in the slot before its window" in line or "no reset" in line
               for line in violations(early))


@pytest.mark.parametrize("old, new, message", [
    ("s4delay=400p", "s4delay=510p", "into the slot"),
    ("rstend=800p", "rstend=880p", "before its window"),
    ("rststart=100p", "rststart=40p", "into its slot"),
    ("overlap=100p", "overlap=-100p", "before s2"),
])
def test_each_margin_just_past_its_limit_is_found(old, new, message):
    assert any(message in line for line in violations(changed(old, new)))


@pytest.mark.parametrize("old, new", [("s4delay=400p", "s4delay=490p"), ("rstend=800p", "rstend=850p")])
def test_margins_just_inside_their_limits_pass(old, new):
    assert violations(changed(old, new)) == []


@pytest.mark.parametrize("rstend, found", [("rstend=680p", False), ("rstend=670p", True)])
def test_reset_ending_just_past_250_ps_after_its_s4_edge(rstend, found):
    # s4 rises at 450 ps and the reset gate's rise is centred 25 ps after rstend
    late = changed("s4delay=400p", "s4delay=450p").replace("rstend=800p", rstend)
    assert any("after s4" in line for line in violations(late)) is found


def test_missing_phase_source_fails():
    with pytest.raises(PhaseError, match="rst3b"):
        violations(changed("vr3 rst3b 0 pulse", "vr3 rst3x 0 pulse"))
