import math
import sys
from pathlib import Path

from kulmo.measure import MeasureError
from kulmo.measure import fft, hand_clock
from kulmo.measure.record import INTEGRATION_TIME, figure, integration_capacitance, log

# the fft bench: 400 mVpp differential
DIFFERENTIAL_AMPLITUDE = 0.2
FREQUENCY = fft.CYCLES / fft.SAMPLES / INTEGRATION_TIME
SUPPLY = 1.8

RATIO_LOW = 0.9
RATIO_HIGH = 1.1

# the power's hand figure leaves out short-circuit current and wiring, so it has the wider window
# of review case T5
POWER_LOW = 0.7
POWER_HIGH = 1.3


def stage_transconductance(gm, gmb, rs):
    """Gm of the degenerated pair with its body on vss, in siemens."""
    return 2 * gm / (2 + (gm + gmb) * rs)


def amplitude_hand(transconductance):
    """Held differential amplitude of the fundamental, each window weighting it by sinc(pi f T_I)."""
    phase = math.pi * FREQUENCY * INTEGRATION_TIME
    gain = transconductance * INTEGRATION_TIME / integration_capacitance()
    return gain * math.sin(phase) / phase * DIFFERENTIAL_AMPLITUDE


def within(ratio):
    return RATIO_LOW <= ratio <= RATIO_HIGH


def power_within(ratio):
    return POWER_LOW <= ratio <= POWER_HIGH


def compare(sizing_folder, fft_folder):
    """Lines of the two comparisons and whether both ratios lie in the window."""
    text, where = log(sizing_folder)
    gm = figure(text, "gm_ms", where) * 1e-3
    gmb = figure(text, "gmb_ms", where) * 1e-3
    rs = figure(text, "rs_kohm", where) * 1e3
    branches = figure(text, "branches_ua", where) * 1e-6

    power = hand_clock.power(fft_folder)
    time, clock, _, outputs = fft.read(Path(fft_folder) / "fft.dat")
    samples, _ = fft.sample(time, clock, outputs)
    amplitude = fft.figures(samples)["amplitude_mv"] * 1e-3

    transconductance = stage_transconductance(gm, gmb, rs)
    hand = amplitude_hand(transconductance)
    _, clock = hand_clock.run_hand_power(fft_folder)
    power_hand = branches * SUPPLY + clock
    ratios = (amplitude / hand, power / power_hand)
    lines = [
        f"gm {gm * 1e3:.4f} mS, gmb {gmb * 1e3:.4f} mS, R_S {rs / 1e3:.4f} kOhm, "
        f"gm R_S {gm * rs:.3f}, Gm {transconductance * 1e3:.4f} mS",
        f"C_I with the load {integration_capacitance() * 1e15:.2f} fF",
        f"amplitude hand Gm T_I sinc(pi f T_I) v_id / C_I: {hand * 1e3:.3f} mV",
        f"amplitude measured: {amplitude * 1e3:.3f} mV",
        f"ratio measured/hand = {ratios[0]:.4f}",
        f"power hand, bias branches {branches * 1e6:.2f} uA times {SUPPLY} V: {branches * SUPPLY * 1e3:.4f} mW",
        f"power hand, clock generation C vdd^2 f: {clock * 1e3:.4f} mW",
        f"power hand, sum: {power_hand * 1e3:.4f} mW",
        f"power measured: {power * 1e3:.4f} mW",
        f"ratio measured/hand = {ratios[1]:.4f}",
    ]
    return lines, ratios


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m kulmo.measure.hand_fft SIZING_FOLDER FFT_FOLDER", file=sys.stderr)
        return 1
    try:
        lines, ratios = compare(argv[1], argv[2])
    except MeasureError as error:
        print(f"hand_fft: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    outside = []
    if not within(ratios[0]):
        outside.append(f"amplitude ratio {ratios[0]:.4f} outside [{RATIO_LOW}, {RATIO_HIGH}]")
    if not power_within(ratios[1]):
        outside.append(f"power ratio {ratios[1]:.4f} outside [{POWER_LOW}, {POWER_HIGH}]")
    for line in outside:
        print(f"hand_fft: {line}", file=sys.stderr)
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
