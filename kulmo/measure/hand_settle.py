import argparse
import math
import sys
from pathlib import Path

from kulmo.measure import MeasureError
from kulmo.measure import mismatch, settle
from kulmo.measure.hand_fft import stage_transconductance
from kulmo.measure.record import INTEGRATION_TIME, figure, integration_capacitance, log
from kulmo.measure.simulate import frontend_decks, simulate

# the short-reset settle run: each reset from 100 ps to 350 ps into its slot, so that it ends
# before the S4 edge at 400 ps and leaves several mV
RESET_START = 100e-12
RESET_END = 350e-12
EDGE = 50e-12
FULL_SCALE = 0.2

GAIN_LOW, GAIN_HIGH = 0.9, 1.1
RESIDUE_FACTOR = 1.5


def run_short_reset(folder):
    """Writes the settle deck with its resets shortened and runs it at tt 27 C."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "settle.sp"
    deck.write_text(frontend_decks().deck("settle", core4=True, rstend=f"{RESET_END * 1e12:g}p"))
    runs = simulate("short_reset", "settle", deck.resolve(), ["tt_27"], post="python3 -m kulmo.measure.settle")
    record = runs / "tt_27" / "settle.dat"
    if not record.is_file():
        raise MeasureError(f"the short-reset run left no {record}")


def residue_hand(stage, standing, resistance):
    """Excursion of a full-scale output at the start of its reset times exp(-t / (R_on C)), t being the
    time that the reset gate spends at 0 V."""
    capacitance = integration_capacitance()
    excursion = (standing + stage * FULL_SCALE / 2) * INTEGRATION_TIME / capacitance
    on = RESET_END - RESET_START - EDGE
    return excursion * math.exp(-on / (resistance * capacitance)), excursion, on


def compare(sizing_folder, mismatch_folder, settle_folder):
    text, where = log(sizing_folder)
    gm = figure(text, "gm_ms", where) * 1e-3
    gmb = figure(text, "gmb_ms", where) * 1e-3
    rs = figure(text, "rs_kohm", where) * 1e3
    standing = figure(text, "standing_ua", where) * 1e-6
    resistance = figure(text, "reset_ohm", where)

    _, channels = mismatch.measure(Path(mismatch_folder) / "mismatch.dat")
    _, found, _ = settle.measure(Path(settle_folder) / "settle.dat")
    residue = found[0]

    stage = stage_transconductance(gm, gmb, rs)
    gain = stage * INTEGRATION_TIME / integration_capacitance()
    hand, excursion, on = residue_hand(stage, standing, resistance)

    lines = [f"channel gain hand Gm T_I / C_I: {gain:.4f} with Gm {stage * 1e3:.4f} mS"]
    ratios = []
    for channel, values in channels.items():
        ratio = values["gain"] / gain
        ratios.append(("gain", ratio))
        lines.append(f"channel {channel} gain measured {values['gain']:.4f}, ratio measured/hand = {ratio:.4f}")
    ratio = residue / hand
    ratios.append(("residue", ratio))
    lines += [f"residue hand, {excursion * 1e3:.1f} mV times exp(-{on * 1e12:.0f} ps / ({resistance:.2f} Ohm "
              f"times {integration_capacitance() * 1e15:.1f} fF)): {hand * 1e3:.3f} mV",
              f"residue measured with the short reset: {residue * 1e3:.3f} mV",
              f"ratio measured/hand = {ratio:.4f}"]
    return lines, ratios


def within(kind, ratio):
    if kind == "gain":
        return GAIN_LOW <= ratio <= GAIN_HIGH
    return 1 / RESIDUE_FACTOR <= ratio <= RESIDUE_FACTOR


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kulmo.measure.hand_settle")
    parser.add_argument("folders", nargs="*", metavar="FOLDER", help="sizing, mismatch and short-reset settle runs")
    parser.add_argument("--short-reset", type=Path, metavar="FOLDER", help="write and run the short-reset deck here")
    arguments = parser.parse_args(argv[1:])

    try:
        if arguments.short_reset:
            run_short_reset(arguments.short_reset)
            return 0
        if len(arguments.folders) != 3:
            raise MeasureError("give the sizing, mismatch and short-reset settle run folders")
        lines, ratios = compare(*arguments.folders)
    except (MeasureError, OSError, ValueError) as error:
        print(f"hand_settle: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    outside = [f"{kind} {ratio:.4f}" for kind, ratio in ratios if not within(kind, ratio)]
    if outside:
        print(f"hand_settle: ratio {', '.join(outside)} outside its window", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
