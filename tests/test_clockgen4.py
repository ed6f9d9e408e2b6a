import re

import pytest

from tests.test_core4 import ROOT, cards, elements_outside_kit, subcircuits

BLOCK = ROOT / "blocks" / "frontend4"
CLOCK = BLOCK / "clockgen4.spice"
FRONTEND = BLOCK / "frontend4.spice"

CLOCK_PORTS = "clkp clkn rstb s2 s2b s4i s4ib s4q s4qb rst1b rst2b rst3b rst4b vdd vss".split()
FRONTEND_PORTS = ("vinp vinn clkp clkn rstb iref out1p out1n out2p out2n out3p out3n out4p out4n "
                  "vdd vss").split()
LOGIC = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def devices(text):
    """Every kit device of every subcircuit, as its subcircuit, name and fields."""
    found = []
    for name, body in subcircuits(text).items():
        for fields in body["elements"]:
            if any(field.startswith("sky130_fd_pr__") for field in fields):
                found.append((name, fields))
    return found


def test_clockgen4_ports():
    assert subcircuits(CLOCK.read_text())["clockgen4"]["ports"] == CLOCK_PORTS


def test_clockgen4_holds_only_nfet_01v8_and_pfet_01v8():
    text = CLOCK.read_text()
    assert elements_outside_kit(text) == []
    models = {next(field for field in fields if field.startswith("sky130_fd_pr__")) for _, fields in devices(text)}
    assert models == LOGIC


def test_every_clock_device_is_one_device_of_its_whole_width():
    # the kit's mismatch scales with 1/sqrt(l*w*mult) and never sees m, so a device with m > 1 would
    # carry the mismatch of a single finger
    for name, fields in devices(CLOCK.read_text()):
        multipliers = [field for field in fields if field.lower().startswith("m=")]
        assert multipliers == ["m=1"], f"{name}: {' '.join(fields)}"


def test_the_level1_sides_are_one_subcircuit_with_crossed_sensing():
    body = subcircuits(CLOCK.read_text())["clockgen4"]["elements"]
    sides = {fields[3]: fields[1:3] for fields in body if fields[-1] == "level1"}
    assert sides == {"s2": ["clkn", "s2b"], "s2b": ["clkp", "s2"]}


def test_frontend4_ports_are_the_port_table_and_phases_join_by_name():
    text = re.sub(r"^\.include.*$", "", FRONTEND.read_text(), flags=re.MULTILINE)
    frontend = subcircuits(text)["frontend4"]
    assert frontend["ports"] == FRONTEND_PORTS
    clock = next(fields for fields in frontend["elements"] if fields[-1] == "clockgen4")
    core = next(fields for fields in frontend["elements"] if fields[-1] == "core4")
    core_ports = subcircuits((BLOCK / "core4.spice").read_text())["core4"]["ports"]
    assert clock[1:-1] == CLOCK_PORTS
    assert core[1:-1] == core_ports


def test_frontend4_includes_its_two_parts():
    includes = re.findall(r"^\.include\s+(\S+)", FRONTEND.read_text(), re.MULTILINE)
    assert includes == ["core4.spice", "clockgen4.spice"]
    assert all((BLOCK / name).is_file() for name in includes)


@pytest.mark.parametrize("element", ["XL n1 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 m=1",
                                     "XW n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 m=2"])
def test_a_foreign_device_or_a_multiplier_is_found(element):
    text = CLOCK.read_text().replace(".ends inv1", f"{element}\n.ends inv1")
    found = devices(text)
    models = {next(field for field in fields if field.startswith("sky130_fd_pr__")) for _, fields in found}
    multipliers = {field for _, fields in found for field in fields if field.lower().startswith("m=")}
    assert models != LOGIC or multipliers != {"m=1"}


def test_timing_bench_instantiates_frontend4_with_every_port():
    text = (ROOT / "benches" / "timing.sp").read_text()
    instances = [fields for fields in cards(text) if fields[-1] == "frontend4"]
    assert [len(fields) for fields in instances] == [len(FRONTEND_PORTS) + 2]


@pytest.mark.parametrize("deck", ["fft.sp", "settle.sp", "mismatch.sp", "noise.sp", "timing.sp"])
def test_benches_instantiate_frontend4_with_every_port(deck):
    text = (ROOT / "benches" / deck).read_text()
    instances = [fields for fields in cards(text) if fields[-1] == "frontend4"]
    assert [len(fields) for fields in instances] == [len(FRONTEND_PORTS) + 2]


def test_frontend4_holds_no_ideal_element():
    text = "\n".join(path.read_text() for path in (BLOCK / "core4.spice", CLOCK, FRONTEND))
    assert elements_outside_kit(re.sub(r"^\.include.*$", "", text, flags=re.MULTILINE)) == []
