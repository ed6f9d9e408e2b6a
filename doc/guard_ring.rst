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
whether it lies in nwell, then every checked gate with the ring that holds it,
then each miss and the verdict::

    ring_nmos  build/gds/ring_nmos.gds
    ring           box um                               licons  mcons  in nwell
    p+ ring 1      (-0.715, -1.095; 2.725, 2.480)           34     34  no
    device         gate um                              ring
    nfet_01v8      (0.360, 0.500)                       p+ ring 1
    ...
    ring_nmos: pass

The exit code is 0 when every gate passes, 1 on any miss, and 2 when the rule
cannot run: a missing or unreadable file, a database unit other than 1 nm, an
unknown top cell, a gate that cannot be classified, a cell or region without
a MOS gate.

Catalogue
---------

``make rings`` runs ``python3 -m kulmo.check.cells guard_ring build/gds``,
which applies the rule to every cell that ``kulmo.catalogue.ringed`` lists
(ring_nmos, ring_pmos and ring_nlvt, the catalogue's only cells drawn with a
guard ring), and ``make`` and ``make test`` run it after the build.

``tests/faults/guard_ring_deleted.patch`` takes the tap and p+ implant of
ring_nmos's ring out, keeping its met1, contacts and port b. Its ``[[fault]]``
entry in ``signoff/primitives.toml`` runs the rule on ring_nmos, which prints
``lies in no closed ring`` for each of its four gates.

Not checked
-----------

The rule does not check that the li over a ring's licons is one piece with
the li under its mcons, the width of a ring, the tap's distance to the gates
(the kit's latch-up rules do that) or rings around devices other than MOS.
