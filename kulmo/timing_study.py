"""The timing bench of frontend4 at the study's eleven corners and over mismatch samples, tabled.

Run by make timing: python3 -m kulmo.timing_study --rst doc/timing_tables.rst
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from kulmo.measure import NUMBER, MeasureError
from kulmo.measure import timing
from kulmo.measure.record import figure
from kulmo.sizing import commit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "timing.toml"
RUNS = ROOT / "build" / "signoff" / "timing.sim.timing" / "spec" / "timing"
SAMPLES = 40
SAMPLE_CORNER = "tt_27"

# every figure of the post script with its unit, and the sense in which it worsens; the margins
# come from the post script's own list
FIGURES = (("window_error_ps", "ps", "max"), ("window_odd_ps", "ps", None), ("window_even_ps", "ps", None),
           ("overlap_ps", "ps", "max"), ("make_before_break_ps", "ps", "min"), ("s4_delay_ps", "ps", "max"),
           ("s4_after_break_ps", "ps", "min"), ("reset_after_s4_ps", "ps", "min"),
           ("reset_to_make_ps", "ps", "min"), ("reset_to_window_ps", "ps", "min"),
           ("reset_width_ps", "ps", "min"), ("reset_edge_ps", "ps", "max"), ("hold_to_reset_ps", "ps", "min"),
           ("pair_drain_dip_mv", "mV", "max"), ("clock_lag_min_ps", "ps", "min"),
           ("clock_lag_max_ps", "ps", "max"), ("valid_start_ps", "ps", "max"), ("valid_end_ps", "ps", "min"),
           ("static_state_errors", "", "max"), ("startup_errors", "", "max"), ("margins_missed", "", "max"))

RELATION = {"at most": "≤", "at least": "≥", "above": ">"}

# the deck's own measures of single edges at tt 27 C against the post script's figures: the
# measure, the figures whose range it must fall in, and the slack in ps. Without mismatch the
# events of one kind differ by under 3 ps, while a swapped edge or a factor of 2 moves a figure by
# 80 ps or more.
SECOND_READING = (("window_meas_ps", ("window_odd_ps",), 1.0),
                  ("overlap_meas_ps", ("overlap_ps",), 3.0),
                  ("lag_meas_ps", ("clock_lag_min_ps", "clock_lag_max_ps"), 1.0),
                  ("reset_meas_ps", ("reset_width_ps",), 5.0))


class StudyError(ValueError):
    pass


def corners(text):
    names = [corner["name"] for corner in tomllib.loads(text).get("corner", [])]
    if not names:
        raise StudyError("the study's configuration names no corner")
    return names


def figures(folder):
    """Every 'name = number' line of a run's post.log, refused if a figure of the study is missing or
    printed twice, or if a line that names a figure does not hold a number."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.fullmatch(value):
            raise StudyError(f"{path}: {name} = {value} is not a number")
        if name in found:
            raise StudyError(f"{path} prints {name} twice")
        found[name] = float(value)
    missing = [name for name, _, _ in FIGURES if name not in found]
    if missing:
        raise StudyError(f"{path} prints no {', '.join(missing)}")
    return found


def measured(folder):
    """The deck's own measures of a run, from its run.log."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    text = path.read_text(errors="replace")
    try:
        return {name: figure(text, name, str(path)) for name, _, _ in SECOND_READING}
    except MeasureError as error:
        raise StudyError(str(error)) from error


def second_reading(found, deck):
    """Rows of measure, its value, the post script's range and whether they agree within the slack."""
    rows = []
    for name, figures_read, slack in SECOND_READING:
        low = min(found[figure_name] for figure_name in figures_read)
        high = max(found[figure_name] for figure_name in figures_read)
        value = deck[name]
        rows.append((name, value, figures_read, low, high, low - slack <= value <= high + slack))
    return rows


def second_table(rows):
    lines = [".. list-table:: Single edges measured by ngspice against the post script at "
             f"{SAMPLE_CORNER}", "   :header-rows: 1", "", "   * - Measure", "     - Value (ps)",
             "     - Post script", "     - Figure (ps)", "     - Agrees"]
    for name, value, figures_read, low, high, agrees in rows:
        span = f"{low:.2f}" if low == high else f"{low:.2f} to {high:.2f}"
        lines += [f"   * - {name}", f"     - {value:.2f}", f"     - {', '.join(figures_read)}",
                  f"     - {span}", f"     - {'yes' if agrees else 'no'}"]
    return lines


def limits():
    """The margin text of each judged figure, from the post script's list."""
    found = {}
    for name, relation, limit in timing.MARGINS:
        bound = limit.replace("_ps", "") if isinstance(limit, str) else f"{limit:g}"
        found[name] = f"{RELATION[relation]} {bound}"
    return found


def worst(values, sense):
    """The key whose value is greatest ('max') or least ('min'), the first one on a tie."""
    if not values:
        raise StudyError("no run to choose from")
    if sense not in ("min", "max"):
        raise StudyError(f"{sense} is neither min nor max")
    pick = max if sense == "max" else min
    return pick(values, key=lambda key: values[key])


def number(value, unit):
    """A figure to 0.01 ps, 0.1 mV or a whole count."""
    return {"ps": f"{value:.2f}", "mV": f"{value:.1f}"}.get(unit, f"{value:.0f}")


def worst_text(values, sense):
    if not sense:
        return ""
    if len(set(values.values())) == 1:
        return "all equal"
    return str(worst(values, sense))


def corner_table(runs):
    """runs: corner -> figures. A list-table of every figure at every corner, its margin and its worst corner."""
    names = list(runs)
    margins = limits()
    lines = [".. list-table:: Timing figures at the study's corners", "   :header-rows: 1", "",
             "   * - Figure", "     - Margin"] + [f"     - {corner}" for corner in names] + ["     - Worst"]
    for name, unit, sense in FIGURES:
        label = f"{name} ({unit})" if unit else name
        lines += [f"   * - {label}", f"     - {margins.get(name, '')}".rstrip()]
        lines += [f"     - {number(runs[corner][name], unit)}" for corner in names]
        lines.append(f"     - {worst_text({corner: runs[corner][name] for corner in names}, sense)}".rstrip())
    return lines


def startup_table(runs):
    lines = [".. list-table:: First channel and clkp periods to its window after each rstb release",
             "   :header-rows: 1", "", "   * - Corner"]
    releases = range(1, timing.RELEASES + 1)
    phases = [runs[next(iter(runs))][f"release{number}_phase_ps"] for number in releases]
    lines += [f"     - {phase:.0f} ps" for phase in phases]
    for corner, found in runs.items():
        lines.append(f"   * - {corner}")
        lines += [f"     - {found[f'release{number}_channel']:.0f} after {found[f'release{number}_periods']:.0f}"
                  for number in releases]
    return lines


def spread(values):
    count = len(values)
    mean = sum(values) / count
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    return mean, deviation


def sample_table(samples):
    """samples: sample number -> figures. Least, mean, greatest, standard deviation and worst sample."""
    margins = limits()
    lines = [".. list-table:: Timing figures over the mismatch samples", "   :header-rows: 1", "",
             "   * - Figure", "     - Margin", "     - Least", "     - Mean", "     - Greatest",
             "     - Standard deviation", "     - Worst sample"]
    for name, unit, sense in FIGURES:
        values = {sample: found[name] for sample, found in samples.items()}
        mean, deviation = spread(list(values.values()))
        label = f"{name} ({unit})" if unit else name
        lines += [f"   * - {label}", f"     - {margins.get(name, '')}".rstrip(),
                  f"     - {number(min(values.values()), unit)}", f"     - {number(mean, unit)}",
                  f"     - {number(max(values.values()), unit)}", f"     - {number(deviation, unit)}",
                  f"     - {worst_text(values, sense)}".rstrip()]
    return lines


def sample_folders(root, corner):
    found = {}
    for folder in root.glob(f"{corner}_sample_*"):
        suffix = folder.name.rsplit("_", 1)[1]
        if suffix.isdigit():
            found[int(suffix)] = folder
    return dict(sorted(found.items()))


def run(arguments):
    shutil.rmtree(RUNS.parent.parent, ignore_errors=True)
    return subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "timing"] + arguments,
                          cwd=ROOT, capture_output=True, text=True)


def study(count):
    """Runs the bench at every corner, then over count samples, and reads each run's figures.

    signoff sim's status is not used, because a run whose margins miss fails on purpose and is still
    tabled; a run that printed no figures is refused by figures().
    """
    names = corners(CONFIG.read_text())
    run([])
    runs = {corner: figures(RUNS / corner) for corner in names}
    reading = second_reading(runs[SAMPLE_CORNER], measured(RUNS / SAMPLE_CORNER))
    samples = {}
    if count:
        run(["--corner", SAMPLE_CORNER, "--samples", str(count)])
        folders = sample_folders(RUNS, SAMPLE_CORNER)
        if len(folders) != count:
            raise StudyError(f"{len(folders)} sample runs where {count} were asked for")
        samples = {number: figures(folder) for number, folder in folders.items()}
    return runs, samples, reading


def document(runs, samples, reading, made):
    lines = [f".. generated by make timing (python3 -m kulmo.timing_study) at commit {made}; do not edit", "",
             "Corners", "-------", ""] + corner_table(runs) + ["", "Start-up", "--------", ""]
    lines += startup_table(runs) + ["", "Second reading", "--------------", ""] + second_table(reading) + [""]
    if samples:
        odd = spread([found["window_odd_ps"] for found in samples.values()])
        worst_sample = worst({number: found["window_error_ps"] for number, found in samples.items()}, "max")
        lines += ["Mismatch", "--------", "",
                  f"{len(samples)} samples at {SAMPLE_CORNER}. The odd window has a standard deviation of "
                  f"{odd[1]:.2f} ps about a mean of {odd[0]:.2f} ps, and the largest window-edge error is "
                  f"{samples[worst_sample]['window_error_ps']:.2f} ps, in sample {worst_sample}.", ""]
        lines += sample_table(samples) + [""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kulmo.timing_study")
    parser.add_argument("--rst", type=Path, help="write the tables into this file")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples at tt_27, 0 for none")
    arguments = parser.parse_args(argv[1:])
    try:
        runs, samples, reading = study(arguments.samples)
    except (StudyError, OSError) as error:
        print(f"timing study: {error}", file=sys.stderr)
        return 1
    text = document(runs, samples, reading, commit())
    print(text)
    if arguments.rst:
        arguments.rst.write_text(text)
    missed = {corner: found["margins_missed"] for corner, found in (runs | {
        f"sample {number}": found for number, found in samples.items()}).items() if found["margins_missed"]}
    if missed:
        print(f"timing study: margins missed at {', '.join(missed)}", file=sys.stderr)
    differing = [name for name, _, _, _, _, agrees in reading if not agrees]
    if differing:
        print(f"timing study: ngspice's measure and the post script differ on {', '.join(differing)}",
              file=sys.stderr)
    return 1 if missed or differing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
