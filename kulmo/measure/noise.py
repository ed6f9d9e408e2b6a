"""Input-referred noise of one held sample and the share of each part of the stage, from the noise bench.

Run by signoff after each run of benches/noise.sp: python3 -m kulmo.measure.noise
"""

import math
import sys
from fnmatch import fnmatchcase
from pathlib import Path

import numpy as np

from kulmo.measure import MeasureError, post_file
from kulmo.measure.record import INTEGRATION_TIME, figure, integration_capacitance, log, read_table, stimulus_figure

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

OPERATING_POINT = ("pair_vds_v", "pair_vds_min_v", "tail_vds_v", "tail_vds_min_v", "temperature_c",
                   "gm_stage_ms", "gm_dc_ms")
SATURATION = {"pair": ("pair_vds_v", "pair_vds_min_v"), "tail": ("tail_vds_v", "tail_vds_min_v")}

SCALE = "frequency"
TOTAL = "onoise_spectrum"

# sweep of the deck, dec 50 from 10 kHz to 20 GHz
START = 1e4
STOP = 20e9
POINTS = 50
SPAN = 1e-3

# a dec sweep stops at its last point short of the stop frequency, here 19.95 GHz
END = START * 10 ** (math.floor(POINTS * math.log10(STOP / START)) / POINTS)

# device contributions squared against the total squared
BALANCE = 0.01

# differential AC drive of the deck (ac 0.5 and ac -0.5), and how far the AC transconductance per volt of it
# may lie from the DC one between -10 mV and +10 mV, as a share of the DC one
AC_DRIVE = 1.0
TRANSCONDUCTANCE = 0.1

# shares by instance path, the one place to change when an extracted netlist renames the devices
GROUPS = {
    "pair": ("xfe.xcore.xgm.xm1", "xfe.xcore.xgm.xm2"),
    "tails": ("xfe.xcore.xgm.xt*",),
    "rs": ("xfe.xcore.xgm.xr*",),
    "cm": ("xfe.xcore.xgm.xc*",),
    "demux": ("xfe.xcore.xdemux.*",),
    "bias": ("xfe.xcore.xbias.*",),
    "clock": ("xfe.xclock.*",),
}
OTHER = "other"
RESET = "reset"
SHARES = (*GROUPS, OTHER, RESET)


def operating_point(folder):
    """Figures of the deck's operating point and AC run, refused when the pair or a tail is out of saturation."""
    text, where = log(folder)
    found = {}
    for name in OPERATING_POINT:
        number = figure(text, name, where)
        if not math.isfinite(number):
            raise MeasureError(f"{where}: {name} is infinite")
        found[name] = number

    for device, (name, least) in SATURATION.items():
        if found[name] < found[least]:
            raise MeasureError(f"the {device} is out of saturation, {name} = {found[name]:.6g} V "
                               f"is below {least} = {found[least]:.6g} V")
    if not found["gm_stage_ms"] > 0:
        raise MeasureError(f"{where}: gm_stage_ms = {found['gm_stage_ms']:g} is not a positive transconductance")
    if not found["temperature_c"] + ZERO_CELSIUS > 0:
        raise MeasureError(f"{where}: temperature_c = {found['temperature_c']:g} is below absolute zero")

    stimulus_figure(text, where, "ac_drive_v", AC_DRIVE, "V",
                    f"the noise bench's AC drive is {AC_DRIVE:g} V differential, ac {AC_DRIVE / 2:g} and "
                    f"ac {-AC_DRIVE / 2:g}")
    ac, dc = found["gm_stage_ms"], found["gm_dc_ms"]
    if not abs(ac - dc) <= TRANSCONDUCTANCE * abs(dc):
        raise MeasureError(f"{where}: gm_stage_ms = {ac:.6g} mS differs from gm_dc_ms = {dc:.6g} mS by more than "
                           f"{TRANSCONDUCTANCE * 100:g} %, the limit between the AC figure per volt of ac_drive_v "
                           f"and the DC one from -10 mV to +10 mV")
    return found


def read_noise(path):
    """Frequencies and every density column of a noise.dat, refused unless the table is whole, no density
    is negative and the sweep spans the deck's."""
    def check(names, file):
        for name in (SCALE, TOTAL):
            if name not in names:
                raise MeasureError(f"{file} has no column {name}")
        repeated = [name for name in names if name != SCALE and names.count(name) > 1]
        if repeated:
            raise MeasureError(f"{file} names {repeated[0]} more than once")

    path = Path(path)
    names, table = read_table(path, check)

    negative = np.argwhere(table < 0)
    if negative.size:
        row, column = negative[0]
        raise MeasureError(f"{path.name} line {row + 2}: {names[column]} = {table[row, column]:g} is negative")

    frequency = table[:, names.index(SCALE)]
    backward = np.nonzero(np.diff(frequency) <= 0)[0]
    if backward.size:
        raise MeasureError(f"{path.name} line {backward[0] + 3}: frequency does not increase")
    if frequency[0] > START * (1 + SPAN) or frequency[-1] < END * (1 - SPAN):
        raise MeasureError(f"{path.name} sweeps {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz, "
                           f"which does not cover the deck's {START:g} Hz to {END:.6g} Hz")

    columns = {name: table[:, index] for index, name in enumerate(names) if name != SCALE}
    return frequency, columns


def check_band(frequency, total):
    """Refuses a sweep with a point missing from the deck's POINTS a decade, or a total density that is not
    positive at some point, since both would pass into the integral unseen."""
    ratio = 10 ** (1 / POINTS) * (1 + SPAN)
    gaps = np.nonzero(frequency[1:] > frequency[:-1] * ratio)[0]
    if gaps.size:
        first = gaps[0]
        raise MeasureError(f"noise.dat has no point from {frequency[first]:.6g} Hz to {frequency[first + 1]:.6g} Hz, "
                           f"where the deck's sweep has {POINTS} a decade")
    dead = np.nonzero(~(total > 0))[0]
    if dead.size:
        first = dead[0]
        raise MeasureError(f"{TOTAL} = {total[first]:g} at {frequency[first]:.6g} Hz, where the noise bench's "
                           f"density must be positive from {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz")


def held_variance(density, frequency):
    """Variance in V**2 of the held differential output for a one-sided output current density in
    A/sqrt(Hz), each window weighting it by |T_I sinc(pi f T_I)|**2 / C**2."""
    frequency = np.asarray(frequency, dtype=float)
    weight = (INTEGRATION_TIME * np.sinc(frequency * INTEGRATION_TIME) / integration_capacitance()) ** 2
    return float(np.trapezoid(np.asarray(density, dtype=float) ** 2 * weight, frequency))


def reset_variance(temperature_c):
    """2 k T / C, the kT/C that each output samples when its reset opens."""
    return 2 * BOLTZMANN * (temperature_c + ZERO_CELSIUS) / integration_capacitance()


def share_of(path):
    for share, patterns in GROUPS.items():
        if any(fnmatchcase(path, pattern) for pattern in patterns):
            return share
    return OTHER


def contributions(names):
    """Each device's total density column by share, refused when a share of GROUPS finds no device.

    A column is a generator of a device when the name without its last part is a column too.
    """
    present = set(names)
    groups = {share: [] for share in (*GROUPS, OTHER)}
    for name in names:
        parts = name.split(".")
        if parts[0] != "onoise" or len(parts) < 2 or name.rsplit(".", 1)[0] in present:
            continue
        groups[share_of(".".join(parts[2:-1]))].append(name)

    empty = [share for share in GROUPS if not groups[share]]
    if empty:
        raise MeasureError(f"no device contribution matches the {empty[0]} paths "
                           f"{', '.join(GROUPS[empty[0]])}")
    return groups


def check_balance(frequency, columns, groups):
    """Refuses a table whose device contributions do not add up to the total within BALANCE in power."""
    squares = np.zeros_like(frequency)
    for names in groups.values():
        for name in names:
            squares += columns[name] ** 2
    total = columns[TOTAL] ** 2
    if not np.any(total > 0):
        raise MeasureError(f"{TOTAL} is zero over the whole sweep")

    # a zero total must have zero contributions, so the comparison is kept free of a division
    off = np.nonzero(np.abs(squares - total) > BALANCE * total)[0]
    if off.size:
        first = off[0]
        raise MeasureError(f"the device contributions do not add up to {TOTAL} at {frequency[first]:.6g} Hz, "
                           f"{math.sqrt(squares[first]):.4e} against {math.sqrt(total[first]):.4e} A/sqrt(Hz)")


def figures(folder):
    """Input-referred and output noise of the held sample, the channel's gain and the share in percent
    of each part of the stage in the output variance."""
    point = operating_point(folder)
    frequency, columns = read_noise(Path(folder) / "noise.dat")
    groups = contributions(list(columns))
    check_balance(frequency, columns, groups)
    check_band(frequency, columns[TOTAL])

    reset = reset_variance(point["temperature_c"])
    variance = held_variance(columns[TOTAL], frequency) + reset
    if not math.isfinite(variance):
        raise MeasureError("the held variance is not finite")
    gain = point["gm_stage_ms"] * 1e-3 * INTEGRATION_TIME / integration_capacitance()

    parts = {share: sum(held_variance(columns[name], frequency) for name in names)
             for share, names in groups.items()}
    parts[RESET] = reset
    return {"vin_rms_mv": math.sqrt(variance) / gain * 1e3,
            "output_rms_mv": math.sqrt(variance) * 1e3,
            "gain": gain,
            "shares_pct": {share: parts[share] / variance * 100 for share in SHARES}}


def report(found):
    shares = found["shares_pct"]
    largest = max(SHARES, key=shares.get)
    lines = [f"* largest share {largest}, {shares[largest]:.2f} % of the held variance",
             f"vin_rms_mv = {found['vin_rms_mv']:.4f}",
             f"output_rms_mv = {found['output_rms_mv']:.4f}",
             f"gain = {found['gain']:.4f}"]
    lines += [f"share_{share}_pct = {shares[share]:.4f}" for share in SHARES]
    return lines


def main(argv):
    return post_file("noise", argv, "noise.dat", lambda path: report(figures(path.parent)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
