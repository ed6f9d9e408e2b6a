"""Routes random channels and prints the time, tracks and density: python3 -m kulmo.route.benchmark"""

import random
import sys
import time

from kulmo.catalogue import new_layout
from kulmo.primitives.base import Canvas
from kulmo.route import lef, route
from kulmo.route.channel import clearance, layer_pair
from kulmo.sky130.rules import DBU

SIZES = ((50, 1), (200, 2), (800, 3))
LAYERS = ("met2", "met3")


def random_pins(nets, seed, pitch):
    """Two to four pins a net, two pins to a column, the net of lower rank on top.

    Ranks are drawn at random and only pins of one column constrain each other, so the
    constraint graph has no cycle.
    """
    generator = random.Random(seed)
    names = [f"n{index}" for index in range(nets)]
    rank = dict(zip(names, generator.sample(range(nets), nets)))
    slots = [name for name in names for _ in range(generator.randint(2, 4))]
    generator.shuffle(slots)
    if len(slots) % 2:
        slots.append(None)
    pins = []
    for column in range(len(slots) // 2):
        upper, lower = sorted(slots[2 * column:2 * column + 2], key=lambda name: rank.get(name, nets))
        x = round((column + 1) * pitch * DBU, 3)
        pins.append((upper, x, "top"))
        if lower is not None:
            pins.append((lower, x, "bottom"))
    return pins, (len(slots) // 2 + 1) * pitch * DBU


def main():
    technology = lef.read()
    trunk, branch, cut = layer_pair(LAYERS, technology)
    # pad wide branches at their clearance abut one column to the next
    pitch = cut.pad + 2 * clearance(branch, cut.pad)
    print(f"{'nets':>5} {'seed':>4} {'pins':>5} {'time s':>7} {'tracks':>6} {'density':>7} {'depth':>5}")
    for nets, seed in SIZES:
        pins, width = random_pins(nets, seed, pitch)
        start = time.perf_counter()
        channel = route(Canvas(new_layout(), f"bench_{nets}"), pins, 0, round(width, 3), LAYERS,
                        technology=technology)
        elapsed = time.perf_counter() - start
        print(f"{nets:5d} {seed:4d} {len(pins):5d} {elapsed:7.2f} {len(channel.tracks):6d} "
              f"{channel.density:7d} {channel.depth:5d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
