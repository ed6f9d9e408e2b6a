"""The primitive cells that are built and signed off."""

import random

import klayout.db as kdb

from kulmo.primitives.centroid import mirror, pair
from kulmo.primitives.mim import mim_array, top_ports
from kulmo.primitives.mos import mos_unit
from kulmo.primitives.ring import guard_ring
from kulmo.primitives.rows import routed_rows
from kulmo.primitives.stitch import tap_stitching
from kulmo.sky130.rules import DBU


def unit(device, w, l, fingers, dummies):
    return {"device": device, "w": w, "l": l, "fingers": fingers, "dummies": dummies}


MOS_UNITS = {
    "nmos_a": unit(device="nfet_01v8", w=1.0, l=0.15, fingers=2, dummies=1),
    "nmos_b": unit(device="nfet_01v8", w=2.0, l=0.5, fingers=4, dummies=1),
    "nmos_c": unit(device="nfet_01v8", w=5.0, l=1.0, fingers=8, dummies=2),
    "pmos_a": unit(device="pfet_01v8", w=1.0, l=0.15, fingers=2, dummies=1),
    "pmos_b": unit(device="pfet_01v8", w=3.0, l=0.5, fingers=4, dummies=1),
    "pmos_c": unit(device="pfet_01v8", w=4.0, l=1.0, fingers=6, dummies=2),
    "nlvt_a": unit(device="nfet_01v8_lvt", w=0.42, l=0.15, fingers=1, dummies=1),
    "nlvt_b": unit(device="nfet_01v8_lvt", w=1.0, l=0.15, fingers=4, dummies=1),
    "nlvt_c": unit(device="nfet_01v8_lvt", w=2.0, l=0.5, fingers=3, dummies=2),
    # wide enough for a second tap row
    "nmos_w": unit(device="nfet_01v8", w=20.0, l=0.15, fingers=2, dummies=1),
    "pmos_w": unit(device="pfet_01v8", w=20.0, l=0.15, fingers=2, dummies=1),
}

RINGS = {
    "ring_nmos": {"kind": "p", "unit": unit(device="nfet_01v8", w=1.0, l=0.15, fingers=2, dummies=1)},
    "ring_pmos": {"kind": "n", "unit": unit(device="pfet_01v8", w=2.0, l=0.5, fingers=4, dummies=1)},
    "ring_nlvt": {"kind": "p", "unit": unit(device="nfet_01v8_lvt", w=4.0, l=0.15, fingers=6, dummies=2),
                  "clearance": 0.5, "width": 0.455},
}

# rows of pfet units, bottom first; taps_c is tall enough to need tap rows inside
STITCHES = {
    "taps_a": [[unit(device="pfet_01v8", w=1.0, l=0.15, fingers=2, dummies=1)] * 2],
    "taps_b": [[unit(device="pfet_01v8", w=2.0, l=0.5, fingers=4, dummies=1)] * 2] * 2,
    "taps_c": [[unit(device="pfet_01v8", w=5.0, l=1.0, fingers=4, dummies=1)] * 2] * 4,
}

# pair_e is the size of the front end's input pair, 16 um / 0.25 um a side
PAIRS = {
    "pair_a": {**unit(device="nfet_01v8", w=1.0, l=0.15, fingers=2, dummies=1), "pattern": "ABBA"},
    "pair_b": {**unit(device="nfet_01v8_lvt", w=2.0, l=0.5, fingers=2, dummies=1), "pattern": "ABBA"},
    "pair_c": {**unit(device="pfet_01v8", w=4.0, l=1.0, fingers=4, dummies=2), "pattern": "ABBA"},
    "pair_d": {**unit(device="nfet_01v8", w=1.0, l=0.15, fingers=2, dummies=1), "pattern": "ABBA-BAAB"},
    "pair_e": {**unit(device="nfet_01v8", w=2.0, l=0.25, fingers=2, dummies=1), "pattern": "ABBA-BAAB"},
    "pair_f": {**unit(device="nfet_01v8", w=5.0, l=1.0, fingers=4, dummies=2), "pattern": "ABBA-BAAB"},
}

MIRRORS = {
    "mirror_a": {**unit(device="nfet_01v8", w=2.0, l=1.0, fingers=4, dummies=1), "ratio": (1, 1)},
    "mirror_b": {**unit(device="nfet_01v8", w=1.0, l=0.5, fingers=2, dummies=1), "ratio": (1, 4)},
    "mirror_c": {**unit(device="pfet_01v8", w=4.0, l=1.0, fingers=2, dummies=2), "ratio": (2, 3)},
}

# caparray_c is one channel quad of the front end, caparray_d binary-weighted and caparray_e
# a 1:3 ratio
ARRAYS = {
    "caparray_a": {"w": 10.0, "l": 10.0, "groups": (4, 4)},
    "caparray_b": {"w": 7.75, "l": 7.75, "groups": (8, 8, 8, 8)},
    "caparray_c": {"w": 9.0, "l": 9.0, "groups": (6,) * 8},
    "caparray_d": {"w": 5.0, "l": 5.0, "groups": (1, 2, 4, 8)},
    "caparray_e": {"w": 8.0, "l": 8.0, "groups": (2, 6)},
}



def scrambled_nets(seed):
    """Two-port nets over the ports of four nmos_b and four pmos_b units left once vdd and vss are taken."""
    ports = [(row, index, port) for row in ("bottom", "top") for index in range(4) for port in "dgsb"]
    nets = {"vdd": [("top", index, "s") for index in range(4)],
            "vss": [("bottom", index, "b") for index in range(4)]}
    rest = [port for port in ports if port not in nets["vdd"] + nets["vss"]]
    random.Random(seed).shuffle(rest)
    for index in range(0, len(rest), 2):
        nets[f"n{index // 2}"] = rest[index:index + 2]
    return nets


def with_ports(nets, **more):
    """The nets with more ports added to some of them, and new nets where none of that name exists."""
    joined = {net: list(ports) for net, ports in nets.items()}
    for net, ports in more.items():
        joined.setdefault(net, []).extend(ports)
    return joined


def every(row, count, port):
    return [(row, index, port) for index in range(count)]


# route_a is two inverters in parallel. route_b is a differential pair on a 2 mA tail with
# current-source loads, its outputs a mirrored pair and its bodies on their own nets, so that
# only the tail, vdd and the outputs carry current. route_c has nets scrambled with a fixed
# seed, which gives a constraint chain seven deep, and a 2 mA net on its own pair of units.
ROUTES = {
    "route_a": {
        "cells": {"n": MOS_UNITS["nmos_a"], "p": MOS_UNITS["pmos_a"]},
        "units": {"bottom": [("n", False)] * 2, "top": [("p", False)] * 2},
        "layers": ("met1", "met2"),
        "nets": {"in": every("bottom", 2, "g") + every("top", 2, "g"),
                 "out": every("bottom", 2, "d") + every("top", 2, "d"),
                 "vss": every("bottom", 2, "s") + every("bottom", 2, "b"),
                 "vdd": every("top", 2, "s") + every("top", 2, "b")},
    },
    "route_b": {
        "cells": {"pair": MOS_UNITS["nmos_c"], "tail": MOS_UNITS["nmos_c"],
                  "load": unit(device="pfet_01v8", w=4.0, l=1.0, fingers=8, dummies=2)},
        "units": {"bottom": [("pair", False), ("tail", False), ("pair", True)],
                  "top": [("load", False), ("load", True)]},
        "layers": ("met1", "met2"),
        "nets": {"outp": [("bottom", 0, "d"), ("top", 0, "d")],
                 "outn": [("bottom", 2, "d"), ("top", 1, "d")],
                 "tail": [("bottom", 0, "s"), ("bottom", 2, "s"), ("bottom", 1, "d")],
                 "vdd": every("top", 2, "s"),
                 "pbias": every("top", 2, "g"),
                 "sub": every("bottom", 3, "b"),
                 "nwell": every("top", 2, "b")},
        "pairs": [("outp", "outn")],
        "currents": {"tail": 2.0, "vdd": 2.0, "outp": 1.0, "outn": 1.0},
        "labels": {("bottom", 0, "g"): "inp", ("bottom", 2, "g"): "inn", ("bottom", 1, "g"): "nbias",
                   ("bottom", 1, "s"): "vss"},
    },
    "route_c": {
        "cells": {"n": MOS_UNITS["nmos_b"], "p": MOS_UNITS["pmos_b"],
                  "sink": unit(device="nfet_01v8", w=2.0, l=0.5, fingers=12, dummies=1),
                  "source": unit(device="pfet_01v8", w=3.0, l=0.5, fingers=12, dummies=1)},
        "units": {"bottom": [("n", False)] * 4 + [("sink", False)], "top": [("p", False)] * 4 + [("source", False)]},
        "layers": ("met2", "met3"),
        "nets": with_ports(scrambled_nets(101), vss=[("bottom", 4, "b")],
                           drive=[("bottom", 4, "d"), ("top", 4, "d")]),
        "currents": {"drive": 2.0},
        "labels": {("bottom", 4, "g"): "sink_g", ("bottom", 4, "s"): "sink_s",
                   ("top", 4, "g"): "source_g", ("top", 4, "s"): "source_s", ("top", 4, "b"): "source_b"},
    },
}

def matched():
    """Each cell whose placement the centroid check reads back, with the check's arguments."""
    for name in PAIRS:
        yield name, ["--groups", "da", "db", "--ratio", "1:1"]
    for name, entry in MIRRORS.items():
        yield name, ["--groups", "ref", "out", "--ratio", ":".join(map(str, entry["ratio"]))]
    for name, entry in ARRAYS.items():
        yield name, ["--groups", *top_ports(len(entry["groups"])), "--ratio", ":".join(map(str, entry["groups"]))]
    for name, entry in ROUTES.items():
        for pair in entry.get("pairs", []):
            yield name, ["--mirror", *pair]


def ringed():
    """Each cell drawn with a guard ring, with the guard-ring rule's arguments."""
    for name in RINGS:
        yield name, []


CELLS = list(MOS_UNITS) + list(RINGS) + list(STITCHES) + list(PAIRS) + list(MIRRORS) + list(ARRAYS) + list(ROUTES)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


def build(name):
    """The built top cell of one catalogue entry, in a layout of its own."""
    layout = new_layout()
    if name in MOS_UNITS:
        return mos_unit(layout, name, **MOS_UNITS[name])
    if name in RINGS:
        entry = dict(RINGS[name])
        inner = mos_unit(layout, f"{name}_unit", **entry.pop("unit"), tap=False)
        return guard_ring(layout, name, inner, **entry)
    if name in STITCHES:
        sizes = []
        for params in (params for row in STITCHES[name] for params in row):
            if params not in sizes:
                sizes.append(params)
        units = [mos_unit(layout, f"{name}_unit{index}", **params, tap=False)
                 for index, params in enumerate(sizes)]
        rows = [[units[sizes.index(params)] for params in row] for row in STITCHES[name]]
        return tap_stitching(layout, name, rows)
    if name in PAIRS:
        return pair(layout, name, **PAIRS[name])
    if name in MIRRORS:
        return mirror(layout, name, **MIRRORS[name])
    if name in ARRAYS:
        return mim_array(layout, name, **ARRAYS[name])
    if name in ROUTES:
        entry = dict(ROUTES[name])
        cells = {key: mos_unit(layout, f"{name}_{key}", **params) for key, params in entry.pop("cells").items()}
        rows = {row: [(cells[key], mirrored) for key, mirrored in units] for row, units in entry.pop("units").items()}
        return routed_rows(layout, name, rows, layers_pair=entry.pop("layers"), **entry)
    raise ValueError(f"cell = {name!r} is not in the catalogue")
