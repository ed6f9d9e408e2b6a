from pathlib import Path

import pytest

from kulmo import sizing
from kulmo.sizing import QUANTITIES, Device, SizingError

ROOT = Path(__file__).resolve().parent.parent
CORE_TEXT = (ROOT / "blocks" / "frontend4" / "core4.spice").read_text()
LIMITS_TEXT = (ROOT / "signoff" / "frontend.limits.toml").read_text()

# a long-channel device with every second-order term switched off
PAPER = {
    "vth0": 0.5, "delvto": 0.0, "u0": 0.03, "toxe": 4e-9, "epsrox": 3.9, "ua": 0.0, "ub": 0.0, "vsat": 1e30,
    "at": 0.0, "ute": 0.0, "kt1": 0.0, "k1": 0.0, "k2": 0.0, "lpe0": 0.0, "lpeb": 0.0, "dvt0": 0.0,
    "lint": 0.0, "wint": 0.0, "ndep": 1.7e17, "tnom": 27.0, "rdsw": 0.0, "wr": 1.0, "rsh": 0.0, "nrd": 0.0,
    "nrs": 0.0, "bin": "paper",
}

TWO_CORNERS = """[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_27"
process = "ss"
vdd = 1.8
temp = 27
"""


def run_log(without=(), **changed):
    values = {name: 1.0 + index for index, (name, _, _) in enumerate(QUANTITIES) if name not in without}
    values.update(changed)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def write_log(folder, corner, text):
    path = folder / corner / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


@pytest.fixture(scope="module")
def core():
    return sizing.sizes(CORE_TEXT)


@pytest.fixture(scope="module")
def typical(core):
    return sizing.hand(core, "tt", 27.0, 1.8)


# remarks

@pytest.mark.parametrize("hand_value, simulated_value", [(1.99, 2.5), (2.5, 1.99)])
def test_standing_ratio_just_under_2(hand_value, simulated_value):
    _, remarks = sizing.marks("standing_ratio", hand_value, simulated_value)
    assert remarks == ["under 2"]


def test_standing_ratio_just_over_2():
    assert sizing.marks("standing_ratio", 2.01, 2.01) == (1.0, [])


def test_under_2_only_on_standing_ratio():
    assert sizing.marks("gm_rs", 1.99, 1.99) == (1.0, [])


@pytest.mark.parametrize("hand_value, simulated_value, outside", [
    (1.0, 0.499, True),
    (1.0, 0.501, False),
    (1.0, 1.999, False),
    (1.0, 2.001, True),
    (0.499, 1.0, True),
    (0.501, 1.0, False),
    (1.999, 1.0, False),
    (2.001, 1.0, True),
])
def test_ratio_limits(hand_value, simulated_value, outside):
    ratio, remarks = sizing.marks("gm_ms", hand_value, simulated_value)
    assert ratio == pytest.approx(simulated_value / hand_value)
    assert remarks == (["ratio outside 0.5 to 2"] if outside else [])


def test_zero_hand_value_is_outside():
    assert "ratio outside 0.5 to 2" in sizing.marks("gm_ms", 0.0, 1.0)[1]


# worst corner

@pytest.mark.parametrize("values", [{"a": 2.1, "b": 1.9}, {"b": 1.9, "a": 2.1}])
def test_worst_least(values):
    assert sizing.worst(values, "min") == "b"


@pytest.mark.parametrize("values", [{"a": 2.1, "b": 1.9}, {"b": 1.9, "a": 2.1}])
def test_worst_greatest(values):
    assert sizing.worst(values, "max") == "a"


def test_worst_without_corners():
    with pytest.raises(SizingError):
        sizing.worst({}, "min")


def test_worst_garbled_sense():
    with pytest.raises(SizingError):
        sizing.worst({"a": 2.1, "b": 1.9}, "least")


# hand model against paper

def test_long_channel_against_paper(monkeypatch):
    monkeypatch.setattr(sizing, "device", lambda *arguments, **options: dict(PAPER))
    fet = Device("paper_fet", "tt", 27.0, 10.0, 1.0)

    # mu Cox = 0.03 * 3.9 * 8.8541878128e-12 / 4e-9 = 258.98e-6 A/V^2
    # I = 0.5 * 258.98e-6 * 10 * 0.2^2 = 51.80 uA
    # gm = 2 I / Vov = 2 * 51.80e-6 / 0.2 = 518.0 uS
    # R = 1 / (258.98e-6 * 10 * 0.2) = 1931 Ohm
    mu_cox = 0.03 * 3.9 * 8.8541878128e-12 / 4e-9
    current = fet.current(0.2, 0.0)
    assert current == pytest.approx(0.5 * mu_cox * 10 * 0.2**2, rel=1e-9)
    assert current == pytest.approx(51.80e-6, rel=1e-3)
    assert fet.transconductance(current, 0.0) == pytest.approx(518.0e-6, rel=1e-3)
    assert fet.triode_resistance(0.2, 0.0) == pytest.approx(1931.0, rel=1e-3)


def test_reset_threshold_against_ngspice():
    # ngspice reports 0.813 V for this device at Vgs = -1.8 V in a scratch run
    reset = Device("pfet_01v8", "tt", 27.0, 46.0, 0.15)
    assert reset.threshold(0.0) == pytest.approx(0.813, abs=0.030)


# run.log

def test_simulated_reads_every_quantity():
    found = sizing.simulated(run_log(gm_ms=2.69), "tt_27/run.log")
    assert set(found) == {name for name, _, _ in QUANTITIES}
    assert found["gm_ms"] == 2.69


@pytest.mark.parametrize("text, name", [
    (run_log(without=("alpha",)), "alpha"),
    (run_log() + "peak_ua = 92.8\n", "peak_ua"),
    (run_log(gm_ms="2.8e"), "gm_ms"),
])
def test_simulated_refuses(text, name):
    with pytest.raises(SizingError, match=name):
        sizing.simulated(text, "tt_27/run.log")


# limits file

def test_corners_of_frontend_limits():
    found = sizing.corners(LIMITS_TEXT)
    assert len(found) == 9
    assert {process for _, process, _, _ in found} == {"tt", "ss", "ff"}
    assert {temperature for _, _, temperature, _ in found} == {-40.0, 27.0, 125.0}
    assert ("tt_27", "tt", 27.0, 1.8) in found


def test_corners_garbled_toml():
    with pytest.raises(SizingError):
        sizing.corners('[[corner]\nname = "tt_27"\n')


def test_corner_without_supply():
    with pytest.raises(SizingError, match="vdd"):
        sizing.corners('[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\n')


# core4 sizes

def test_sizes_of_core4(core):
    assert core["gm4.xm1"] == {"model": "nfet_01v8", "w": 2.0, "l": 0.25, "m": 8.0}
    assert core["channel4.xcp"] == {"model": "cap_mim_m3_1", "w": 9.0, "l": 9.0, "m": 6.0}


def test_sizes_line_without_width():
    text = ".subckt gm4 dn vinp sp vss\nXM1 dn vinp sp vss sky130_fd_pr__nfet_01v8 L=0.25 m=8\n.ends gm4\n"
    with pytest.raises(SizingError, match="XM1"):
        sizing.sizes(text)


# sweep variants

def test_variant_resizes_four_lines():
    before = CORE_TEXT.splitlines()
    after = sizing.variant(CORE_TEXT, 30, 5.0).splitlines()
    assert len(after) == len(before)
    changed = {old: new for old, new in zip(before, after) if old != new}
    assert changed == {
        "XC1 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=15": "XC1 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=30",
        "XC2 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=15": "XC2 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=30",
        "XR1 sp vrs mid vss sky130_fd_pr__nfet_01v8 W=4 L=0.25 m=1": "XR1 sp vrs mid vss sky130_fd_pr__nfet_01v8 W=5 L=0.25 m=1",
        "XR2 sn vrs mid vss sky130_fd_pr__nfet_01v8 W=4 L=0.25 m=1": "XR2 sn vrs mid vss sky130_fd_pr__nfet_01v8 W=5 L=0.25 m=1",
    }


def test_variant_without_xc2():
    text = "\n".join(line for line in CORE_TEXT.splitlines() if not line.startswith("XC2 "))
    with pytest.raises(SizingError, match="XC2"):
        sizing.variant(text, 30, 5.0)


# hand figures on the kit

def test_hand_currents_from_mirror_ratios(typical):
    # the 40 uA leg copied 30/16 into the tail reference, each half of it 8 times into a tail, less
    # half the 40 uA replica, and 15/16 of 40 uA in each common-mode source
    assert typical["pair_ua"] == pytest.approx(280.0, rel=1e-12)
    assert typical["alpha"] == pytest.approx(37.5 / 280.0, rel=1e-12)


def test_hand_stage_transconductance(typical):
    gm, gmb, rs = typical["gm_ms"], typical["gmb_ms"], typical["rs_kohm"]
    assert typical["gm_stage_ms"] == pytest.approx(2 * gm / (2 + (gm + gmb) * rs), rel=1e-12)


# hand beside simulated

def test_compare_joins_every_corner(tmp_path):
    for corner in ("tt_27", "ss_27"):
        write_log(tmp_path, corner, run_log())
    rows = sizing.compare(tmp_path, CORE_TEXT, TWO_CORNERS)
    assert list(rows) == ["tt_27", "ss_27"]
    assert rows["tt_27"][0]["alpha"] == pytest.approx(37.5 / 280.0)
    assert rows["ss_27"][1]["gm_ms"] == 1.0


def test_compare_without_a_run_log(tmp_path):
    write_log(tmp_path, "tt_27", run_log())
    with pytest.raises(SizingError, match="ss_27/run.log is missing"):
        sizing.compare(tmp_path, CORE_TEXT, TWO_CORNERS)


def test_marks_refuses_an_unknown_quantity():
    with pytest.raises(SizingError, match="standing_ration"):
        sizing.marks("standing_ration", 1.99, 2.5)


def test_corners_named_twice():
    text = '[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n' * 2
    with pytest.raises(SizingError, match="tt_27 twice"):
        sizing.corners(text)


def test_corner_with_a_garbled_temperature():
    with pytest.raises(SizingError, match="corner tt_27"):
        sizing.corners('[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = 1.8\ntemp = "warm"\n')


def test_sizes_with_spaced_parameters_and_a_comment():
    text = (".subckt gm4 a b c\nXM1 a b c c sky130_fd_pr__nfet_01v8 W = 2 L = 0.25 m = 8 $ pair\n"
            ".ends gm4\n")
    assert sizing.sizes(text)["gm4.xm1"] == {"model": "nfet_01v8", "w": 2.0, "l": 0.25, "m": 8.0}
