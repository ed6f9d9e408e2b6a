import math
import os
from pathlib import Path

import pytest

from kulmo.route import lef, plan

CASES = Path(__file__).parent / "cases" / "lef"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# Black's equation with n = 2 and Ea = 0.9 eV, from Tj = 90 C in the LEF to 125 C
BOLTZMANN = 8.617333262e-5
DERATE = math.exp(0.9 / (2 * BOLTZMANN) * (1 / 398.15 - 1 / 363.15))

# the kit's LEF values, in nm, um2 and mA at 90 C
METALS = {
    "met1": ("HORIZONTAL", 140, [(0, 140), (3000, 280)], 0.083, 2.8),
    "met2": ("VERTICAL", 140, [(0, 140), (3000, 280)], 0.0676, 2.8),
    "met3": ("HORIZONTAL", 300, [(0, 300), (3000, 400)], 0.24, 6.8),
}
CUTS = {
    "via": (150, 170, (55, 85), (55, 85), 0.29),
    "via2": (200, 200, (40, 85), (65, 65), 0.48),
}
PINS = [("sense", 1.0, "bottom"), ("sense", 3.0, "top")]


@pytest.fixture(scope="module")
def kit():
    return lef.read()


def test_derating_follows_black():
    assert DERATE == pytest.approx(0.2825, abs=5e-5)
    assert lef.DERATING == pytest.approx(DERATE, rel=1e-9)


def test_kit_lef_is_found_under_pdk_root(kit):
    assert kit.path == Path(os.environ["PDK_ROOT"]) / KIT_LEF


@pytest.mark.parametrize("name", METALS)
def test_kit_metal(kit, name):
    direction, width, spacing, area, current = METALS[name]
    metal = kit.metals[name]
    assert (metal.direction, metal.width, metal.spacing, metal.area) == (direction, width, spacing, area)
    assert metal.current == pytest.approx(current * DERATE, rel=1e-9)


@pytest.mark.parametrize("name", CUTS)
def test_kit_cut(kit, name):
    size, space, below, above, current = CUTS[name]
    cut = kit.cuts[name]
    assert (cut.size, cut.space, cut.below, cut.above) == (size, space, below, above)
    assert cut.current == pytest.approx(current * DERATE, rel=1e-9)
    assert cut.margin == 85
    assert cut.pad == size + 170


def test_kit_cuts_sit_between_their_metals(kit):
    assert kit.between[("met1", "met2")] == "via"
    assert kit.between[("met2", "met3")] == "via2"


def test_hand_made_lef_matches_the_kit(kit):
    small = lef.read(CASES / "good.lef")
    assert small.metals == {name: kit.metals[name] for name in METALS}
    assert small.cuts == {name: kit.cuts[name] for name in CUTS}


# garbled and missing files

def refused(name):
    path = CASES / name
    with pytest.raises(ValueError) as error:
        lef.read(path)
    message = str(error.value)
    assert str(path) in message
    return message


@pytest.mark.parametrize("name, line, reason", [
    pytest.param("width_word.lef", 34, "'0.l4' is not a number", id="width-not-a-number"),
    pytest.param("width_off_grid.lef", 34, "not a whole number of database units", id="width-off-dbu"),
    pytest.param("unclosed_end.lef", 63, "is not closed by ';'", id="unclosed-at-end"),
    pytest.param("spacing_two_lengths.lef", 35, "spacing table", id="two-run-lengths"),
    pytest.param("no_direction.lef", 31, "gives no direction", id="no-direction"),
    pytest.param("current_table.lef", 41, "is not an average current density", id="current-table"),
])
def test_garbled_lef_is_refused_at_its_line(name, line, reason):
    message = refused(name)
    assert f"{CASES / name}:{line}:" in message
    assert reason in message


# statements run on into the next one when their ';' is missing
@pytest.mark.parametrize("name, line", [
    pytest.param("unclosed_area.lef", 17, id="area"),
    pytest.param("unclosed_grid.lef", 7, id="before-a-layer"),
    pytest.param("unclosed_thickness.lef", 40, id="before-a-current"),
])
def test_unclosed_statement_inside_the_file_is_refused(name, line):
    message = refused(name)
    assert f"{CASES / name}:{line}:" in message


def test_missing_lef_is_refused():
    assert "cannot be read" in refused("nokit.lef")


def test_lef_that_is_not_text_is_refused():
    assert "cannot be read" in refused("latin1.lef")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="PDK_ROOT is not set"):
        lef.read()


# current densities the router needs

@pytest.mark.parametrize("name, layers, missing", [
    ("no_current_met2.lef", ("met1", "met2"), "met2"),
    ("no_current_met2.lef", ("met2", "met3"), "met2"),
    ("no_current_via.lef", ("met1", "met2"), "via"),
])
def test_missing_current_density_is_refused_by_the_router(name, layers, missing):
    technology = lef.read(CASES / name)
    assert (technology.metals | technology.cuts)[missing].current is None
    with pytest.raises(ValueError) as error:
        plan(PINS, 0, 5, layers, (), None, technology)
    assert str(CASES / name) in str(error.value)
    assert f"DCCURRENTDENSITY for {missing}" in str(error.value)


def test_unused_cut_may_lack_a_current_density():
    technology = lef.read(CASES / "no_current_via.lef")
    assert plan(PINS, 0, 5, ("met2", "met3"), (), None, technology).cut == "via2"


def test_swallowed_current_density_is_still_refused():
    path = CASES / "unclosed_thickness.lef"
    with pytest.raises(ValueError) as error:
        plan(PINS, 0, 5, ("met1", "met2"), (), None, lef.read(path))
    assert str(path) in str(error.value)
