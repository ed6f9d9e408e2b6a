"""SFDR and SNDR of the interleaved front-end output, from the fft bench's waveform.

Run by signoff after each run of benches/fft.sp: python3 -m kulmo.measure.fft
"""

import math
import sys

import numpy as np

from kulmo.measure import MeasureError, post_file
from kulmo.measure.record import (AGREEMENT, CHANNELS, FULL_SCALE, PRINTED, check_end, clock_edges, figure, log,
                                  read_record, stimulus_figure)

COLUMNS = ("time", "v(clkp)", "input", "d1", "d2", "d3", "d4")

# coherent input of the deck, 63 cycles in 128 samples at full scale
SAMPLES = 128
CYCLES = 63
PEAK_TO_PEAK = 2 * FULL_SCALE

# the record's slot times SAMPLES times the printed input frequency, against CYCLES
COHERENCE = 1e-3

# a coherent input leaves the bin beside the fundamental at least this far below it
LEAK_DB = 40.0


def read(path):
    """Time, clock, input and the four differential outputs of an fft.dat."""
    time, clock, columns = read_record(path, COLUMNS)
    return time, clock, columns[0], columns[1:]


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


def check_stimulus(text, where, slot):
    """The printed input frequency in MHz, refused unless the printed tone is the bench's: 400 mVpp
    differential, CYCLES in SAMPLES, coherent with the record's own slot and below half its rate."""
    stimulus_figure(text, where, "input_vpp", PEAK_TO_PEAK, "V",
                    f"the fft bench's tone is {PEAK_TO_PEAK:g} V peak to peak differential")
    stimulus_figure(text, where, "record_samples", SAMPLES, "", f"the fft bench's record holds {SAMPLES} samples")

    cycles = figure(text, "input_cycles", where)
    if (not math.isfinite(cycles) or abs(cycles - round(cycles)) > PRINTED * abs(cycles)
            or math.gcd(round(cycles), SAMPLES) != 1):
        raise MeasureError(f"{where}: input_cycles = {cycles:.7g} is not a whole number prime to the "
                           f"{SAMPLES} samples, so the tone is not coherent")
    if round(cycles) != CYCLES:
        raise MeasureError(f"{where}: input_cycles = {cycles:.7g}, the fft bench's tone has {CYCLES} cycles "
                           f"in the record")

    # a tone within printing precision of fs/2 counts as at fs/2
    megahertz = figure(text, "input_mhz", where)
    nyquist = 0.5 / slot / 1e6
    if not megahertz < nyquist * (1 - PRINTED):
        raise MeasureError(f"{where}: input_mhz = {megahertz:.7g} MHz, the fft bench's tone lies below "
                           f"fs/2, {nyquist:.7g} MHz for the record's clock")
    found = slot * SAMPLES * megahertz * 1e6
    if not abs(found - CYCLES) <= COHERENCE:
        raise MeasureError(f"{where}: input_mhz = {megahertz:.7g} MHz gives {found:.5f} cycles in {SAMPLES} slots "
                           f"of {slot * 1e12:.3f} ps, where the fft bench's tone has {CYCLES} within {COHERENCE:g}")
    return megahertz


def check_input(time, stimulus, start, end, megahertz):
    """Refuses an input column that is not a sine of PEAK_TO_PEAK at the printed frequency from start to end,
    which catches a source that no longer follows the deck's parameters."""
    inside = (time >= start) & (time <= end)
    phase = 2 * math.pi * megahertz * 1e6 * time[inside]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(phase.size)])
    fit, *_ = np.linalg.lstsq(basis, stimulus[inside], rcond=None)
    peak_to_peak = 2 * math.hypot(fit[0], fit[1])
    if not abs(peak_to_peak - PEAK_TO_PEAK) <= AGREEMENT * PEAK_TO_PEAK:
        raise MeasureError(f"the input column holds {peak_to_peak * 1e3:.4f} mV peak to peak at input_mhz = "
                           f"{megahertz:.7g} MHz, the fft bench's tone is {PEAK_TO_PEAK * 1e3:g} mV")
    rest = math.sqrt(np.mean((stimulus[inside] - basis @ fit) ** 2))
    if not rest <= AGREEMENT * peak_to_peak:
        raise MeasureError(f"the input column departs from a sine at input_mhz = {megahertz:.7g} MHz by "
                           f"{rest * 1e3:.4f} mV rms")


def measure(path):
    text, where = log(path.parent)
    time, clock, stimulus, outputs = read(path)
    samples, reads = sample(time, clock, outputs)
    slot = np.median(np.diff(reads))
    megahertz = check_stimulus(text, where, slot)
    check_input(time, stimulus, reads[0] - 2 * slot, reads[-1], megahertz)
    return report(samples, reads)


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
    return post_file("fft", argv, "fft.dat", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
