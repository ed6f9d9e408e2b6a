Guard-ring rule
===============

The kit's DRC deck has no rule that an analog device sits in a guard ring, so
the project checks it with its own rule, ``kulmo.check.guard_ring``, written
with klayout.db regions::

    python3 -m kulmo.check.guard_ring GDS CELL [--region X0 Y0 X1 Y1 ...]

The cell is flattened and its gates are classified as in the centroid check
(doc/check.rst). Every nfet_01v8 and nfet_01v8_lvt gate must lie in the hole of
a closed p+ ring, and every pfet_01v8 gate in the hole of a closed n+ ring that
lies wholly in nwell. Without ``--region`` every gate of the cell is checked,
and with it only the gates whose middle lies in one of the boxes (in µm).

========= ==================================================
Ring      Drawn as
========= ==================================================
p+        tap with psdm, merged, with a hole
n+        tap with nsdm, merged, with a hole, inside nwell
========= ==================================================

A ring is closed when its merged tap has a hole, so a slit of one grid step
opens it. A gate that lies in no hole is then reported with the gap of the
open ring around it, found by closing gaps up to 0.5 µm. Where several rings
hold a gate, the innermost ring of the right kind is named, and a gate that only
rings of the wrong kind hold is reported with the innermost of those.

Wells
-----

An n+ ring ties the well of the pfets it holds only when it lies in the same
well. The nwell under the innermost n+ ring in nwell that holds a pfet_01v8
gate must therefore be one merged piece with the nwell under that gate. A well
cut all round between the ring and the device fails, once for each gate, and a
well joined across the cut by a bridge of one grid step passes. Outer n+ rings
may lie in wells of their own, as a collector ring outside a p+ ring does.

A p+ ring that holds a checked gate must lie in the substrate, so no nwell may
overlap or abut its tap. The nwell is grown by 1 nm before it is compared with
the tap, and a well that shares an edge or only a corner with the tap fails,
while one placed a grid step (5 nm) away passes. The spacing of 0.13 µm that
difftap.11 asks for is left to the kit's DRC.

Contacts
--------

Every ring that holds a checked gate must be contacted to met1 along its whole
length. Two contact stacks count, each on its own: licons on the ring's tap
under li, and mcons over the ring between li and met1. No stretch of the ring
longer than one contact pitch may lie between two contacts of either stack.

========= ======= ==================
Cut       Pitch   Centre spacing
========= ======= ==================
licon     0.34 µm at most 0.51 µm
mcon      0.36 µm at most 0.53 µm
========= ======= ==================

The pitch is the cut size plus its spacing (licon.1 and licon.2, ct.1 and
ct.2). It bounds the free ring between two contacts, and not their centre
spacing, because licon.2 and ct.2 forbid contacts closer than one pitch. A
bound on the centre spacing could then be met only by a ring whose every side
is a whole number of pitches of both cuts at once. The rule grows every contact
by half a pitch on each side and reports any piece of the ring left over that
reaches from the ring's inner edge to its outer edge. A run at the minimum pitch
passes, and a run with one contact left out fails.

The guard-ring generator draws full contact rows on the top and bottom sides
and spreads the cuts of each column between them. Every gap of a column, the
two ends included, lies between the cut spacing and one pitch on the 5 nm
grid, and a column too short for that is refused before anything is drawn.

Output
------

The report lists every closed ring with its box, its licon and mcon counts and
whether it lies wholly in nwell, then every checked gate with the ring that
holds it, then each miss and the verdict. The runs below were made with
``python3 -m kulmo.check.guard_ring build/gds/ring_nmos.gds ring_nmos`` and the
same for ring_pmos, on the catalogue built at commit b1ae6f8::

    ring_nmos  build/gds/ring_nmos.gds
    ring           box um                               licons  mcons  in nwell
    p+ ring 1      (-0.715, -1.095; 2.725, 2.480)           30     30  no
    device         gate um                              ring
    nfet_01v8      (0.360, 0.500)                       p+ ring 1
    nfet_01v8      (0.790, 0.500)                       p+ ring 1
    nfet_01v8      (1.220, 0.500)                       p+ ring 1
    nfet_01v8      (1.650, 0.500)                       p+ ring 1
    ring_nmos: pass
    ring_pmos  build/gds/ring_pmos.gds
    ring           box um                               licons  mcons  in nwell
    n+ ring 1      (-0.770, -1.105; 5.740, 3.505)           52     52  yes
    device         gate um                              ring
    pfet_01v8      (0.535, 1.000)                       n+ ring 1
    pfet_01v8      (1.315, 1.000)                       n+ ring 1
    pfet_01v8      (2.095, 1.000)                       n+ ring 1
    pfet_01v8      (2.875, 1.000)                       n+ ring 1
    pfet_01v8      (3.655, 1.000)                       n+ ring 1
    pfet_01v8      (4.435, 1.000)                       n+ ring 1
    ring_pmos: pass

A miss names the gate or ring and a place in µm:

=================== =========================================================
Miss                Reported as
=================== =========================================================
no ring             the gate lies in no closed ring, with the gap of an open
                    ring around it
wrong kind          the gate lies in a ring where the other kind is needed
n+ ring off nwell   the gate lies in an n+ ring that is not wholly in nwell
split well          the gate lies in an n+ ring, but in an nwell apart from
                    the ring's
p+ ring in nwell    the ring touches nwell near the lowest strip of the overlap
contacts            the ring leaves more than one pitch between its cuts
=================== =========================================================

The exit code is 0 when every gate passes, 1 on any miss, and 2 when the rule
cannot run: a missing or unreadable file, a database unit other than 1 nm, an
unknown top cell, a gate that cannot be classified, a cell or region without
a MOS gate.

Catalogue
---------

``make rings`` runs ``python3 -m kulmo.check.cells guard_ring build/gds``,
which applies the rule to every cell that ``kulmo.catalogue.ringed`` lists
(ring_nmos, ring_pmos and ring_nlvt, the catalogue's only cells drawn with a
guard ring), and ``make`` and ``make test`` run it after the build. In the
``make rings`` step of ``taskset -c 0,1 bash .ci/run`` on a clean clone of
commit f01717a, all three pass with the well rules in place.

``tests/faults/guard_ring_deleted.patch`` takes the tap and p+ implant of
ring_nmos's ring out, keeping its met1, contacts and port b. Its ``[[fault]]``
entry in ``signoff/primitives.toml`` runs the rule on ring_nmos, which prints
``lies in no closed ring`` for each of its four gates.

Not checked
-----------

The rule does not check that the li over a ring's licons is one piece with
the li under its mcons, the width of a ring, the tap's distance to the gates
(the kit's latch-up rules do that) or rings around devices other than MOS. A
p+ ring that holds no checked gate is not compared with the nwell, and a well
joined only by a bridge narrower than nwell.1 still counts as one piece.
