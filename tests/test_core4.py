import re
from pathlib import Path

import pytest

from kulmo.spice import cards as spice_cards

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "blocks" / "frontend4" / "core4.spice"

KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
       "sky130_fd_pr__cap_mim_m3_1"}

PORTS = ("vinp vinn iref out1p out1n out2p out2n out3p out3n out4p out4n s2 s2b s4i s4ib s4q s4qb "
         "rst1b rst2b rst3b rst4b vdd vss").split()


def cards(text):
    return [line.split() for line in spice_cards(text)]


def subcircuits(text):
    found, body = {}, None
    for fields in cards(text):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            body = found.setdefault(fields[1], {"ports": fields[2:], "elements": []})
        elif keyword == ".ends":
            body = None
        elif body is None:
            raise ValueError(f"{' '.join(fields)} lies outside every subcircuit")
        else:
            body["elements"].append(fields)
    return found


def elements_outside_kit(text):
    """Every element of the schematic that is not a kit device or an instance of its own subcircuits."""
    found = subcircuits(text)
    outside = []
    for name, body in found.items():
        for fields in body["elements"]:
            models = [field for field in fields[1:] if "=" not in field]
            model = models[-1] if models else ""
            if not fields[0].lower().startswith("x") or (model not in KIT and model not in found):
                outside.append(f"{name}: {' '.join(fields)}")
    return outside


def test_core4_ports_are_the_blocks_with_the_phases_for_the_clock():
    assert subcircuits(CORE.read_text())["core4"]["ports"] == PORTS


def test_core4_holds_only_kit_devices():
    assert elements_outside_kit(CORE.read_text()) == []


@pytest.mark.parametrize("element", ["R1 a b 1k", "C1 a 0 1p", "V1 a 0 1.8", "I1 a 0 20u",
                                     "B1 a 0 v=1", "E1 a 0 b 0 1", "XR a b sky130_fd_pr__res_generic_po w=1 l=1"])
def test_an_ideal_or_foreign_element_is_found(element):
    text = CORE.read_text().replace(".ends channel4", f"{element}\n.ends channel4")
    assert len(elements_outside_kit(text)) == 1


def test_sizing_bench_instantiates_core4_with_every_port():
    text = (ROOT / "benches" / "sizing.sp").read_text()
    instances = [fields for fields in cards(text) if fields[-1] == "core4"]
    assert [len(fields) for fields in instances] == [len(PORTS) + 2] * 2
