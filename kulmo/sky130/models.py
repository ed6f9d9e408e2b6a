"""Device parameters of the sky130A models that ngspice runs, read from the kit's combined model tree."""

import os
import re
from functools import lru_cache
from pathlib import Path

from kulmo.spice import SpiceError, cards, evaluate

TREE = Path("sky130A") / "libs.tech" / "combined"

# the switches that signoff's run header sets for a corner without mismatch
HEADER = {"mc_mm_switch": 0.0, "mc_pr_switch": 0.0, "corner_factor": 1.0, "process_mc_factor": 1.0,
          "mismatch_factor": 1.0}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# .option scale=1.0u of corners/all.spice: instance sizes are in um, bin limits in m
SCALE = 1e-6

# BSIM4 geometry and offset parameters whose names look like length, width or area terms of others
GEOMETRY = {"ll", "lw", "lwl", "lln", "lwn", "wl", "ww", "wwl", "wln", "wwn", "llc", "lwc", "lwlc", "wlc", "wwc",
            "wwlc"}

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}(?:\s*[-+*/]\s*[\w.()*/+,-]+)*|'[^']*'|[^\s{]+)")


class ModelError(ValueError):
    pass


class Names(dict):
    """Parameter expressions by lower-case name, each evaluated on first use over the others."""

    lower_case = True

    def __init__(self, expressions, fixed=(), parent=None):
        super().__init__(fixed)
        self.expressions = dict(expressions)
        self.parent = parent
        self.open = set()

    def __missing__(self, name):
        if name not in self.expressions:
            if self.parent is None:
                raise KeyError(name)
            return self.parent[name]
        if name in self.open:
            raise ModelError(f"{name} is defined in terms of itself")
        self.open.add(name)
        try:
            self[name] = evaluate(self.expressions[name], self)
        except (SpiceError, ZeroDivisionError) as error:
            raise ModelError(f"{name} = {self.expressions[name]}: {error}") from error
        finally:
            self.open.discard(name)
        return self[name]


def root(pdk_root=None):
    if not (pdk_root or os.environ.get("PDK_ROOT")):
        raise ModelError("PDK_ROOT is not set")
    folder = Path(pdk_root or os.environ["PDK_ROOT"]) / TREE
    if not folder.is_dir():
        raise ModelError(f"{folder} is missing")
    return folder


def read(path):
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    return path.read_text(errors="replace")


def assignments(text):
    return {name.lower(): expression for name, expression in ASSIGNMENT.findall(text)}


@lru_cache(maxsize=None)
def corner(process, pdk_root=None):
    """The global .params of the model tree at a process corner."""
    if process not in PROCESSES:
        raise ModelError(f"process {process} is not one of {', '.join(PROCESSES)}")
    folder = root(pdk_root) / "continuous"
    expressions = {}
    for name in (f"parameters_fet_{process}.spice", "parameters_cap_nom.spice", "models_global.spice"):
        for statement in cards(read(folder / name)):
            if statement.lower().startswith(".param"):
                expressions.update(assignments(statement[len(".param"):]))
    return Names(expressions, HEADER)


@lru_cache(maxsize=None)
def library(name, pdk_root=None):
    """Subcircuits and models of one model file, as their statements."""
    text = read(root(pdk_root) / "continuous" / name)
    subcircuits, models, current = {}, {}, None
    for statement in cards(text):
        fields = statement.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = subcircuits.setdefault(fields[1].lower(), [])
            current.append(statement)
        elif keyword == ".ends":
            current = None
        elif keyword == ".model":
            models[fields[1].lower()] = statement
        elif current is not None:
            current.append(statement)
    return subcircuits, models


def device(name, process, width, length, pdk_root=None):
    """The model parameters of a kit device of this width and length in um at a process corner.

    The bin is the one whose lmin <= L < lmax and wmin <= W < wmax. ngspice can take the neighbouring
    bin for a size exactly on a limit, where the kit's bins agree.
    Parameters that the subcircuit passes to its device (delvto) are evaluated for this size.
    """
    subcircuits, models = library("models_fet.spice", pdk_root)
    body = subcircuits.get(f"sky130_fd_pr__{name}")
    if body is None:
        raise ModelError(f"the kit has no device {name}")

    local = {"l": length, "w": width, "mult": 1.0, "nf": 1.0}
    expressions = {}
    instance = None
    for statement in body[1:]:
        if statement.lower().startswith(".param"):
            expressions.update(assignments(statement[len(".param"):]))
        elif statement.lower().startswith("m"):
            instance = statement
    if instance is None:
        raise ModelError(f"{name} has no device in its subcircuit")
    prefix = instance.split()[5].lower()
    for key in ("l", "w", "mult", "nf"):
        expressions.pop(key, None)
    names = Names(expressions, local, corner(process, pdk_root))
    passed = assignments(" ".join(instance.split()[6:]))

    for model, statement in models.items():
        if not model.startswith(prefix + "."):
            continue
        parameters = assignments(" ".join(statement.split()[3:]))
        try:
            limits = {key: float(parameters[key]) for key in ("lmin", "lmax", "wmin", "wmax")}
        except (KeyError, ValueError) as error:
            raise ModelError(f"{model} has no plain bin limit {error}") from error
        if limits["lmin"] <= length * SCALE < limits["lmax"] and limits["wmin"] <= width * SCALE < limits["wmax"]:
            values = Names(parameters, (), names)
            found = {key: values[key] for key in parameters if key not in ("level", "version")}
            binned(found, length * SCALE - 2 * found.get("lint", 0.0), width * SCALE - 2 * found.get("wint", 0.0))
            found["delvto"] = Names({"delvto": passed.get("delvto", "0")}, (), names)["delvto"]
            found["nrd"], found["nrs"] = names["nrd"], names["nrs"]
            found["bin"] = model
            return found
    raise ModelError(f"{name} of {width:g} um / {length:g} um lies in no bin of {prefix}")


def binned(parameters, length, width):
    """Adds each parameter's length, width and area terms (lP, wP, pP), as BSIM4 bins them in metres."""
    for name in list(parameters):
        keys = [prefix + name for prefix in "lwp"]
        terms = [0.0 if key in GEOMETRY else parameters.get(key, 0.0) for key in keys]
        if any(terms):
            parameters[name] += terms[0] / length + terms[1] / width + terms[2] / (length * width)


def mim_capacitance(width, length, pdk_root=None):
    """Capacitance in F of one cap_mim_m3_1 unit of this width and length in um, at nominal capacitors."""
    subcircuits, _ = library("models_capacitors.spice", pdk_root)
    body = subcircuits.get("sky130_fd_pr__cap_mim_m3_1")
    if body is None:
        raise ModelError("the kit has no cap_mim_m3_1")
    expressions = {}
    for statement in body[1:]:
        if statement.lower().startswith(".param"):
            expressions.update(assignments(statement[len(".param"):]))
    return Names(expressions, {"w": width, "l": length, "mult": 1.0}, corner("tt", pdk_root))["carea"]
