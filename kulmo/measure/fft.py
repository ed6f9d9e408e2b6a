"""SFDR and SNDR of the interleaved front-end output, from the fft bench's waveform.

Run by signoff after each run of benches/fft.sp: python3 -m kulmo.measure.fft
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from kulmo.measure import NUMBER, MeasureError, post_file

COLUMNS = ("time", "v(clk)", "d1", "d2", "d3", "d4")
CHANNELS = 4

# coherent input of the deck, 63 cycles in 128 samples
SAMPLES = 128
CYCLES = 63

# record timing and refusal limits
START = 8e-9
ROUNDING = 1e-12
SPACING = 0.01
MARGIN = 0.25e-9
LEAK_DB = 40.0

NONFINITE = re.compile(r"[-+]?(?:nan|inf(?:inity)?)", re.IGNORECASE)


def value(field, where):
    if NUMBER.fullmatch(field):
        number = float(field)
        if math.isfinite(number):
            return number
    elif not NONFINITE.fullmatch(field):
        raise MeasureError(f"{where}: {field} is not a number")
    raise MeasureError(f"{where}: {field} is NaN or infinite")


def read_table(path, check):
    """Header names and rows of a wrdata file, refused unless check(names, file name) passes and every
    row is whole and finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path} is empty")

    names = lines[0].split()
    check(names, path.name)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        where = f"{path.name} line {number}"
        if len(fields) != len(names):
            raise MeasureError(f"{where} has {len(fields)} fields where the header names {len(names)}")
        rows.append([value(field, where) for field in fields])
    if not rows:
        raise MeasureError(f"{path.name} has a header but no data")
    return names, np.array(rows)


def read_record(path, columns=COLUMNS):
    """Time, clock and other columns of a wrdata file, refused unless rows are whole and time increases."""
    def check(names, file):
        for name in columns:
            if name not in names:
                raise MeasureError(f"{file} has no column {name}")
            if names.count(name) > 1:
                raise MeasureError(f"{file} names {name} twice")

    path = Path(path)
    names, table = read_table(path, check)
    time = table[:, names.index("time")]
    backward = np.nonzero(np.diff(time) <= 0)[0]
    if backward.size:
        raise MeasureError(f"{path.name} line {backward[0] + 3}: time does not increase")
    outputs = np.array([table[:, names.index(name)] for name in columns[2:]])
    return time, table[:, names.index("v(clk)")], outputs


def crossings(time, clock):
    """Instants at which the clock passes the middle of its own range, and which of them are rising."""
    middle = (clock.min() + clock.max()) / 2
    high = clock >= middle
    before = np.nonzero(high[1:] != high[:-1])[0]
    after = before + 1
    fraction = (middle - clock[before]) / (clock[after] - clock[before])
    return time[before] + fraction * (time[after] - time[before]), high[after]


def clock_edges(time, clock, needed, every=False):
    """Clock crossings from the first rising one at START, the first needed of them or with every all."""
    instants, rising = crossings(time, clock)
    starts = np.nonzero(rising & (instants >= START - ROUNDING))[0]
    found = instants.size - starts[0] if starts.size else 0
    if found < needed:
        raise MeasureError(f"short record, {found} clock crossings from {START * 1e9:g} ns "
                           f"where {needed} are needed")

    # crossings of a single level alternate by construction, so a glitch on the clock shows up
    # as uneven spacing instead
    edges = instants[starts[0]:] if every else instants[starts[0]:starts[0] + needed]
    slots = np.diff(edges)
    median = np.median(slots)
    uneven = np.nonzero(np.abs(slots / median - 1) > SPACING)[0]
    if uneven.size:
        first = uneven[0]
        raise MeasureError(f"uneven clock, the slot from {edges[first] * 1e9:.4f} ns lasts "
                           f"{slots[first] * 1e12:.2f} ps against a median of {median * 1e12:.2f} ps")
    return edges


def check_end(read, end):
    """Refuses a run that ends less than MARGIN after its last read."""
    if read > end - MARGIN:
        raise MeasureError(f"the last read at {read * 1e9:.4f} ns is less than {MARGIN * 1e9:g} ns "
                           f"before the end of the run at {end * 1e9:.4f} ns")


def sample(time, clock, outputs):
    """The interleaved record, each window read one slot after it closes, and the instants of the reads."""
    edges = clock_edges(time, clock, SAMPLES + 2)
    check_end(edges[-1], time[-1])

    reads = edges[2:]
    samples = np.array([np.interp(reads[k], time, outputs[k % CHANNELS]) for k in range(SAMPLES)])
    return samples, reads


def power(samples):
    """Power in each rfft bin of a real record, a sine of amplitude A giving A**2 / 2 in its bin."""
    count = len(samples)
    bins = np.abs(np.fft.rfft(samples)) ** 2 / count**2
    bins[1:(count + 1) // 2] *= 2
    return bins


def fold(cycles, count):
    """Bin in which a tone of this many cycles in the record lands once folded into the first Nyquist zone."""
    return abs((cycles % count + count // 2) % count - count // 2)


def largest_spur(bins, fundamental, where):
    spur = max((k for k in range(1, len(bins)) if k != fundamental), key=lambda k: bins[k])
    if not bins[fundamental] > 0:
        raise MeasureError(f"{where} has no power at its fundamental bin {fundamental}")
    if not bins[spur] > 0:
        raise MeasureError(f"{where} has no power outside its fundamental bin {fundamental}, "
                           f"so its SFDR is undefined")
    return spur


def figures(samples):
    """SFDR, SNDR, fundamental amplitude and largest spur bin of the interleaved record."""
    bins = power(samples)
    largest = 1 + int(np.argmax(bins[1:]))
    if largest != CYCLES:
        raise MeasureError(f"the largest bin is {largest}, not the fundamental's bin {CYCLES}")

    # bin 62 holds no harmonic and no interleaving image but HD2's at fs/2, so detuning shows there first
    leak = bins[CYCLES - 1]
    if leak * 10 ** (LEAK_DB / 10) > bins[CYCLES]:
        raise MeasureError(f"the input is not coherent, bin {CYCLES - 1} is only "
                           f"{10 * math.log10(bins[CYCLES] / leak):.2f} dB below the fundamental")

    spur = largest_spur(bins, CYCLES, "the interleaved record")
    rest = np.delete(bins, [0, CYCLES]).sum()
    return {"sfdr_dbc": 10 * math.log10(bins[CYCLES] / bins[spur]),
            "sndr_db": 10 * math.log10(bins[CYCLES] / rest),
            "amplitude_mv": math.sqrt(2 * bins[CYCLES]) * 1e3,
            "spur_bin": spur}


def channel_figures(samples):
    """Amplitude and SFDR of each channel from its own samples, where the input folds to a low bin."""
    result = {}
    for channel in range(1, CHANNELS + 1):
        own = samples[channel - 1::CHANNELS]
        bins = power(own)
        fundamental = fold(CYCLES, len(own))
        spur = largest_spur(bins, fundamental, f"channel {channel}")
        result[channel] = {"amplitude_mv": math.sqrt(2 * bins[fundamental]) * 1e3,
                           "sfdr_dbc": 10 * math.log10(bins[fundamental] / bins[spur])}
    return result


def report(samples, reads):
    total = figures(samples)
    channels = channel_figures(samples)
    rate = 1 / np.median(np.diff(reads))
    spur = total["spur_bin"]

    megahertz = spur * rate / SAMPLES / 1e6
    lines = [f"* largest spur at bin {spur}, {megahertz:.1f} MHz, {-total['sfdr_dbc']:.2f} dBc",
             f"sfdr_dbc = {total['sfdr_dbc']:.4f}",
             f"sndr_db = {total['sndr_db']:.4f}",
             f"amplitude_mv = {total['amplitude_mv']:.4f}",
             f"spur_bin = {spur}"]
    for name in ("amplitude_mv", "sfdr_dbc"):
        for channel, found in channels.items():
            lines.append(f"ch{channel}_{name} = {found[name]:.4f}")
    return lines


def main(argv):
    return post_file("fft", argv, "fft.dat", lambda path: report(*sample(*read_record(path))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
