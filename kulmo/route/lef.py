"""Routing rules and current limits read from the kit's technology LEF."""

import math
import os
from dataclasses import dataclass, field
from pathlib import Path

from kulmo.sky130.rules import DBU

LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# The LEF states DCCURRENTDENSITY at Tj = 90 C and the block runs to 125 C. Black's equation,
# MTTF = A J^-n exp(Ea / kT), gives the same life at 125 C for J125 = J90 exp(Ea / (n k) (1/T125 - 1/T90)).
# n = 2 and Ea = 0.9 eV are taken, the upper end quoted for aluminium-copper lines, so that the
# derated limit errs towards wider wires.
BLACK_EXPONENT = 2.0
ACTIVATION_EV = 0.9
BOLTZMANN_EV = 8.617333262e-5
LEF_KELVIN = 90.0 + 273.15
HOT_KELVIN = 125.0 + 273.15
DERATING = math.exp(ACTIVATION_EV / (BLACK_EXPONENT * BOLTZMANN_EV) * (1 / HOT_KELVIN - 1 / LEF_KELVIN))


@dataclass
class Metal:
    name: str
    direction: str
    width: int
    # (width above which the spacing applies, spacing) rows, widest last, in nm
    spacing: list
    area: float
    # mA per um of width at 125 C, None where the LEF gives none
    current: float


@dataclass
class Cut:
    name: str
    size: int
    space: int
    below: tuple
    above: tuple
    # mA per cut at 125 C, None where the LEF gives none
    current: float

    @property
    def margin(self):
        """The cut's distance from every edge of a junction that encloses it on both metals."""
        return max(self.below + self.above)

    @property
    def pad(self):
        return self.size + 2 * self.margin


@dataclass
class Technology:
    path: Path
    metals: dict = field(default_factory=dict)
    cuts: dict = field(default_factory=dict)
    # cut layer between two metals, keyed by the pair
    between: dict = field(default_factory=dict)

    def metal(self, name):
        if name not in self.metals:
            raise ValueError(f"layer = {name!r} is not a routing layer of {self.path} "
                             f"({', '.join(self.metals)})")
        return self.metals[name]


def default_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the technology LEF cannot be found")
    return Path(root) / LEF


def to_dbu(path, line, value):
    units = value / DBU
    if abs(units - round(units)) > 1e-6:
        raise ValueError(f"{path}:{line}: {value} um is not a whole number of database units")
    return round(units)


BLOCKS = {"LAYER", "END", "VIA", "VIARULE", "SITE", "MACRO", "UNITS", "PROPERTYDEFINITIONS"}
# keywords that may begin a line inside a statement begun on an earlier line
CONTINUED = {"SPACINGTABLE": {"PARALLELRUNLENGTH", "WIDTH"},
             "DCCURRENTDENSITY": {"WIDTH", "CUTAREA", "TABLEENTRIES"},
             "ACCURRENTDENSITY": {"FREQUENCY", "WIDTH", "CUTAREA", "TABLEENTRIES"}}


def statements(path):
    """(line number, words, closed) of every statement of a LEF file, comments taken out.

    A statement ends at ';' (closed) or, for block keywords such as LAYER and END, at the end
    of its line (not closed), so a layer definition is told from a LAYER statement in a via.
    A line that begins with a keyword while an earlier line's statement is still open is
    refused, because a lost ';' would otherwise swallow the next statement unseen.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"technology LEF {path} cannot be read: {error}") from None
    words, start = [], None
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split("#", 1)[0]
        first = code.split()[0] if code.split() else ""
        if (words and first.isupper() and first.replace("_", "").isalnum()
                and first not in CONTINUED.get(words[0], ())):
            raise ValueError(f"{path}:{start}: statement '{' '.join(words)}' is not closed by ';' "
                             f"before line {number}")
        for word in code.replace(";", " ; ").split():
            if start is None:
                start = number
            if word == ";":
                yield start, words, True
                words, start = [], None
            else:
                words.append(word)
        if words and start == number and words[0] in BLOCKS:
            yield start, words, False
            words, start = [], None
    if words:
        raise ValueError(f"{path}:{start}: statement '{' '.join(words)}' is not closed by ';'")


# word counts of the statements read inside a layer
WORDS = {"TYPE": 2, "DIRECTION": 2, "WIDTH": 2, "SPACING": 2, "AREA": 2, "ENCLOSURE": 4}


def number(path, line, word):
    try:
        return float(word)
    except ValueError:
        raise ValueError(f"{path}:{line}: '{word}' is not a number") from None


def read(path=None):
    """Metals and cuts of a technology LEF with their rules in nm and currents derated to 125 C."""
    path = Path(path) if path is not None else default_path()
    layers, order, current = {}, [], None
    for line, words, closed in statements(path):
        head = words[0]
        if head == "LAYER" and len(words) == 2 and not closed:
            current = {"name": words[1], "line": line}
            layers[words[1]] = current
            order.append(words[1])
        elif head == "END" and current is not None and words[1:] == [current["name"]]:
            current = None
        elif current is None:
            continue
        elif head in WORDS and len(words) != WORDS[head]:
            raise ValueError(f"{path}:{line}: '{' '.join(words)}' is not read here")
        elif head == "TYPE":
            current["type"] = words[1]
        elif head == "DIRECTION":
            current["direction"] = words[1]
        elif head == "WIDTH":
            current["width"] = to_dbu(path, line, number(path, line, words[1]))
        elif head == "SPACING":
            current["space"] = to_dbu(path, line, number(path, line, words[1]))
        elif head == "SPACINGTABLE":
            starts = range(3, len(words), 3)
            if (words[1:3] != ["PARALLELRUNLENGTH", "0"] or (len(words) - 3) % 3
                    or any(words[index] != "WIDTH" for index in starts)):
                raise ValueError(f"{path}:{line}: spacing table '{' '.join(words)}' is not read here")
            current["spacing"] = [(to_dbu(path, line, number(path, line, words[index + 1])),
                                   to_dbu(path, line, number(path, line, words[index + 2]))) for index in starts]
        elif head == "AREA":
            current["area"] = number(path, line, words[1])
        elif head == "ENCLOSURE":
            if words[1] not in ("BELOW", "ABOVE"):
                raise ValueError(f"{path}:{line}: '{' '.join(words)}' is not read here")
            current[words[1].lower()] = tuple(to_dbu(path, line, number(path, line, word)) for word in words[2:])
        elif head == "DCCURRENTDENSITY":
            if len(words) != 3 or words[1] != "AVERAGE":
                raise ValueError(f"{path}:{line}: '{' '.join(words)}' is not an average current density")
            current["current"] = number(path, line, words[2]) * DERATING

    technology = Technology(path)
    routing = [name for name in order if layers[name].get("type") == "ROUTING"]
    for name in routing:
        layer = layers[name]
        missing = [key for key in ("direction", "width", "spacing", "area") if key not in layer]
        if missing:
            raise ValueError(f"{path}:{layer['line']}: layer {name} gives no {', '.join(missing)}")
        technology.metals[name] = Metal(name, layer["direction"], layer["width"], layer["spacing"],
                                        layer["area"], layer.get("current"))
    for position, name in enumerate(order):
        layer = layers[name]
        if layer.get("type") != "CUT" or not 0 < position < len(order) - 1:
            continue
        lower, upper = order[position - 1], order[position + 1]
        if lower not in technology.metals or upper not in technology.metals:
            continue
        missing = [key for key in ("width", "space", "below", "above") if key not in layer]
        if missing:
            raise ValueError(f"{path}:{layer['line']}: layer {name} gives no {', '.join(missing)}")
        technology.cuts[name] = Cut(name, layer["width"], layer["space"], layer["below"], layer["above"],
                                    layer.get("current"))
        technology.between[lower, upper] = name
    if not technology.metals:
        raise ValueError(f"technology LEF {path} holds no routing layer")
    return technology
