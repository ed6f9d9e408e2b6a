Channel router
==============

The front end's pair drains, demultiplexer branches, clock lines and supplies
are routed by ``kulmo.route.route``, a channel router on two metal layers. A
channel is a horizontal strip between two rows of cells. Its pins lie on the
bottom and top edges, each given as a net, an x position and an edge. Every net
gets one trunk along the channel on the horizontal layer of the pair and one
branch across it on the vertical layer from each pin to the trunk, with a via
array at every junction. The trunk layer is the one that the kit's technology
LEF marks HORIZONTAL.

=============== ============ ============= ======
Layer pair      Trunks       Branches      Cuts
=============== ============ ============= ======
met1 and met2   met1         met2          via
met2 and met3   met3         met2          via2
=============== ============ ============= ======

The router plans the whole channel before it draws anything, so an input that
cannot be routed raises ValueError with the cell left untouched. The channel's
height follows from the tracks and is returned with every net's shapes.

Track assignment
----------------

A top pin whose branch would come within spacing of another net's bottom
branch must have its trunk above that net's trunk. These vertical constraints
form a directed graph. A cycle in it cannot be routed without doglegs, which
the router does not draw, so it is refused with the names of the nets in the
cycle. The graph is searched in order of net names, so one input always names
the same cycle. Tracks are then filled from the top by the left-edge
algorithm. Each track takes, in order of their left ends, the nets whose upper
neighbours in the graph are already placed and whose spans clear the nets
already on the track. Without constraints this gives as many tracks as the
channel density, and with them at least as many as the longest chain of the
graph.

Each trunk runs over its outermost branches and is lengthened symmetrically
where it would fall under the layer's minimum area. A span is the trunk with
half a spacing added at each end. Half a spacing is the layer's normal spacing
over two for a narrow trunk and the wide-metal spacing less that for a trunk
wider than 3 µm, so two spans that do not overlap always keep the spacing that
the wider of the two needs. Branches keep their spacing the same way, and so
do tracks across the channel. The outermost tracks keep the widest spacing of
the trunk layer from the channel edges, because the cells beyond the edges may
hold wide metal on that layer.

Mirrored pairs
--------------

A differential pair is given as two nets and an axis. The pins of one net,
reflected about the axis, must be exactly the pins of the other, and each net
must stay on its own side of the axis, or the call is refused naming the pair.
Both nets take the larger of their two widths and share one track, and the
second net's trunk, branches and via arrays are drawn as the reflection of the
first net's, so their shapes and lengths are equal. The pair takes the span
from the left end of one net to the right end of the other on its track.

Widths and vias
---------------

The DC current-density limits are read from the standard-cell library's
technology LEF under ``PDK_ROOT``
(``sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef``), which
gives ``DCCURRENTDENSITY AVERAGE`` for every metal in mA per µm and for every
cut in mA per cut, at a junction temperature of 90 °C. The block runs to
125 °C, so the router derates them by Black's equation for the same lifetime,

.. math::

   J_{125} = J_{90} \exp\left(\frac{E_a}{n k}\left(\frac{1}{398.15\,\mathrm{K}}
   - \frac{1}{363.15\,\mathrm{K}}\right)\right),

with the current exponent n = 2 and the activation energy E_a = 0.9 eV, the
upper end quoted for aluminium-copper lines, so that the derated limit errs
towards wider wires. The factor is 0.2825.

====== ================= ================== =====================
Layer  LEF limit, 90 °C  Derated, 125 °C    2 mA needs
====== ================= ================== =====================
met1   2.8 mA/µm         0.791 mA/µm        2.53 µm
met2   2.8 mA/µm         0.791 mA/µm        2.53 µm
met3   6.8 mA/µm         1.921 mA/µm        1.05 µm
via    0.29 mA           0.0819 mA          25 cuts
via2   0.48 mA           0.1356 mA          15 cuts
====== ================= ================== =====================

A net's width on each layer is the largest of the layer's minimum width, its
current over the derated limit (rounded up to 10 nm, so that a wire centred on
a grid point keeps its edges on the grid) and the pad of one cut. The cuts of a
junction keep the larger of their two enclosures from every edge of the
junction, and a junction that holds fewer cuts than the current needs makes
the trunk wider by one cut pitch at a time. The 2 mA net drive of route_c is
2.53 µm wide on met2 and 1.05 µm on met3 by its current, and its met3 trunk
grows to 1.45 µm, because a junction of 2.53 µm by 1.05 µm holds 12 via2 and
15 are needed. Its one junction, where its two pins face each other, holds 21.

Routed unit rows
----------------

``kulmo.primitives.rows.routed_rows`` places MOS units in a bottom row and a
top row turned upside down, so that both rows face the channel with their
gates. Both rows are laid out symmetrically about the cell's centre line, and
a unit may be mirrored about its own centre line. Each connected port is
reached by a met2 stub from the channel edge, which lands on the port's met1
with one row of via1. The port is one via1 high, so the row holds as many cuts
as the net's current needs at 0.0819 mA a cut, and the stub is as wide as that
row or as the net's branch, whichever is wider (8.0 µm for 2 mA, 4.16 µm for
1 mA). The stubs of a unit are placed on the unit as drawn, in the first order
from the left in which every stub lies over its own port and keeps its branch
spacing from the next, and a unit too narrow for its stubs is refused. Ports
left open become pins of the cell. The netlist is written from the units'
netlists and the requested nets, never from the drawn routes, so LVS shows that
the router made exactly the connections asked for.

The cell is a whole number of 10 nm steps wide, so its centre line lies on the
grid. A row whose width is an odd number of 5 nm steps cannot be centred on
it, so the units left of the centre line are moved 2.5 nm to the left and the
others 2.5 nm to the right. Units placed as mirror images stay mirror images,
and only the gap at the centre line grows, by 5 nm. Two pairs of mirrored
twins at a gap of 1.275 µm are placed 1.275, 1.28 and 1.275 µm apart, and a
unit on the centre line that is an odd number of steps wide (an nfet with two
tap rows) keeps the gap on its left and widens the one on its right.

The rows are kept at least the unit spacing apart, also across a channel
lower than that, because a pfet with a second tap row has nwell up to its edge.
The nfet bodies of all units meet in the substrate, so they must all be on one
net. Units whose pins are not all met1 ports, or which hold met2 that the stubs
would cross, are refused, and so are a unit spacing under nwell.2a and names
that differ only in case, which LVS takes as one.

A random probe outside the repository (140 routed cells of random units, nets,
currents and layer pairs, and 60 bare channels, fixed seeds) was judged by
``signoff run --only drc,lvs,pex`` at commit 8470521. Every routed cell passed
drc, lvs and pex, and every bare channel passed drc and pex. signoff runs LVS
on a cell without devices as well, and fails it with "the schematic holds no
device", so the bare channels were checked for opens and shorts with
klayout.db's LayoutToNetlist instead, and all passed.

Mirrored pairs in rows
----------------------

A pair of nets in ``routed_rows`` is mirrored about the cell's centre line.
Every port of either net must have its image on the other net, which means the
same port of the unit at the image of its own unit, in the same row. The two
units must have the same parameters and be mirrored against each other (one
flipped about its own centre line and the other not). The ports of the pair's
first net are checked in the order given, then those of the second, and the
first port without an image is refused before anything is drawn.

========================================== ===============================================
Input                                      Reason given after the port
========================================== ===============================================
The port's unit lies on the centre line    its unit is its own image
No unit spans the image of its unit        no unit of the bottom row lies at its image
The twin has other parameters              unit 1 at its image has other parameters
Both twins are flipped, or neither is      unit 1 at its image is not mirrored against it
The image port is on another net or open   port d of unit 1 at its image is on no net
========================================== ===============================================

A whole message reads "pair (outp, outn): port ('bottom', 0, 'd') of outp has
no image on outn about x = 3.435 um, because unit 1 at its image is not
mirrored against it". A pair that names one net twice, or a net that is in two
pairs, is refused as well.

A unit that holds a port of a pair keeps room for the stubs of the unit at its
image as well as its own, with the wider stub of each port, so the stubs and
landings of the two sides are images of each other whatever other nets the two
units carry. A unit too narrow for both sets of stubs is refused, naming the
unit at its image. The units' own metal, the stubs, the landings and the
channel of the two nets are then mirror images, and the centroid check reads
this back with ``--mirror``. ``make centroid`` runs it on every pair of every
routed catalogue cell, as ``kulmo.catalogue.matched`` lists them (route_b's
outp and outn).

A random draw outside the repository (``rows_random.py``, seed 31337) built
400 inputs at commit fa1f1ea. Each had rows of units in mirrored twins, with
an optional unit on the centre line, random sizes, gaps from 1.27 µm to 1.5 µm
and a mirrored pair of two or three ports a side. In 123 of them one fault was
planted: twins flipped alike, a twin with w 5 nm larger, an image port of
another name, in the other row, on the same side or left open, or a pair on
one unit at the centre. Each accepted cell was judged by the centroid check with ``--mirror``,
by comparing every metal and cut of the two nets about the centre line, and by
``signoff run --only drc,lvs``.

================================================== =====
Result                                             Cells
================================================== =====
Planted fault, refused as a port without an image  123
No fault, accepted                                 136
No fault, refused as too narrow for the stubs      136
No fault, refused for a constraint cycle           5
================================================== =====

Of the 136 accepted cells, 42 have a row an odd number of 5 nm steps wide.
Every one passed drc and lvs, and in every one the metal and cuts of the two
nets are mirror images. The centroid check of that commit passed 132 of them
and refused the other 4, whose pairs are on gates or bodies only. Since commit
080e3aa it groups a pair of gate nets by their gates (see Limits).

Catalogue cells
---------------

The three cells were built at commit a199686, whose ``signoff run
signoff/primitives.toml`` passed drc, lvs and pex for all of them and ended in
SIGNOFF PASS. The areas are those that signoff reports.

======== ============ ===== ================== ======== ====== ======= ===== ========
Cell     Layers       Nets  Size               Area     Tracks Density Depth Channel
======== ============ ===== ================== ======== ====== ======= ===== ========
route_a  met1, met2   4     6.01 × 8.205 µm    49.3 µm² 4      4       3     2.26 µm
route_b  met1, met2   7     50.24 × 22.135 µm  1112 µm² 6      6       2     9.19 µm
route_c  met2, met3   15    37.97 × 15.92 µm   604 µm²  8      8       7     6.94 µm
======== ============ ===== ================== ======== ====== ======= ===== ========

route_a is two inverters in parallel. route_b is a differential pair of
nfet_01v8 units (8 × 5 µm / 1 µm) on a tail of the same size, with pfet_01v8
loads (8 × 4 µm / 1 µm) on a common bias. Its outputs outp and outn are a
mirrored pair at 1 mA each, and the tail and vdd carry 2 mA. The bodies are on
their own nets, sub and nwell, so that their stubs are not sized for a current
that they do not carry. route_c has 14 nets over four nmos_b and four pmos_b
units, drawn once by shuffling the open ports with a fixed seed (101), which
gives a vertical-constraint chain seven deep, and the 2 mA net drive between a
fifth pair of units.

========= ====== ============= ============ =======
Net       mA     Branch (met2) Trunk        Cuts
========= ====== ============= ============ =======
outp      1      1.27 µm       1.91 µm met1 13
tail      2      2.53 µm       2.53 µm met1 25
vdd       2      2.53 µm       2.53 µm met1 25
drive     2      2.53 µm       1.45 µm met3 15
========= ====== ============= ============ =======

The outputs' met1 trunks grow from 1.27 µm to 1.91 µm, because a junction of
1.27 µm by 1.27 µm holds 9 via and 13 are needed.

Benchmark
---------

``python3 -m kulmo.route.benchmark`` routes random channels on met2 and met3
with fixed seeds. Each net has two to four pins, two pins share a column and
the net of lower random rank takes the top one, so the constraint graph has no
cycle. The time includes planning and drawing. The figures below are from a
run at commit a199686 on one core of the development machine.

===== ==== ===== ====== ====== ======= =====
Nets  Seed Pins  Time   Tracks Density Depth
===== ==== ===== ====== ====== ======= =====
50    1    162   0.02 s 38     38      7
200   2    588   0.06 s 142    141     8
800   3    2342  0.32 s 546    540     8
===== ==== ===== ====== ====== ======= =====

Limits
------

The units' own met1 buses are drawn by the MOS unit generator and are not
sized for current, so the current-density rule holds in the channel, the
stubs and the landings but not inside the units. A net has one trunk and no
doglegs, so a cyclic constraint is refused rather than routed. A mirrored pair
holds the whole track between its two nets.

The centroid check groups a net by the sources and drains on it, or by the
gates on it when neither net of the pair reaches a source or drain, as for a
mirrored pair of inputs. It still refuses a pair whose nets reach only bodies
("group outp has no device"), which ``routed_rows`` draws as mirror images but
the check cannot confirm.
