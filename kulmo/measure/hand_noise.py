import argparse
import math
import sys
from pathlib import Path

import numpy as np

from kulmo.measure import MeasureError
from kulmo.measure import noise
from kulmo.measure.record import clock_edges, read_record
from kulmo.measure.simulate import frontend_decks, simulate

# the white floor lies above the flicker corner, about 30 MHz at tt 27 C
FLOOR = (100e6, 1e9)

# trrandom holds a Gaussian value for 20 ps, white within 0.2 % to 1 GHz; unlike trnoise it repeats
# from run to run under a fixed seed
STEP = 20e-12
WINDOWS = 256
START = 8e-9
SLOT = 1e-9
# 256 samples give the rms to about 4.4 % at one standard deviation, and the real window's edges are
# softer than the integral's rectangle; 25 % still catches a density off by a factor of 2 (41 % in rms)
AGREEMENT = 0.25

COLUMNS = ("time", "v(clkp)") + tuple(f"{copy}{channel}" for copy in "ab" for channel in range(1, 5))


def floor(frequency, density):
    """Median of the one-sided density over FLOOR, in A^2/Hz."""
    inside = (frequency >= FLOOR[0]) & (frequency <= FLOOR[1])
    if not inside.any():
        raise MeasureError(f"the noise sweep has no point from {FLOOR[0]:g} to {FLOOR[1]:g} Hz")
    return float(np.median(density[inside]))


def deck_text(amplitude, phases):
    """Two copies of core4 on one set of phases, the first with random currents at both pair drains."""
    end = START + (WINDOWS + 2) * SLOT + SLOT
    outputs = " ".join(f"a{channel}p a{channel}n" for channel in range(1, 5))
    lines = ["noise check: random currents at the pair drains of one copy of core4, beside a noiseless copy",
             "* written by kulmo/measure/hand_noise.py", "",
             ".param slot=1n edge=50p overlap=100p s4delay=400p rststart=100p rstend=800p vcm=1.2",
             f".param amplitude={amplitude:.6e} step={STEP:g}", "",
             phases, "",
             "vinp vinp 0 {vcm}", "vinn vinn 0 {vcm}", "irefb vdd irefb 20u", "",
             "* the noisy copy, taken apart so that its pair drains are reachable",
             "xbiasa vinp vinn iref vbna vbpa vrsa mida vdd 0 bias4",
             "xgma vinp vinn dpa dna vbna vbpa vrsa mida vdd 0 gm4",
             f"xdemuxa dpa dna s2 s2b s4i s4ib s4q s4qb {outputs} 0 demux4"]
    lines += [f"xch{channel}a a{channel}p a{channel}n rst{channel}b vdd 0 channel4" for channel in range(1, 5)]
    lines += ["inoisep dpa 0 dc 0 trrandom(2 {step} 0 {amplitude} 0)",
              "inoisen dna 0 dc 0 trrandom(2 {step} 0 {amplitude} 0)", "",
              "xcoreb vinp vinn irefb " + " ".join(f"b{channel}p b{channel}n" for channel in range(1, 5)),
              "+ s2 s2b s4i s4ib s4q s4qb rst1b rst2b rst3b rst4b vdd 0 core4", ""]
    lines += [f"c{copy}{channel}{side} {copy}{channel}{side} 0 50f" for copy in "ab" for channel in range(1, 5)
              for side in "pn"]
    lines += ["", ".ic v(a1p)=1.65 v(a1n)=1.65 v(b1p)=1.65 v(b1n)=1.65", "", ".control",
              f"tran 5p {end * 1e9:g}n 0 10p"]
    lines += [f"let {copy}{channel} = v({copy}{channel}p) - v({copy}{channel}n)" for copy in "ab"
              for channel in range(1, 5)]
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata noise_check.dat v(clkp) " + " ".join(COLUMNS[2:]),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_check(noise_folder, folder):
    """Writes the cross-check deck for the white floor of a noise run, and runs it at tt 27 C."""
    frequency, spectra = noise.read_noise(Path(noise_folder) / "noise.dat")
    density = floor(frequency, spectra[noise.TOTAL] ** 2)

    # each side carries half of the differential density, and a value held for STEP has a one-sided
    # density of 2 sigma^2 STEP
    amplitude = math.sqrt(density / 2 / (2 * STEP))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "noise_check.sp"
    deck.write_text(deck_text(amplitude, frontend_decks().PHASES))
    record = simulate("noise_check", "noise_check", deck.resolve(), ["tt_27"]) / "tt_27" / "noise_check.dat"
    if not record.is_file():
        raise MeasureError(f"the cross-check run left no {record}")


def held_noise(path):
    """rms of the noisy copy's held samples less the noiseless copy's, over every channel's windows."""
    time, clock, columns = read_record(path, COLUMNS)
    edges = clock_edges(time, clock, WINDOWS + 2, every=True)
    reads = edges[2:WINDOWS + 2]
    if reads[-1] > time[-1] - 0.25e-9:
        raise MeasureError(f"the last read at {reads[-1] * 1e9:.4f} ns is too close to the end of the run")
    differences = np.array([np.interp(read, time, columns[window % 4]) - np.interp(read, time, columns[4 + window % 4])
                            for window, read in enumerate(reads)])
    return float(np.std(differences)), len(differences)


def compare(noise_folder, check_folder):
    frequency, spectra = noise.read_noise(Path(noise_folder) / "noise.dat")
    density = floor(frequency, spectra[noise.TOTAL] ** 2)
    expected = math.sqrt(noise.held_variance(np.full(frequency.size, math.sqrt(density)), frequency))
    measured, count = held_noise(Path(check_folder) / "noise_check.dat")
    ratio = measured / expected
    lines = [f"white floor of the tt 27 C noise run: {density:.4e} A^2/Hz, {density / 2:.4e} A^2/Hz a side injected",
             f"held rms of the integral for that white density: {expected * 1e3:.4f} mV",
             f"held rms of the noisy copy, {count} samples less the noiseless copy's: {measured * 1e3:.4f} mV",
             f"ratio measured/integral = {ratio:.4f}"]
    return lines, ratio


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kulmo.measure.hand_noise")
    parser.add_argument("noise", type=Path, help="the noise bench's tt 27 C run folder")
    parser.add_argument("check", type=Path, nargs="?", help="the cross-check's run folder")
    parser.add_argument("--write", type=Path, metavar="FOLDER", help="write and run the cross-check deck here")
    arguments = parser.parse_args(argv[1:])

    try:
        if arguments.write:
            run_check(arguments.noise, arguments.write)
            return 0
        if arguments.check is None:
            raise MeasureError("give the cross-check's run folder, or --write FOLDER")
        lines, ratio = compare(arguments.noise, arguments.check)
    except (MeasureError, OSError, ValueError) as error:
        print(f"hand_noise: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    if abs(ratio - 1) > AGREEMENT:
        print(f"hand_noise: ratio {ratio:.4f} differs from 1 by more than {AGREEMENT:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
