import pytest

from kulmo.sky130.models import ModelError, binned, corner, device, mim_capacitance


def continuous(pdk_root, files):
    folder = pdk_root / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return str(pdk_root)


# bins

def test_pair_bin():
    assert device("nfet_01v8", "tt", 2, 0.25)["bin"] == "nshort_model.30"


def test_size_in_no_bin():
    with pytest.raises(ModelError, match="lies in no bin"):
        device("nfet_01v8", "tt", 2, 1000)


def test_unknown_device():
    with pytest.raises(ModelError, match="nokit_fet"):
        device("nokit_fet", "tt", 2, 0.25)


def test_unknown_process():
    with pytest.raises(ModelError, match="nokit"):
        device("nfet_01v8", "nokit", 2, 0.25)


# capacitor

def test_mim_unit():
    # sw_cap_mim_ca of 2 fF/um^2 over the drawn size grown by sw_cap_mim_dw of 0.15 um
    assert mim_capacitance(9, 9) == pytest.approx(2e-15 * (9 + 0.15) ** 2, rel=1e-6)


# binning terms

def test_binned_adds_length_width_and_area_terms():
    parameters = {"vsat": 1.0, "lvsat": 2e-6, "wvsat": 4e-6, "pvsat": 8e-12, "toxe": 4.148e-9}
    binned(parameters, 1e-6, 2e-6)
    assert parameters["vsat"] == pytest.approx(1 + 2 + 2 + 4)
    assert parameters["toxe"] == 4.148e-9
    assert parameters["lvsat"] == 2e-6


def test_binned_leaves_offset_coefficients():
    parameters = {"wl": 0.0, "lwl": 1e-12, "wwl": 1e-12}
    binned(parameters, 1e-6, 2e-6)
    assert parameters["wl"] == 0.0


# model tree

def test_missing_tree(tmp_path):
    with pytest.raises(ModelError, match="is missing"):
        device("nfet_01v8", "tt", 2, 0.25, pdk_root=str(tmp_path))


def test_missing_fet_models(tmp_path):
    # corner() and library() are cached by their arguments, so every tree has its own root
    root = continuous(tmp_path, {"parameters_fet_tt.spice": ".param sw_vth0_sky130_fd_pr__nfet_01v8 = 0\n",
                                 "parameters_cap_nom.spice": ".param sw_cap_mim_ca = 2e-15\n"})
    with pytest.raises(ModelError, match="models_fet.spice is missing"):
        device("nfet_01v8", "tt", 2, 0.25, pdk_root=root)


@pytest.mark.parametrize("expression", ["{0.0+}", "{sw_vth0_sky130_fd_pr__nfet_01v8}", "{nokit_offset}"])
def test_garbled_parameter(tmp_path, expression):
    root = continuous(tmp_path, {
        "parameters_fet_tt.spice": f".param sw_vth0_sky130_fd_pr__nfet_01v8 = {expression}\n",
        "parameters_cap_nom.spice": ".param sw_cap_mim_ca = 2e-15\n",
        "models_global.spice": ".param mc_mm_switch = 0\n",
    })
    with pytest.raises(ModelError, match="sw_vth0_sky130_fd_pr__nfet_01v8"):
        corner("tt", root)["sw_vth0_sky130_fd_pr__nfet_01v8"]


# process corners

@pytest.mark.parametrize("process, shift", [("ss", 0.015), ("ff", -0.015)])
def test_threshold_shift(process, shift):
    assert corner(process)["sw_vth0_sky130_fd_pr__nfet_01v8"] == pytest.approx(shift, abs=1e-12)


def test_bin_without_plain_limits(tmp_path):
    root = continuous(tmp_path, {
        "parameters_fet_tt.spice": ".param sw_vth0_sky130_fd_pr__nfet_01v8 = 0\n",
        "parameters_cap_nom.spice": ".param sw_cap_mim_ca = 2e-15\n",
        "models_global.spice": ".param sw_tox_lv_nom = 4.148e-9\n",
        "models_fet.spice": (".subckt sky130_fd_pr__nfet_01v8 d g s b\n.param l = 1 w = 1\n"
                             "Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}\n"
                             ".model nshort_model.1 nmos\n+ lmin = 1e-7 lmax = 1e-5 wmin = 1e-7\n"
                             ".ends sky130_fd_pr__nfet_01v8\n")})
    with pytest.raises(ModelError, match="nshort_model.1 has no plain bin limit"):
        device("nfet_01v8", "tt", 2, 0.25, pdk_root=root)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        device("nfet_01v8", "tt", 2, 0.25, pdk_root="")
