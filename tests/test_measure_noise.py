import math

import numpy as np
import pytest

from kulmo.measure import noise as measure
from kulmo.measure.record import INTEGRATION_TIME, integration_capacitance
from tests.records import printed, refusal, wrdata

CAPACITANCE = integration_capacitance()

# the deck's sweep, dec 50 from 10 kHz to its last point at 19.95 GHz
STEPS = round(measure.POINTS * math.log10(measure.END / measure.START))
FREQUENCY = measure.START * 10 ** (np.arange(STEPS + 1) / measure.POINTS)

NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"
LVT = "msky130_fd_pr__nfet_01v8_lvt"
DEVICES = {
    "xfe.xcore.xgm.xm1": NFET, "xfe.xcore.xgm.xm2": NFET,
    "xfe.xcore.xgm.xt1": NFET, "xfe.xcore.xgm.xt2": NFET,
    "xfe.xcore.xgm.xr1": NFET, "xfe.xcore.xgm.xr2": NFET,
    "xfe.xcore.xgm.xc1": PFET, "xfe.xcore.xgm.xc2": PFET,
    "xfe.xcore.xdemux.xs1": LVT, "xfe.xcore.xdemux.xl1": LVT,
    "xfe.xcore.xbias.xn0": NFET,
    "xfe.xcore.xch1.xrn": PFET,
    "xfe.xclock.xk2.xn": NFET,
}
QUIET = 1e-13

# each device total is followed by its generators, whose squares add up to the total's
GENERATORS = (("1overf", 0.6), ("id", 0.8))

OPERATING_POINT = {"pair_vds_v": 0.62, "pair_vds_min_v": 0.21, "tail_vds_v": 0.275, "tail_vds_min_v": 0.15,
                   "temperature_c": 27.0, "gm_stage_ms": 0.9, "gm_dc_ms": 0.9, "ac_drive_v": 1.0}
GAIN = OPERATING_POINT["gm_stage_ms"] * 1e-3 * INTEGRATION_TIME / CAPACITANCE
RESET = 2 * 1.380649e-23 * (27.0 + 273.15) / CAPACITANCE


def levels(changes=None, dropped=()):
    """White density of every device in A/sqrt(Hz), QUIET unless changed."""
    found = {path: QUIET for path in DEVICES if path not in dropped}
    found.update(changes or {})
    return found


def table(densities, frequency=FREQUENCY, ratio=1.0, dropped=()):
    """A noise.dat as wrdata writes the noise1 plot, the total set so that the devices' squares come to
    ratio times its square. Dropped devices still count in the total."""
    names = ["frequency", "frequency", "inoise_spectrum"]
    columns = [frequency, frequency, None]
    squares = np.zeros_like(frequency)
    for path, density in densities.items():
        column = np.broadcast_to(np.asarray(density, dtype=float), frequency.shape)
        squares += column**2
        if path in dropped:
            continue
        base = f"onoise.m.{path}.{DEVICES.get(path, NFET)}"
        names.append(base)
        columns.append(column)
        for generator, part in GENERATORS:
            names.append(f"{base}.{generator}")
            columns.append(part * column)
    total = np.sqrt(squares / ratio)
    columns[2] = total / GAIN
    names.append("onoise_spectrum")
    columns.append(total)
    return wrdata(names, columns)


QUIET_TABLE = table(levels())


def run_log(changes=None):
    lines = ["No. of Data Rows : 1"]
    for name, number in {**OPERATING_POINT, **(changes or {})}.items():
        if number is not None:
            lines.append(f"{name} = {number}" if isinstance(number, str) else f"{name} = {number:e}")
    return "\n".join(lines) + "\n"


def run(tmp_path, text=None, log=None):
    if text is not None:
        (tmp_path / "noise.dat").write_text(text)
    if log is not False:
        (tmp_path / "run.log").write_text(log or run_log())
    return measure.main(["noise", str(tmp_path)])


def refused(tmp_path, capsys, message, text=None, log=None):
    refusal(capsys, run(tmp_path, text, log), "noise", message)


def replace(text, line, name, field):
    """The text with one field of a data line changed, line 2 being the first row."""
    lines = text.splitlines()
    fields = lines[line - 1].split()
    fields[lines[0].split().index(name)] = field
    lines[line - 1] = " ".join(fields)
    return "\n".join(lines) + "\n"


def tail_kept():
    """Share of a white density's integral to infinity that the sweep keeps, the rest lying above its
    last point f and coming to 1 / (pi**2 f T_I)."""
    return 1 - 1 / (math.pi**2 * FREQUENCY[-1] * INTEGRATION_TIME)


# integral

def test_white_density_against_the_integral_on_paper():
    # S T_I / (2 C**2) is the integral to infinity, and the sweep loses about 0.5 % of it above
    # 19.95 GHz, so the two must agree within 1 %
    density = 3e-11
    paper = density**2 * INTEGRATION_TIME / (2 * CAPACITANCE**2)
    found = measure.held_variance(np.full(FREQUENCY.size, density), FREQUENCY)
    assert found == pytest.approx(paper, rel=0.01)
    assert found == pytest.approx(paper * tail_kept(), rel=1e-3)


@pytest.mark.parametrize("target", [0.99, 1.01])
def test_just_past_1_mv_on_both_sides(tmp_path, capsys, target):
    # output variance of the target less 2kT/C, carried by the pair alone
    integral = (target * 1e-3 * GAIN) ** 2 - RESET
    density = integral * 2 * CAPACITANCE**2 / (INTEGRATION_TIME * tail_kept())
    quiet = QUIET**2 * (len(DEVICES) - 2)
    pair = math.sqrt((density - quiet) / 2)

    assert run(tmp_path, table(levels({"xfe.xcore.xgm.xm1": pair, "xfe.xcore.xgm.xm2": pair}))) == 0
    figures, _ = printed(capsys)
    assert figures["vin_rms_mv"] == pytest.approx(target, abs=3e-4)
    assert (figures["vin_rms_mv"] > 1.0) == (target > 1.0)
    assert figures["gain"] == pytest.approx(GAIN, abs=1e-4)
    assert figures["output_rms_mv"] == pytest.approx(target * GAIN, abs=3e-4)


@pytest.mark.xfail(strict=True, reason="listed miss: dec 50 puts two points or fewer on each sinc^2 lobe "
                                       "above 10 GHz, so a density rising as f is integrated about 4 % low")
def test_density_rising_with_frequency_against_the_closed_form():
    # a power density S (f / 1 GHz)**2 weighted by sinc**2 is S sin(pi f T_I)**2 / (pi 1 GHz C)**2
    density = 1e-11
    low, high = FREQUENCY[0], FREQUENCY[-1]
    swing = (math.sin(2 * math.pi * high * INTEGRATION_TIME) - math.sin(2 * math.pi * low * INTEGRATION_TIME))
    closed = density**2 / (math.pi * 1e9 * CAPACITANCE) ** 2 * (
        (high - low) / 2 - swing / (4 * math.pi * INTEGRATION_TIME))
    found = measure.held_variance(density * FREQUENCY / 1e9, FREQUENCY)
    assert found == pytest.approx(closed, rel=0.01)


# shares

@pytest.mark.parametrize("path, share", [
    ("xfe.xcore.xgm.xm1", "pair"), ("xfe.xcore.xgm.xm2", "pair"), ("xfe.xcore.xgm.xt2", "tails"),
    ("xfe.xcore.xgm.xr1", "rs"), ("xfe.xcore.xgm.xc2", "cm"), ("xfe.xcore.xdemux.xl3", "demux"),
    ("xfe.xcore.xbias.xqn", "bias"), ("xfe.xclock.xrst1.xa1n", "clock"), ("xfe.xcore.xch1.xrn", "other"),
    ("xfe.xcore.xgm.xm3", "other"), ("xcore.xgm.xm1", "other")])
def test_share_by_instance_path(path, share):
    assert measure.share_of(path) == share


def test_generators_are_left_out():
    names = QUIET_TABLE.splitlines()[0].split()
    groups = measure.contributions(names)
    assert groups["pair"] == [f"onoise.m.xfe.xcore.xgm.xm1.{NFET}", f"onoise.m.xfe.xcore.xgm.xm2.{NFET}"]
    assert sum(len(found) for found in groups.values()) == len(DEVICES)


def test_shares_of_every_group(tmp_path, capsys):
    changes = {"xfe.xcore.xgm.xm1": 4e-11, "xfe.xcore.xgm.xt1": 3e-11, "xfe.xcore.xgm.xr2": 2e-11,
               "xfe.xcore.xgm.xc1": 1.5e-11, "xfe.xcore.xdemux.xs1": 1e-11, "xfe.xcore.xbias.xn0": 0.7e-11,
               "xfe.xcore.xch1.xrn": 0.5e-11}
    densities = levels(changes)
    assert run(tmp_path, table(densities)) == 0
    figures, _ = printed(capsys)

    unit = measure.held_variance(np.ones(FREQUENCY.size), FREQUENCY)
    variance = sum(density**2 for density in densities.values()) * unit + RESET
    for path in changes:
        share = measure.share_of(path)
        group = sum(density**2 for other, density in densities.items() if measure.share_of(other) == share)
        assert figures[f"share_{share}_pct"] == pytest.approx(group * unit / variance * 100, abs=1e-3)
    assert figures["share_reset_pct"] == pytest.approx(RESET / variance * 100, abs=1e-3)
    assert sum(figures[f"share_{share}_pct"] for share in measure.SHARES) == pytest.approx(100, abs=1e-3)


@pytest.mark.parametrize("pair, tails, largest", [(3e-11, 2e-11, "pair"), (2e-11, 3e-11, "tails")])
def test_largest_share_in_both_orders(tmp_path, capsys, pair, tails, largest):
    changes = {"xfe.xcore.xgm.xm1": pair, "xfe.xcore.xgm.xm2": pair, "xfe.xcore.xgm.xt1": tails, "xfe.xcore.xgm.xt2": tails}
    assert run(tmp_path, table(levels(changes))) == 0
    figures, comments = printed(capsys)
    smaller = "tails" if largest == "pair" else "pair"
    assert figures[f"share_{largest}_pct"] > figures[f"share_{smaller}_pct"]
    assert comments == [f"* largest share {largest}, {figures[f'share_{largest}_pct']:.2f} % of the held variance"]


@pytest.mark.parametrize("ratio", [0.9905, 1.0095])
def test_contributions_just_inside_the_balance(tmp_path, capsys, ratio):
    assert run(tmp_path, table(levels(), ratio=ratio)) == 0


@pytest.mark.parametrize("ratio", [0.9895, 1.0105])
def test_contributions_just_past_the_balance_fail(tmp_path, capsys, ratio):
    refused(tmp_path, capsys, "do not add up to onoise_spectrum", table(levels(), ratio=ratio))


def test_missing_contribution_fails(tmp_path, capsys):
    text = table(levels({"xfe.xcore.xgm.xt2": 2e-11}), dropped=("xfe.xcore.xgm.xt2",))
    refused(tmp_path, capsys, "do not add up to onoise_spectrum at 10000 Hz", text)


def test_contribution_under_a_zero_total_fails(tmp_path, capsys):
    text = replace(QUIET_TABLE, 10, "onoise_spectrum", "0.0")
    refused(tmp_path, capsys, "do not add up to onoise_spectrum", text)


def test_no_noise_fails(tmp_path, capsys):
    refused(tmp_path, capsys, "onoise_spectrum is zero over the whole sweep",
            table({path: 0.0 for path in DEVICES}))


def test_share_without_a_device_fails(tmp_path, capsys):
    refused(tmp_path, capsys, "no device contribution matches the bias paths",
            table(levels(dropped=("xfe.xcore.xbias.xn0",))))


# noise table

def test_missing_table_fails(tmp_path, capsys):
    refused(tmp_path, capsys, "noise.dat is missing")


def test_empty_table_fails(tmp_path, capsys):
    refused(tmp_path, capsys, "is empty", "\n")


def test_header_without_data_fails(tmp_path, capsys):
    refused(tmp_path, capsys, "has a header but no data", QUIET_TABLE.splitlines()[0] + "\n")


@pytest.mark.parametrize("name", ["onoise_spectrum", "frequency"])
def test_header_without_a_needed_column_fails(tmp_path, capsys, name):
    text = QUIET_TABLE.replace(name, "renamed")
    refused(tmp_path, capsys, f"has no column {name}", text)


def test_repeated_column_fails(tmp_path, capsys):
    text = QUIET_TABLE.replace("xfe.xcore.xgm.xt2.", "xfe.xcore.xgm.xt1.")
    refused(tmp_path, capsys, f"names onoise.m.xfe.xcore.xgm.xt1.{NFET} more than once", text)


def test_short_last_row_fails(tmp_path, capsys):
    lines = QUIET_TABLE.splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-3])
    refused(tmp_path, capsys, f"line {len(lines)} has", "\n".join(lines) + "\n")


def test_garbled_field_fails(tmp_path, capsys):
    text = replace(QUIET_TABLE, 5, f"onoise.m.xfe.xcore.xgm.xm1.{NFET}", "1.0e-1x3")
    refused(tmp_path, capsys, "noise.dat line 5: 1.0e-1x3 is not a number", text)


@pytest.mark.parametrize("field", ["nan", "-inf"])
def test_nonfinite_density_fails(tmp_path, capsys, field):
    text = replace(QUIET_TABLE, 7, f"onoise.m.xfe.xcore.xgm.xm1.{NFET}", field)
    refused(tmp_path, capsys, f"line 7: {field} is NaN or infinite", text)


def test_negative_density_fails(tmp_path, capsys):
    text = replace(QUIET_TABLE, 40, f"onoise.m.xfe.xcore.xgm.xt1.{NFET}.id", "-1.0e-14")
    refused(tmp_path, capsys, "line 40: onoise.m.xfe.xcore.xgm.xt1", text)


def test_frequency_out_of_order_fails(tmp_path, capsys):
    lines = QUIET_TABLE.splitlines()
    lines[20], lines[21] = lines[21], lines[20]
    refused(tmp_path, capsys, "line 22: frequency does not increase", "\n".join(lines) + "\n")


@pytest.mark.parametrize("frequency", [FREQUENCY[FREQUENCY <= 10e9], FREQUENCY[:-1], FREQUENCY[1:]],
                         ids=["stops at 10 GHz", "one point short", "one point late"])
def test_sweep_short_of_the_deck_fails(tmp_path, capsys, frequency):
    refused(tmp_path, capsys, "does not cover the deck's 10000 Hz to 1.99526e+10 Hz",
            table(levels(), frequency=frequency))


# operating point

@pytest.mark.parametrize("device", ["pair", "tail"])
def test_just_out_of_saturation_fails(tmp_path, capsys, device):
    least = OPERATING_POINT[f"{device}_vds_min_v"]
    refused(tmp_path, capsys, f"the {device} is out of saturation, {device}_vds_v = {least - 0.001:g} V",
            QUIET_TABLE, run_log({f"{device}_vds_v": least - 0.001}))


@pytest.mark.parametrize("device", ["pair", "tail"])
def test_just_inside_saturation_passes(tmp_path, capsys, device):
    least = OPERATING_POINT[f"{device}_vds_min_v"]
    assert run(tmp_path, QUIET_TABLE, run_log({f"{device}_vds_v": least + 0.001})) == 0


def test_missing_run_log_fails(tmp_path, capsys):
    refused(tmp_path, capsys, "run.log is missing", QUIET_TABLE, False)


@pytest.mark.parametrize("name", [*measure.OPERATING_POINT, "ac_drive_v"])
def test_missing_figure_fails(tmp_path, capsys, name):
    refused(tmp_path, capsys, f"prints no {name}", QUIET_TABLE, run_log({name: None}))


def test_repeated_figure_fails(tmp_path, capsys):
    log = run_log() + "gm_stage_ms = 9.000000e-01\n"
    refused(tmp_path, capsys, "prints gm_stage_ms 2 times", QUIET_TABLE, log)


@pytest.mark.parametrize("field", ["nan", "8.8e-1x", "1e999"])
def test_garbled_figure_fails(tmp_path, capsys, field):
    refused(tmp_path, capsys, "gm_stage_ms", QUIET_TABLE, run_log({"gm_stage_ms": field}))


def test_zero_transconductance_fails(tmp_path, capsys):
    refused(tmp_path, capsys, "is not a positive transconductance", QUIET_TABLE,
            run_log({"gm_stage_ms": 0.0}))


# stimulus

DRIVE = "the noise bench's AC drive is 1 V differential, ac 0.5 and ac -0.5"


@pytest.mark.parametrize("share", [-0.5e-6, 0.5e-6])
def test_drive_just_inside_the_printed_tolerance_passes(tmp_path, share):
    assert run(tmp_path, QUIET_TABLE, run_log({"ac_drive_v": 1 + share})) == 0


@pytest.mark.parametrize("share", [-2e-6, 2e-6])
def test_drive_just_past_the_printed_tolerance_fails(tmp_path, capsys, share):
    refused(tmp_path, capsys, f"ac_drive_v = {1 + share:.7g} V, {DRIVE}", QUIET_TABLE,
            run_log({"ac_drive_v": 1 + share}))


def test_drive_doubled_fails(tmp_path, capsys):
    refused(tmp_path, capsys, f"ac_drive_v = 2 V, {DRIVE}", QUIET_TABLE, run_log({"ac_drive_v": 2.0}))


@pytest.mark.parametrize("ratio", [0.901, 1.099])
def test_ac_transconductance_just_inside_10_pct_of_dc_passes(tmp_path, ratio):
    # the gain follows the AC figure, so the DC one moves instead
    assert run(tmp_path, QUIET_TABLE, run_log({"gm_dc_ms": 0.9 / ratio})) == 0


@pytest.mark.parametrize("stage, dc", [(0.9 * 1.101, 0.9), (0.9 * 0.899, 0.9), (0.9, 0.9 / 1.101),
                                       (0.9, 0.9 / 0.899)])
def test_ac_transconductance_just_past_10_pct_of_dc_fails(tmp_path, capsys, stage, dc):
    refused(tmp_path, capsys, f"gm_stage_ms = {stage:.6g} mS differs from gm_dc_ms = {dc:.6g} mS by more than 10 %",
            QUIET_TABLE, run_log({"gm_stage_ms": stage, "gm_dc_ms": dc}))


@pytest.mark.parametrize("dc", [-0.9, 0.0])
def test_dc_transconductance_of_the_other_sign_or_zero_fails(tmp_path, capsys, dc):
    refused(tmp_path, capsys, "differs from gm_dc_ms", QUIET_TABLE, run_log({"gm_dc_ms": dc}))


def densities_zero_above(frequency):
    """Every device's QUIET density, zero above frequency."""
    return levels({path: np.where(FREQUENCY > frequency, 0.0, QUIET) for path in DEVICES})


def test_density_zero_above_100_mhz_fails(tmp_path, capsys):
    first = FREQUENCY[FREQUENCY > 100e6][0]
    refused(tmp_path, capsys, f"onoise_spectrum = 0 at {first:.6g} Hz, where the noise bench's density must be "
            f"positive from 10000 Hz to 1.99526e+10 Hz", table(densities_zero_above(100e6)))


def test_density_zero_at_the_last_point_fails(tmp_path, capsys):
    refused(tmp_path, capsys, "onoise_spectrum = 0 at 1.99526e+10 Hz", table(densities_zero_above(19.9e9)))


def test_density_positive_at_the_last_point_passes(tmp_path):
    assert run(tmp_path, table(densities_zero_above(20e9))) == 0


def test_point_missing_from_the_sweep_fails(tmp_path, capsys):
    frequency = np.delete(FREQUENCY, 200)
    refused(tmp_path, capsys, f"noise.dat has no point from {FREQUENCY[199]:.6g} Hz to {FREQUENCY[201]:.6g} Hz",
            table(levels(), frequency=frequency))


def test_step_just_inside_the_sweep_spacing_passes(tmp_path):
    frequency = FREQUENCY.copy()
    frequency[200:] *= 1 + 0.9e-3
    assert run(tmp_path, table(levels(), frequency=frequency)) == 0


def test_step_just_past_the_sweep_spacing_fails(tmp_path, capsys):
    frequency = FREQUENCY.copy()
    frequency[200:] *= 1 + 1.1e-3
    refused(tmp_path, capsys, f"no point from {frequency[199]:.6g} Hz to {frequency[200]:.6g} Hz, where the deck's "
            f"sweep has 50 a decade", table(levels(), frequency=frequency))


def test_folder_from_signoff_dir(tmp_path, capsys, monkeypatch):
    (tmp_path / "noise.dat").write_text(QUIET_TABLE)
    (tmp_path / "run.log").write_text(run_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["noise"]) == 0
    figures, _ = printed(capsys)
    assert set(figures) == {"vin_rms_mv", "output_rms_mv", "gain"} | {
        f"share_{share}_pct" for share in measure.SHARES}
