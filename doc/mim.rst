MIM unit-capacitor array
========================

The integration capacitors of the front end are drawn by
``kulmo.primitives.mim.mim_array`` as groups of identical cap_mim_m3_1 units on
a common centroid. Every unit is a square or rectangle of capm over one met3
sheet, which is the bottom plate of all units and of the ring of dummy units
around them. The met4 over each unit covers it but for 75 nm at each edge and
lands on it through an array of via3, so that the via3 keep capm.4 inside the
capm and the met4 keeps m4.3 around the via3.

Each unit leaves on its own met4 track in the channel beside it, through a
short stub from the unit's met4 to the track. Units above the middle of the
array go up in the channel on their left, units below it go down in the channel
on their right, and in a middle row the left half goes up and the right half
down. A unit and its partner under a half turn therefore leave at opposite
edges, the same number of rows in. The tracks of one channel are stacked by
depth, the track of the unit nearest the edge closest to the unit, so no stub
crosses another track. Grounded met4 shields run between all tracks and on both
sides of each channel, and between the rows of units. They are tied to the met3
sheet by via3 and are cut only where a stub crosses them. The dummies are tied
to the shield beside them, which puts their top plates on the bottom plate, and
LVS matches them to the netlist's dummy line (3, 5 and 9 devices match for the
three catalogue arrays).

Above and below the array the tracks land on met3 buses, one a group, with
grounded met3 lines between the buses. The groups' order from the array outward
is A, B, C, ... above and the reverse below. Each group's two buses are joined
by a met4 joint at the left and at the right, with grounded met4 lines between
the joints, and the joints lie in the order A, B, C, ... outward at the left and
the reverse at the right. With these orders every group has buses of the same
length and joints of the same length, and the tracks of equal groups cross
equally many buses of other groups. The first met3 line keeps 1.34 µm from the
outermost capm (Magic's capm.11, and capm.2b_a of the KLayout deck). The cell
uses no met5.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Where
   * - ta, tb, ...
     - met4
     - top end of each group's left joint, over the group's upper bus
   * - bot
     - met3
     - left end of the outermost grounded line above the array

The netlist has one line a group, top plate first as the kit's model expects,
with ``m`` equal to the group's unit count, and one line for all dummies with
both plates on bot.

Placement
---------

Without a ``pattern``, the generator picks the grid. Each unit's stub and
track grow by one step with each row of depth, so a group's wiring follows the
sum of its units' depths. Of the grids whose rows divide the unit count, the
most nearly square one is taken on which the groups' depth sums can be made
proportional to their unit counts. Half of each group's units are shared out
over the upper half of the grid, level by level, then exchanged between groups
until the depth sums are even. Along each row the groups are spread evenly, and
each row is turned by half the group count so that a group does not keep to
one column. The lower half is the upper half turned about the centre, and a
group with an odd unit count takes the centre unit. The catalogue's arrays get
these placements, written as rows from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - Placement
   * - caparray_a
     - BABA-ABAB
   * - caparray_b
     - DCBADCBA-BADCBADC-CDABCDAB-ABCDABCD
   * - caparray_c
     - HGFEDCBA-DCBAHGFE-HGFEDCBA-ABCDEFGH-EFGHABCD-ABCDEFGH

A ``pattern`` given by the caller, rows joined by ``-`` from the bottom, is used
as it is once each group's units are found centred on the array. Its depth sums
are not balanced.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Refused when
   * - w, l
     - under 1 µm (capm.1), off the 5 nm grid, over an aspect ratio of 20, or
       both over 40 µm (capm.6 of the KLayout deck)
   * - groups
     - empty, over 26 groups, a count that is not a whole number of at least 1,
       or two groups with odd unit counts, since only one group can hold the
       centre unit
   * - pattern
     - a letter outside the groups, rows of unequal length, a group whose unit
       count differs from groups, or a group whose units are not centred

Catalogue arrays
----------------

.. list-table::
   :header-rows: 1
   :widths: 16 34 16 16 18

   * - Cell
     - Groups and unit
     - Model part of a group at tt
     - Group after extraction
     - Size
   * - caparray_a
     - 2 groups of 4 units of 10 × 10 µm
     - 824.2 fF
     - 955.1 fF
     - 77.8 × 51.5 µm
   * - caparray_b
     - 4 groups of 8 units of 7.75 × 7.75 µm
     - 998.6 fF
     - 1199.2 to 1199.4 fF
     - 121.1 × 65.1 µm
   * - caparray_c
     - 8 groups of 6 units of 9 × 9 µm, one channel quad of the front end
     - 1004.7 fF
     - 1236.6 to 1237.0 fF
     - 155.3 × 102.8 µm

The model part is 2 fF/µm² times (w + 0.15 µm)(l + 0.15 µm) a unit, as the
kit's combined models give it. The extracted groups are 16 % to 23 % larger,
and for caparray_a the hand check below accounts for the difference to the last
printed digit.

Ratio of the groups
-------------------

``benches/caparray.sp``, written by ``benches/caparray_deck.py`` from the
catalogue, places one instance of an array for each of its groups. In each
instance one group's top plate carries 1 V of AC at 10 MHz and every other pin
is grounded, so the current into that plate is the group's whole capacitance
to the rest of the extracted cell. The plates sit at 0 V because the MIM model
is linear. ``kulmo.measure.caparray`` prints ``ratio_error_pct`` for each
group, the difference between its share of the array's capacitance and its
share of the units, in percent of the drawn share. For eight groups this is
eight times stricter than the difference of the shares in percentage points,
which the post script prints on each group's comment line. The limit of the
specification is 0.5 %.

The figures below come from ``taskset -c 0,1 bash .ci/run`` on a clean clone of
commit 3a74e90 with an empty HOME, and the mismatch column from
``signoff sim signoff/primitives.toml caparray --corner tt_27 --samples 30`` in
the same clone.

.. list-table::
   :header-rows: 1
   :widths: 14 30 22 34

   * - Cell
     - Groups after extraction
     - Worst group error
     - Worst of 30 mismatch samples at tt
   * - caparray_a
     - A and B 955.070 fF
     - 0.0000 %
     - 0.0522 % over the three cells, with a sigma of 0.0117 %
   * - caparray_b
     - A and D 1199.429 fF, B and C 1199.238 fF
     - 0.0080 %
     -
   * - caparray_c
     - A and H 1236.987 fF, the others 1236.593 to 1236.671 fF
     - 0.0221 % (A and H)
     -

Groups that are mirror images of each other in the placement have the same
capacitance to the last printed digit. A and H of caparray_c, whose buses and
joints lie at the ends of the orders, are about 0.4 fF (0.03 %) above the other
groups. That difference was not traced further. The kit's MIM mismatch is 0.47 % µm
divided by the square root of a unit's area, 0.05 % for one 9 µm unit, so
mismatch moves the shares by less than the limit by a factor of about ten.

The three corners of the specification leave the capacitors typical (signoff
notes that no corner sets cap), so the figures are the same at every corner.
With equal groups a change of the MIM's capacitance per area moves every group
alike.

Hand check
----------

``python3 -m kulmo.measure.hand_mim`` compares group A of caparray_a in a tt run
folder with the kit's model and the extracted wiring, and ``make`` runs it on
the last sign-off run. It counts the units on ta in the extracted netlist,
checks their size and plate order, and fails outside 0.97 to 1.03.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Term, caparray_a group A at tt
     - Value
   * - model, 4 × 2 fF/µm² × 10.15 µm × 10.15 µm
     - 824.180 fF
   * - wiring on ta in the extracted netlist (sum of Cw)
     - 130.890 fF
   * - hand total
     - 955.070 fF
   * - measured by the bench
     - 955.070 fF

The ratio is 1.0000, and the measured value is 1.1588 times the model part
alone. The ngspice tree of the kit (camimc 2 fF/µm², cpmimc 0.19 fF/µm, m3_dw
−0.025 µm) would give 826.33 fF for the model part, 0.26 % more.

In a scratch extraction with the met3 under the units removed, the wiring on ta
fell by 27.8 fF. Magic counts that much met4 over the met3 sheet as if the capm
between them were absent, and the rest of the wiring part is the met4 of ta
against the met3 sheet and the grounded shields. A factor of 2 in the model
part would put the ratio at 0.57 or 1.86, and a bench that missed the wiring at
0.86.

Limits of the design
--------------------

The buses and joints of every group are of the same length, so groups of
unequal unit counts carry the same fixed wiring and their shares miss by far
more than 0.5 %. A random probe (below) measured 7.6 % for 2 and 6 units of
8 µm and up to 61 % for groups of 2 to 8 units of 1.88 × 4.455 µm. Unequal
groups are built clean in DRC and LVS, and their ratio is not met. A group
with an odd count also has its centre unit on the upper bus only.

The lines are 0.34 µm wide, the width that holds a via3 with its enclosures,
and are not sized for current.

Random probes
-------------

Three probes were built outside the repository from the working tree that
became commit 3a74e90 (the generator's layout code is the same) and run with
``signoff run`` on drc, lvs, pex and the caparray bench with its post script.
Every cell passed DRC, LVS and extraction.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Probe
     - Cells
     - Worst group error at tt
   * - seed 20261220
     - 12 arrays of 2 to 12 equal groups of 2 to 12 units, w and l from 2 to
       10 µm
     - 0.0619 % (12 groups of 2 units of 6.85 × 7.6 µm)
   * - seed 20261219
     - 14 arrays of 1 to 8 groups of 1 to 8 units, w and l from 1 to 12 µm,
       and 7 more: 1 × 1 µm units, a 1 × 20 µm unit, a single unit, a single
       row with an odd group, unequal groups 2:6 and 2:2:4:8, and the pattern
       ABBA-BAAB
     - 0.0000 % for every array of one group or of equal groups, 0.0434 % for
       the 1 × 1 µm units, 1.7 % to 61 % for the unequal groups
   * - edge sizes
     - 1.005 × 20.1 µm, 40 × 39 µm and 20.1 × 1.005 µm units, 8 groups of 12
       units of 1 × 1 µm
     - not simulated

An earlier run of the first two probes, before the grid search on depth sums
and the shields between rows, found equal groups up to 0.90 % apart. Their
units sat at different depths, and two units above each other coupled across
the gap between rows when they belonged to different groups.
