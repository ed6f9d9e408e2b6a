"""Hand sizing of the analog core beside its simulated operating point, and the linearity sweep.

Run by make sizing: python3 -m kulmo.sizing --rst doc/sizing_tables.rst
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kulmo.measure import MeasureError
from kulmo.measure import fft
from kulmo.measure.hand import VACUUM_PERMITTIVITY
from kulmo.measure.record import INTEGRATION_TIME, LOAD, figure
from kulmo.measure.simulate import frontend_decks, simulate
from kulmo.sky130.models import ModelError, device, mim_capacitance
from kulmo.spice import SpiceError, cards, number

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "blocks" / "frontend4" / "core4.spice"
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
CONFIG = ROOT / "signoff" / "sizing.toml"
SWEEP = ROOT / "build" / "sizing"

# operating conditions of the benches
REFERENCE = 20e-6
COMMON_MODE = 1.2
PEAK_DIFFERENTIAL = 0.2

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
CHARGE = 1.602176634e-19
SILICON = 11.7

# intrinsic carrier density in cm^-3, the unit of the models' ndep and nsd
INTRINSIC = 1.45e10
ZERO_CELSIUS = 273.15

RATIO_LOW, RATIO_HIGH = 0.5, 2.0
STANDING_RATIO = 2.0

# the sweep's corners and variants, each a change of core4's sizes
SWEEP_CORNERS = ("tt_27", "tt_m40", "ff_m40")
ALPHA_UNITS = (8, 15, 30, 60)
RS_WIDTHS = (3.0, 4.0, 5.0)
CHOSEN = {"alpha_units": 15, "rs_width": 4.0}


class SizingError(ValueError):
    pass


# core4's sizes

def sizes(text):
    """Every transistor and capacitor of core4.spice as subcircuit.element: model, w, l, m."""
    found, current = {}, None
    for line in cards(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            line = line.split("$")[0]
            options = {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
            models = [field for field in re.sub(r"\w+\s*=\s*\S+", "", line).split()[1:]
                      if field.lower().startswith("sky130_fd_pr__")]
            if not models:
                continue
            try:
                found[f"{current}.{fields[0].lower()}"] = {
                    "model": models[-1][len("sky130_fd_pr__"):],
                    "w": number(options["w"]), "l": number(options["l"]), "m": number(options.get("m", "1"))}
            except (KeyError, SpiceError) as error:
                raise SizingError(f"{line}: no size ({error})") from error
    return found


def corners(text):
    """Name, process, temperature and supply of every corner of a limits file."""
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"limits file: {error}") from error
    found = []
    for corner in table.get("corner", []):
        try:
            found.append((corner["name"], corner["process"], float(corner["temp"]), float(corner["vdd"])))
        except KeyError as error:
            raise SizingError(f"limits file: a corner has no {error}") from error
        except (TypeError, ValueError) as error:
            raise SizingError(f"limits file: corner {corner.get('name')}: {error}") from error
    names = [name for name, _, _, _ in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SizingError(f"limits file names corner {', '.join(twice)} twice")
    return found


# device equations

class Device:
    """Square law with the bulk-charge factor, mobility degradation and velocity saturation, from one
    bin of the kit's models."""

    def __init__(self, model, process, temperature, width, length, pdk_root=None):
        parameters = device(model, process, width, length, pdk_root)
        self.bin = parameters["bin"]
        self.p = parameters
        self.ratio = (temperature + ZERO_CELSIUS) / (parameters.get("tnom", 27.0) + ZERO_CELSIUS)
        self.width = width * 1e-6 - 2 * parameters["wint"]
        self.length = length * 1e-6 - 2 * parameters["lint"]
        self.oxide = parameters.get("epsrox", 3.9) * VACUUM_PERMITTIVITY / parameters["toxe"]
        # surface potential as BSIM4 takes it, 0.4 V plus vt ln(ndep / ni) at the model's tnom
        self.thermal = BOLTZMANN_OVER_CHARGE * (parameters.get("tnom", 27.0) + ZERO_CELSIUS)
        self.surface = 0.4 + self.thermal * math.log(parameters["ndep"] / INTRINSIC)
        # lpeb scales the body effect of a short device
        self.body = math.sqrt(1 + parameters.get("lpeb", 0.0) / self.length)

    def threshold(self, source_body=0.0):
        """Threshold magnitude with the body at source_body below the source."""
        p = self.p
        body = self.body * p["k1"] * (math.sqrt(self.surface + source_body) - math.sqrt(self.surface))
        body += p["k2"] * source_body
        # lateral non-uniform doping raises the threshold of a short device, and the short-channel
        # roll-off (dvt0, dvt1, dvt2) lowers it
        lateral = p["k1"] * (math.sqrt(1 + p.get("lpe0", 0.0) / self.length) - 1) * math.sqrt(self.surface)
        return (abs(p["vth0"] + p["delvto"]) + p["kt1"] * (self.ratio - 1) + body + lateral
                - self.roll_off(source_body))

    def roll_off(self, source_body):
        p = self.p
        if not p.get("dvt0", 0.0):
            return 0.0
        silicon = SILICON * VACUUM_PERMITTIVITY
        depletion = math.sqrt(2 * silicon * (self.surface + source_body) / (CHARGE * p["ndep"] * 1e6))
        characteristic = (math.sqrt(silicon * p["toxe"] * depletion / (p.get("epsrox", 3.9) * VACUUM_PERMITTIVITY))
                          * (1 - p.get("dvt2", 0.0) * source_body))
        factor = 0.5 * p["dvt0"] / (math.cosh(p["dvt1"] * self.length / characteristic) - 1)
        built_in = self.thermal * math.log(p["ndep"] * p.get("nsd", 1e20) / INTRINSIC**2)
        return factor * (built_in - self.surface)

    def body_factor(self, source_body):
        """The threshold's slope against the source-body voltage."""
        return self.body * self.p["k1"] / (2 * math.sqrt(self.surface + source_body)) + self.p["k2"]

    def mobility(self, overdrive, source_body):
        p = self.p
        field = (overdrive + 2 * self.threshold(source_body)) / p["toxe"]
        ua = p["ua"] + p.get("ua1", 0.0) * (self.ratio - 1)
        ub = p["ub"] + p.get("ub1", 0.0) * (self.ratio - 1)
        return p["u0"] * self.ratio ** p["ute"] / (1 + ua * field + ub * field**2)

    def current(self, overdrive, source_body):
        """Saturated drain current at this overdrive."""
        mobility = self.mobility(overdrive, source_body)
        velocity = abs(self.p["vsat"]) - self.p.get("at", 0.0) * (self.ratio - 1)
        saturation = 2 * velocity / mobility * self.length
        bulk = 1 + self.body_factor(source_body)
        return (mobility * self.oxide * self.width / self.length * overdrive**2 / (2 * bulk)
                / (1 + overdrive / saturation))

    def overdrive(self, current, source_body):
        """Overdrive that carries this saturated current, by bisection."""
        low, high = 0.0, 3.0
        if self.current(high, source_body) < current:
            raise SizingError(f"{self.bin} cannot carry {current * 1e6:.1f} uA")
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if self.current(middle, source_body) < current else (low, middle)
        return (low + high) / 2

    def transconductance(self, current, source_body):
        overdrive = self.overdrive(current, source_body)
        step = 1e-4
        rise = self.current(overdrive + step, source_body) - self.current(overdrive - step, source_body)
        return rise / (2 * step)

    def body_transconductance(self, current, source_body):
        """Fall of the current as the source rises over the body, the gate held."""
        gate = self.threshold(source_body) + self.overdrive(current, source_body)
        step = 1e-4
        raised = self.current(gate - self.threshold(source_body + step), source_body + step)
        return (current - raised) / step

    def triode_resistance(self, overdrive, source_body):
        """Resistance at zero drain-source voltage, the channel and its source and drain in series."""
        p = self.p
        channel = 1 / (self.mobility(overdrive, source_body) * self.oxide * self.width / self.length * overdrive)
        access = (p.get("rdswmin", 0.0) + p["rdsw"] / (1 + p.get("prwg", 0.0) * overdrive)) / (self.width * 1e6) ** p["wr"]
        diffusion = p["rsh"] * (p["nrd"] + p["nrs"])
        return channel + access + diffusion


def hand(core, process, temperature, vdd=1.8, pdk_root=None):
    """The core's sizing figures from hand equations at one corner."""
    def unit(name):
        if name not in core:
            raise SizingError(f"core4 has no {name}")
        return core[name]

    def make(name):
        size = unit(name)
        return Device(size["model"], process, temperature, size["w"], size["l"], pdk_root)

    def strength(name):
        size = unit(name)
        return size["w"] * size["m"]

    # currents from the mirror ratios; each tail copies one half of the tail reference, which vbp
    # feeds from the common-mode leg
    leg = REFERENCE * strength("bias4.xn1") / strength("bias4.xn0")
    tail_reference = leg * strength("bias4.xpt") / strength("bias4.xp0")
    tail = tail_reference / 2 * strength("gm4.xt1") / strength("bias4.xnp")
    replica = leg * strength("bias4.xpr") / strength("bias4.xp0")
    common = leg * strength("gm4.xc1") / strength("bias4.xp0")
    pair_current = tail - replica / 2

    # pair, with its source found by iteration
    pair = make("gm4.xm1")
    fingers = unit("gm4.xm1")["m"]
    finger_current = pair_current / fingers
    source = 0.3
    for _ in range(50):
        source = COMMON_MODE - pair.threshold(source) - pair.overdrive(finger_current, source)
    gm = fingers * pair.transconductance(finger_current, source)
    gmb = fingers * pair.body_transconductance(finger_current, source)

    # R_S from the replica's overdrive, both with their sources on the pair's
    rs_half = make("gm4.xr1")
    copy = make("bias4.xrr")
    gate = copy.threshold(source) + copy.overdrive(replica / unit("bias4.xrr")["m"], source)
    rs_overdrive = gate - rs_half.threshold(source)
    if rs_overdrive <= 0:
        raise SizingError("the replica's gate voltage leaves R_S off")
    rs = 2 * rs_half.triode_resistance(rs_overdrive, source) / unit("gm4.xr1")["m"]

    stage = 2 * gm / (2 + (gm + gmb) * rs)
    capacitor = unit("channel4.xcp")
    integration = capacitor["m"] * mim_capacitance(capacitor["w"], capacitor["l"], pdk_root)
    total = integration + LOAD
    standing = pair_current - common
    peak = stage * PEAK_DIFFERENTIAL / 2

    reset = make("channel4.xrp")
    reset_resistance = reset.triode_resistance(vdd - reset.threshold(0.0), 0.0) / unit("channel4.xrp")["m"]

    return {
        "gm_ms": gm * 1e3, "gmb_ms": gmb * 1e3, "rs_kohm": rs / 1e3, "gm_rs": gm * rs,
        "gm_stage_ms": stage * 1e3, "ci_ff": integration * 1e15, "gain": stage * INTEGRATION_TIME / total,
        "pair_ua": pair_current * 1e6, "alpha": common / pair_current, "standing_ua": standing * 1e6,
        "peak_ua": peak * 1e6, "standing_ratio": standing / peak,
        "cm_drop_mv": standing * INTEGRATION_TIME / total * 1e3,
        "reset_tau_ps": total * reset_resistance * 1e12,
    }


# the table

QUANTITIES = (
    ("gm_ms", "gm of the pair", "mS"),
    ("gmb_ms", "gmb of the pair", "mS"),
    ("rs_kohm", "R_S", "kOhm"),
    ("gm_rs", "gm R_S", ""),
    ("gm_stage_ms", "Gm", "mS"),
    ("gain", "channel gain G at DC", "V/V"),
    ("pair_ua", "I0, pair current a side", "uA"),
    ("alpha", "alpha", ""),
    ("standing_ua", "standing current a side", "uA"),
    ("peak_ua", "peak signal current a side", "uA"),
    ("standing_ratio", "standing over peak", ""),
    ("cm_drop_mv", "common-mode drop in a window", "mV"),
    ("reset_tau_ps", "reset time constant", "ps"),
)


def simulated(text, where):
    """The sizing bench's figures from its run.log, each printed exactly once."""
    try:
        return {name: figure(text, name, where) for name, _, _ in QUANTITIES}
    except MeasureError as error:
        raise SizingError(str(error)) from error


def marks(name, hand_value, simulated_value):
    """Remarks on one row: a ratio outside 0.5 to 2, a standing-current ratio under 2."""
    if name not in {quantity for quantity, _, _ in QUANTITIES}:
        raise SizingError(f"{name} is not a quantity of the study")
    found = []
    ratio = simulated_value / hand_value if hand_value else math.inf
    if not RATIO_LOW <= ratio <= RATIO_HIGH:
        found.append("ratio outside 0.5 to 2")
    if name == "standing_ratio" and min(hand_value, simulated_value) < STANDING_RATIO:
        found.append("under 2")
    return ratio, found


def worst(values, sense):
    """The corner whose value is least ('min') or greatest ('max'), the first one on a tie."""
    if not values:
        raise SizingError("no corner to choose from")
    if sense not in ("min", "max"):
        raise SizingError(f"{sense} is neither min nor max")
    pick = min if sense == "min" else max
    return pick(values, key=lambda corner: values[corner])


def table(rows):
    """rows: corner -> (hand, simulated). Lines of two reStructuredText list-tables, the values by
    corner and the ratios of simulated over hand with their remarks."""
    names = list(rows)
    header = ["   * - Quantity"] + [f"     - {corner}" for corner in names]
    values = [".. list-table:: Hand and simulated values", "   :header-rows: 1", ""]
    values += header
    ratios = [".. list-table:: Simulated over hand", "   :header-rows: 1", ""] + header
    for name, label, unit in QUANTITIES:
        label = f"{label} ({unit})" if unit else label
        for index, kind in enumerate(("hand", "simulated")):
            values.append(f"   * - {label}, {kind}")
            values += [f"     - {rows[corner][index][name]:.4g}" for corner in names]
        ratios.append(f"   * - {label}")
        for corner in names:
            ratio, remarks = marks(name, *(rows[corner][index][name] for index in (0, 1)))
            ratios.append(f"     - {ratio:.3f}" + (f" ({', '.join(remarks)})" if remarks else ""))
    return values + [""] + ratios


# the linearity sweep

def variant(text, alpha_units, rs_width):
    """core4's text with the common-mode sources and the R_S halves resized."""
    changed = text
    for name in ("XC1", "XC2"):
        changed, count = re.subn(rf"^({name} .*pfet_01v8 W=\S+ L=\S+ m=)\d+", rf"\g<1>{alpha_units}", changed,
                                 flags=re.MULTILINE)
        if count != 1:
            raise SizingError(f"core4 has no single {name} line to resize")
    for name in ("XR1", "XR2"):
        changed, count = re.subn(rf"^({name} .*nfet_01v8 W=)\S+", rf"\g<1>{rs_width:g}", changed, flags=re.MULTILINE)
        if count != 1:
            raise SizingError(f"core4 has no single {name} line to resize")
    return changed


def variants():
    found = {(units, CHOSEN["rs_width"]) for units in ALPHA_UNITS}
    found |= {(CHOSEN["alpha_units"], width) for width in RS_WIDTHS}
    return sorted(found)


def variant_name(alpha_units, rs_width):
    return f"sweep_cm{alpha_units}_rs{rs_width:g}".replace(".", "p")


def run_variant(alpha_units, rs_width):
    """The fft bench on core4 with ideal phases, so that the sweep sees the core alone."""
    name = variant_name(alpha_units, rs_width)
    schematic = SWEEP / name / "core4.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(variant(CORE.read_text(), alpha_units, rs_width))
    deck = SWEEP / name / "fft.sp"
    deck.write_text(frontend_decks().deck("fft", core4=True))
    return simulate(f"sizing/{name}", "fft", deck, SWEEP_CORNERS, schematic, "python3 -m kulmo.measure.fft")


def linearity(folder):
    """SFDR and HD3 of one fft run folder, HD3 from its bin of the interleaved spectrum."""
    try:
        time, clock, _, outputs = fft.read(Path(folder) / "fft.dat")
        samples, _ = fft.sample(time, clock, outputs)
        figures = fft.figures(samples)
    except MeasureError as error:
        raise SizingError(f"{folder}: {error}") from error
    bins = fft.power(samples)
    third = fft.fold(3 * fft.CYCLES, fft.SAMPLES)
    return figures["sfdr_dbc"], 10 * math.log10(bins[third] / bins[fft.CYCLES])


def sweep_rows(core_text, pdk_root=None):
    limits = {name: (process, temperature, vdd) for name, process, temperature, vdd in corners(LIMITS.read_text())}
    with ThreadPoolExecutor(max_workers=2) as pool:
        folders = dict(zip(variants(), pool.map(lambda args: run_variant(*args), variants())))
    rows = []
    for (units, width), folder in folders.items():
        changed = sizes(variant(core_text, units, width))
        for corner in SWEEP_CORNERS:
            process, temperature, vdd = limits[corner]
            figures = hand(changed, process, temperature, vdd, pdk_root)
            sfdr, third = linearity(folder / corner)
            rows.append((units, width, corner, figures["alpha"], figures["rs_kohm"], figures["standing_ratio"],
                         sfdr, third))
    return rows


def sweep_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Common-mode units", "     - R_S half width (um)",
             "     - Corner", "     - alpha (hand)", "     - R_S (hand, kOhm)", "     - Standing over peak (hand)",
             "     - SFDR (dBc)", "     - HD3 (dBc)"]
    for units, width, corner, alpha, rs, ratio, sfdr, third in rows:
        chosen = " (chosen)" if (units, width) == (CHOSEN["alpha_units"], CHOSEN["rs_width"]) else ""
        lines += [f"   * - {units}{chosen}", f"     - {width:g}", f"     - {corner}", f"     - {alpha:.3f}",
                  f"     - {rs:.3f}", f"     - {ratio:.2f}{' (under 2)' if ratio < STANDING_RATIO else ''}",
                  f"     - {sfdr:.2f}", f"     - {third:.2f}"]
    return lines


# the study

def compare(run_folder, core_text, limits_text, pdk_root=None):
    """corner -> (hand, simulated) for every corner of the limits file."""
    core = sizes(core_text)
    rows = {}
    for name, process, temperature, vdd in corners(limits_text):
        log = Path(run_folder) / name / "run.log"
        if not log.is_file():
            raise SizingError(f"{log} is missing")
        rows[name] = (hand(core, process, temperature, vdd, pdk_root),
                      simulated(log.read_text(errors="replace"), str(log)))
    if not rows:
        raise SizingError("the limits file names no corner")
    return rows


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "an unknown commit"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kulmo.sizing")
    parser.add_argument("--rst", type=Path, help="write the tables into this file")
    parser.add_argument("--no-sweep", action="store_true", help="leave the linearity sweep out")
    arguments = parser.parse_args(argv[1:])

    try:
        shutil.rmtree(ROOT / "build" / "signoff" / "sizing.sim.sizing", ignore_errors=True)
        subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "sizing"], cwd=ROOT, check=True,
                       capture_output=True, text=True)
        run_folder = ROOT / "build" / "signoff" / "sizing.sim.sizing" / "spec" / "sizing"
        rows = compare(run_folder, CORE.read_text(), LIMITS.read_text())
        sweep = [] if arguments.no_sweep else sweep_rows(CORE.read_text())
    except (SizingError, ModelError, subprocess.CalledProcessError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    ratios = {corner: by_run["standing_ratio"] for corner, (_, by_run) in rows.items()}
    least = worst(ratios, "min")
    lines = [f".. generated by make sizing (python3 -m kulmo.sizing) at commit {commit()}; do not edit", "",
             "Hand and simulated figures", "--------------------------", ""]
    lines += table(rows)
    lines += ["", f"The least simulated standing-current ratio is {ratios[least]:.2f}, at {least}.", ""]
    if sweep:
        lines += ["Linearity sweep", "---------------", ""] + sweep_table(sweep) + [""]
    text = "\n".join(lines)
    print(text)
    if arguments.rst:
        arguments.rst.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
