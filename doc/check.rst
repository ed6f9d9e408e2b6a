Centroid and symmetry check
===========================

DRC and LVS do not see where a device is placed, so a pair or capacitor array
drawn from a wrong pattern passes both. ``kulmo.check.centroid`` reads the GDS
back and proves the placement from the layout alone::

    python3 -m kulmo.check.centroid GDS CELL --groups NET NET ... [--ratio N:N...] [--mirror NET NET]
        [--partner mirror|turn]

The cell is flattened and its devices and nets are extracted with klayout.db's
LayoutToNetlist. Every gate is classified by the layers over it, and every
capm over met3 is a capacitor.

================= ==============================================
Device            Gate or plate
================= ==============================================
nfet_01v8         diff and poly in nsdm, outside nwell, no lvtn
nfet_01v8_lvt     the same with lvtn
pfet_01v8         diff and poly in psdm, inside nwell, no lvtn
cap_mim_m3_1      capm wholly over met3, top plate through via3
================= ==============================================

A gate that no class holds whole (no implant, psdm outside nwell, a pfet under
lvtn, hvtp or hvi, a gate split between two classes) and capm that is not
wholly over met3, or any cap2m, cannot be classified, and the check stops.
The nets are traced from diffusion, poly and taps through licon, li and the
metals up to met5, with via3 over capm landing on the top plate.

Groups
------

Each group is named by a net, which is found from the labels of the top cell
itself on the text or pin purpose of li or a metal. A MOS device belongs to the
group of its source or drain net, so a pair is grouped by da and db and a
mirror by ref and out. A capacitor belongs to the group of its top plate. A
device on two group nets is refused, because it cannot be placed in one group.
Every device on no group net is a dummy: the dummy fingers at the ends of a
row, whose gates and drains are on the source, and the dummy units of an
array, whose top plates are tied to the bottom plate.

For every group the check prints the device count, the kinds, the total gate
or plate area and the area-weighted centroid. Areas and centroids are computed
exactly from the outlines of the gate or plate shapes.

The check passes when all of these hold:

- The centroids of all groups coincide within 5 nm. The worst pair is printed
  and judged.
- Every device has a partner of its own group, kind and size (W and L, or plate
  area and perimeter) within 5 nm of its image about the common centroid of all
  groups.
- Every dummy has a dummy of its kind and size within 5 nm of its image under
  the same rule, so a deleted or moved dummy leaves its partner alone.
- Every device of the groups has one kind and size, exactly. The most common
  size is printed, and each device of another size is a miss.
- The total gate or plate areas of the groups stand in the ratio that
  ``--ratio`` declares (1:1 for a pair, m:n for a mirror, the unit counts of an
  array), exactly. Each group's area and its error against its share are
  printed. Without ``--ratio`` the groups must have equal areas.

Sizes and areas are compared exactly because the layout lies on a 5 nm grid,
so a gate one grid step longer, or a plate one grid step wider, already fails.
A unit at the centre of an array is its own partner under the half turn, and
only the size rule sees it grow.

The image is taken about the vertical axis through the common centroid for
MOS groups, so the partner lies in the same row, as the pair and mirror
generators place their units. A MIM array places its units in pairs that turn
into each other under a half turn, which also cancels a gradient across the
rows, so a group made only of capacitors is checked with the image turned half
a turn about the common centroid. ``--partner`` sets either rule.

The pair generator accepts a pattern whose A and B units share a centroid and
which is mirror symmetric in each row or unchanged by a half turn. A pattern
that only turns into itself (AB-BA, ABAB-BABA, AABB-BBAA) passes with
``--partner turn`` and misses every partner with the default rule. A row such
as ABBABAAB shares a centroid without either symmetry, fails both rules, and is
refused by the generator. Every pair in the catalogue is mirror symmetric in
its rows and turns into itself too.

The partner test uses the same 5 nm as the centroids, measured from the
partner's centre to the image. One unit moved along the row of an ABBA-BAAB
pair by 10 nm drags the axis 1.25 nm with it, so the unit and its partner miss
their images by 7.5 nm and the check fails. In a one-row ABBA the same move
drags the axis 2.5 nm and the group's centroid 5 nm, so both stay within the
bound and the move passes. That case is a listed miss in the tests. A move of
10 nm across the row misses by 10 nm in either pattern.

Mirrored nets
-------------

``--mirror P N`` checks two nets that must be mirror images, such as the
outputs of a differential pair routed as a mirrored pair. Their devices are
grouped as above, or by their gates when neither net reaches a source or drain
(a mirrored pair of inputs), and every device of one net must have a device of the same
kind and size on the other at its image about the vertical axis. The axis is
the common centroid of ``--groups`` when they are given, and otherwise lies
midway between the centroids of the two nets. The shapes of the two nets on
li and met1 to met5 must then be mirror images about the axis within 5 nm,
layer by layer. Shapes of other nets and cuts are not compared.

Output
------

One table for each set of groups, the worst centroid offset, the axis, the
partner and dummy counts, the common size and the areas against the ratio are
printed, followed by a line for each miss and the verdict. The output below is
``python3 -m kulmo.check.centroid build/gds/pair_e.gds pair_e --groups da db
--ratio 1:1`` on a build of commit 5336fcd::

    pair_e  build/gds/pair_e.gds
    net      devices  kind                     area um2         x um         y um
    da             8  nfet_01v8                  4.0000       2.7950       3.1950
    db             8  nfet_01v8                  4.0000       2.7950       3.1950
    centroids: worst offset 0.00 nm (da to db), bound 5 nm
    axis: x = 2.7950 um, y = 3.1950 um
    partners: 16 of 16 devices mirrored about the axis in their own row
    dummies: 4, 0 without a partner mirrored about the axis in their own row
    sizes: 16 of 16 devices are nfet_01v8 W 2 um L 0.25 um
    ratio: da 4.0000 um2 (1, +0.0000 %), db 4.0000 um2 (1, +0.0000 %)
    pair_e: pass

===== ====================================================================
Exit  Meaning
===== ====================================================================
0     every group and mirrored net passes
1     at least one miss, each printed on a line beginning ``miss:``
2     the check cannot be made: a missing or unreadable file, a database
      unit other than 1 nm, an unknown top cell, a net with no label or a label on no shape, a group with no
      device, a net named twice, a device that cannot be classified, or a
      ratio that is not one positive whole number a group
===== ====================================================================

Catalogue
---------

``make centroid`` runs ``python3 -m kulmo.check.cells centroid build/gds``, which
checks every cell that ``kulmo.catalogue.matched`` lists and fails when one
run fails. ``make`` and ``make test`` run it after the build.

============================== =============================
Cells                          Arguments
============================== =============================
pair_a to pair_f               ``--groups da db --ratio 1:1``
mirror_a to mirror_c           ``--groups ref out --ratio m:n``, the mirror's ratio
caparray_a to caparray_e       ``--groups ta tb ... --ratio``, the unit counts
route_b                        ``--mirror outp outn``
============================== =============================

In the ``make centroid`` step of ``taskset -c 0,1 bash .ci/run`` on a clean
clone of commit f01717a, all 15 runs pass. The worst centroid offset of every
pair, mirror and array is 0.00 nm, every device and every dummy has its
partner (2 to 8 dummy fingers in a pair or mirror, 16 to 32 dummy units in an
array), every group's devices have one size, and every ratio error is
0.0000 %. The 32 devices of route_b's outputs have their images on the other
output, with li, met1 and met2 mirror images.

Planted fault
-------------

``tests/faults/centroid_swap.patch`` swaps the first A unit of pair_e with the
B unit beside it, so that the pattern becomes BABA-BAAB, and drops the pair
generator's refusals of a pattern whose groups do not share a centroid or
which has neither symmetry, so that the wrong placement reaches the GDS. The A
centroid then lies 530 nm, half a unit pitch, right of the B centroid. DRC and LVS of pair_e still pass with the
patch applied (``signoff run --only drc,lvs`` on a copy that lists pair_e
only), and the ``[[fault]]`` entry in ``signoff/primitives.toml`` runs the
check on pair_e, which exits with 1 and prints ``over the 5 nm bound``.

Wiring that the check cannot see
--------------------------------

A gate that ends on the other side's gate bar moves a unit from one side of a
pair to the other electrically while every shape stays where it was, so the
centroid check passes it. ``tests/faults/gate_on_other_bar.patch`` draws the
first unit of every row with two gate bars that way, and pair_a's unit 0 (an A
unit) is then driven by gb. ``signoff run signoff/primitives.toml --only lvs``
on a patched copy of commit 5336fcd failed all six pairs against the
generator's netlists, pair_a with "nfet_01v8: 3 in the layout, 2 in the
schematic ... port gb also has 1 nfet_01v8 gate", and passed the other cells.
The ``[[fault]]`` entry gate_on_other_bar in ``signoff/primitives.toml`` keeps
that catch in CI as a fault of lvs on pair_a.

Not checked
-----------

The check does not compare the direction of current in partner devices (which
side of a gate is the drain), the wiring of group nets other than a mirrored
pair, or devices other than the four kinds above.
