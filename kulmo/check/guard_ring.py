"""Guard-ring rule, read back from a GDS: python3 -m kulmo.check.guard_ring GDS CELL [--region X0 Y0 X1 Y1 ...]"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as kdb

from kulmo.check.layout import (CLASSES, N_KINDS, STRAY_GATE, Refused, gate_classes, read, refuse_stray, spot,
                                verdict)
from kulmo.sky130 import layers
from kulmo.sky130.rules import nm

DRAWN = {**CLASSES, "tap": layers.TAP, "licon": layers.LICON, "li": layers.LI, "mcon": layers.MCON,
         "met1": layers.MET1}

# a ring may leave at most one contact pitch of its length between two contacts
PITCH = {"licon": nm("licon.1") + nm("licon.2"), "mcon": nm("ct.1") + nm("ct.2")}

# open rings are looked for by closing gaps up to twice this, only to name the gap
BRIDGE = 250
SHOWN = 8


@dataclass(eq=False)
class Ring:
    number: int
    kind: str
    material: kdb.Region
    hole: kdb.Region
    in_nwell: bool
    contacts: dict
    stretches: dict

    @property
    def name(self):
        return f"{self.kind}+ ring {self.number}"

    def holds(self, gate):
        return not kdb.Region(gate).inside(self.hole).is_empty()


def flat_regions(layout, top):
    top.flatten(-1, True)
    regions = {}
    for name, layer in DRAWN.items():
        index = layout.find_layer(*layer)
        regions[name] = kdb.Region() if index is None else kdb.Region(top.shapes(index)).merged()
    return regions


def holes_of(polygon):
    return [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole)))) for hole in range(polygon.holes())]


def uncontacted(material, holes, contacts, pitch):
    """Stretches of a ring further than half a pitch from every contact, that reach across the ring."""
    filled = material + holes
    inner = material & holes.sized(1)
    outer = material - filled.sized(-1)
    bare = material - contacts.sized(pitch // 2)
    return bare.interacting(inner).interacting(outer)


def tap_of(r, kind):
    """The merged tap of p+ (tap with psdm) or n+ (tap with nsdm) kind."""
    return (r["tap"] & (r["psdm"] if kind == "p" else r["nsdm"])).merged()


def find_rings(r):
    """Every closed tap ring, p+ and n+, with its contacts to met1."""
    stacks = {"licon": r["licon"] & r["li"], "mcon": r["mcon"] & r["li"] & r["met1"]}
    found = []
    for kind in ("p", "n"):
        for polygon in tap_of(r, kind).each():
            material = kdb.Region(polygon)
            each_hole = holes_of(polygon)
            holes = sum(each_hole, kdb.Region())
            contacts = {cut: stack & material for cut, stack in stacks.items()}
            stretches = {cut: uncontacted(material, holes, contacts[cut], PITCH[cut]) for cut in PITCH}
            in_nwell = (material - r["nwell"]).is_empty()
            for hole in each_hole:
                found.append(Ring(0, kind, material, hole, in_nwell,
                                  {cut: region.count() for cut, region in contacts.items()}, stretches))
    # numbered innermost first, p+ before n+
    found.sort(key=lambda ring: (ring.kind != "p", ring.hole.area(), ring.hole.bbox().left, ring.hole.bbox().bottom))
    for number, ring in enumerate(found, 1):
        ring.number = number
    return found


def open_gap(r, kind, gate, closings):
    """The gap of a ring of one kind that would hold the gate if gaps up to 2 BRIDGE were closed, or None."""
    if kind not in closings:
        material = tap_of(r, kind)
        closings[kind] = material, material.sized(BRIDGE).sized(-BRIDGE)
    material, closed = closings[kind]
    for polygon in closed.each():
        if any(not kdb.Region(gate).inside(hole).is_empty() for hole in holes_of(polygon)):
            gaps = (kdb.Region(polygon) - material).merged()
            if not gaps.is_empty():
                box = gaps.bbox()
                return box, min(box.width(), box.height())
    return None


def table(rings, devices):
    lines = [f"{'ring':14s} {'box um':36s} {'licons':>6s} {'mcons':>6s}  in nwell"]
    for ring in rings:
        box = ring.material.bbox()
        outline = f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}; {box.right / 1000:.3f}, {box.top / 1000:.3f})"
        lines.append(f"{ring.name:14s} {outline:36s} {ring.contacts['licon']:6d} {ring.contacts['mcon']:6d}  "
                     f"{'yes' if ring.in_nwell else 'no'}")
    lines.append(f"{'device':14s} {'gate um':36s} ring")
    for kind, gate, ring in devices:
        centre = gate.bbox().center()
        place = f"({centre.x / 1000:.3f}, {centre.y / 1000:.3f})"
        lines.append(f"{kind:14s} {place:36s} {ring.name if ring else 'none'}")
    return lines


def check(gds, cell, regions=()):
    """Lines of the report and the number of misses."""
    layout, top = read(gds, cell)
    r = flat_regions(layout, top)
    gates, stray = gate_classes(r)
    refuse_stray(stray, STRAY_GATE)
    chosen = sorted(((kind, gate) for kind, region in gates.items() for gate in region.merged().each()),
                    key=lambda item: (item[1].bbox().center().y, item[1].bbox().center().x))
    if regions:
        boxes = [kdb.Box(*(round(value * 1000) for value in region)) for region in regions]
        for box in boxes:
            if not any(box.contains(gate.bbox().center()) for _, gate in chosen):
                raise Refused(f"the region {spot(box)} holds no MOS gate")
        chosen = [(kind, gate) for kind, gate in chosen
                  if any(box.contains(gate.bbox().center()) for box in boxes)]
    if not chosen:
        raise Refused("the cell holds no MOS gate")

    rings = find_rings(r)
    devices, misses, judged, closings = [], [], [], {}
    for kind, gate in chosen:
        need = "p" if kind in N_KINDS else "n"
        holding = sorted((ring for ring in rings if ring.holds(gate)), key=lambda ring: ring.hole.area())
        right = [ring for ring in holding if ring.kind == need and (need == "p" or ring.in_nwell)]
        where = f"the {kind} gate at {spot(gate.bbox())}"
        if right:
            devices.append((kind, gate, right[0]))
            if right[0] not in judged:
                judged.append(right[0])
            if need == "n" and kdb.Region(gate).inside(r["nwell"].interacting(right[0].material)).is_empty():
                misses.append(f"miss: {where} lies in {right[0].name}, but in an nwell apart from the ring's")
            continue
        devices.append((kind, gate, holding[0] if holding else None))
        if any(ring.kind == need for ring in holding):
            misses.append(f"miss: {where} lies in an n+ ring that is not wholly in nwell")
        elif holding:
            misses.append(f"miss: {where} lies in {holding[0].name}, where {'a p+' if need == 'p' else 'an n+'} "
                          f"ring is needed")
        else:
            gap = open_gap(r, need, gate, closings)
            opened = "" if gap is None else (f", and the {need}+ ring around it is open at {spot(gap[0])}, "
                                             f"a gap of {gap[1]} nm")
            misses.append(f"miss: {where} lies in no closed ring{opened}")

    # the nwell is grown by 1 nm, so that a well abutting the tap, even at a corner, counts as one over it
    # and closer spacing is left to difftap.11 in the kit's DRC
    grown = r["nwell"].sized(1)
    for ring in rings:
        if ring.kind == "p" and any(ring.holds(gate) for _, gate in chosen):
            touch = sorted((ring.material & grown).merged().each(),
                           key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
            if touch:
                # the middle of a ring-shaped overlap is off the tap, so its lowest strip is named
                strip = min((part.bbox() for part in touch[0].decompose_trapezoids()),
                            key=lambda box: (box.bottom, box.left))
                more = f" and {len(touch) - 1} more places" if len(touch) > 1 else ""
                misses.append(f"miss: {ring.name} touches nwell near {spot(strip)}{more}")

    for ring in judged:
        for cut, stretch in ring.stretches.items():
            pieces = sorted((polygon.bbox() for polygon in stretch.each()), key=lambda box: (box.left, box.bottom))
            if pieces:
                more = f" and {len(pieces) - 1} more places" if len(pieces) > 1 else ""
                misses.append(f"miss: {ring.name} leaves more than {PITCH[cut] / 1000:.2f} um between its {cut}s "
                              f"near {spot(pieces[0])}{more}")
    shown = misses[:SHOWN] + ([f"and {len(misses) - SHOWN} more misses"] if len(misses) > SHOWN else [])
    return [f"{cell}  {gds}"] + table(rings, devices) + shown, len(misses)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kulmo.check.guard_ring")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--region", nargs=4, type=float, action="append", default=[],
                        metavar=("X0", "Y0", "X1", "Y1"), help="um; only the gates inside are checked")
    args = parser.parse_args(argv)
    return verdict("guard_ring", args.cell, lambda: check(args.gds, args.cell, args.region))


if __name__ == "__main__":
    sys.exit(main())
