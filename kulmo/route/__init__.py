"""Two-layer channel router."""

from kulmo.route import lef
from kulmo.route.channel import EDGES, Channel, Pin, plan
from kulmo.sky130 import layers
from kulmo.sky130.layers import DRAWING

CUTS = {"via": layers.VIA, "via2": layers.VIA2}

__all__ = ["EDGES", "Channel", "Pin", "draw", "plan", "route"]


def route(canvas, pins, left, right, layers=("met1", "met2"), pairs=(), currents=None, bottom=0, technology=None):
    """Routes pins on the two edges of a channel into a canvas, its bottom edge at y = bottom (nm).

    pins are (net, x in um, "bottom" or "top"), pairs are (net, net, axis x in um) routed as
    mirror images, and currents are mA by net. technology is a lef.Technology, read from the
    kit's LEF when None. Nothing is drawn unless the whole channel can be planned. Returns
    the Channel with its height and every net's shapes in channel coordinates.
    """
    technology = technology or lef.read()
    channel = plan(pins, left, right, layers, pairs, currents, technology)
    draw(canvas, channel, technology.cuts[channel.cut], bottom)
    return channel


def draw(canvas, channel, cut, bottom):
    trunk, branch = DRAWING[channel.trunk], DRAWING[channel.branch]
    pitch = cut.size + cut.space
    for net in channel.nets.values():
        boxes = [(trunk, net.trunk)] + [(branch, box) for box in net.branches + net.fills]
        for layer, box in boxes:
            canvas.rect(layer, box.left, box.bottom + bottom, box.right, box.top + bottom)
        for array in net.arrays:
            canvas.cut_array(CUTS[cut.name], array.left, array.bottom + bottom, cut.size, pitch,
                             array.count_x, array.count_y)
