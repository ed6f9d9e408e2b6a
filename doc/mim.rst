MIM unit-capacitor array
========================

The integration capacitors of the front end are drawn by
``kulmo.primitives.mim.mim_array`` as groups of identical cap_mim_m3_1 units on
a common centroid, and the same generator draws binary-weighted and other
ratioed arrays. Every unit is a square or rectangle of capm over one met3 sheet,
which is the bottom plate of all units and of the ring of dummy units around
them. The met4 over each unit covers it but for 75 nm at each edge and lands on
it through an array of via3, so that the via3 keep capm.4 inside the capm and
the met4 keeps m4.3 around the via3.

The wiring of every group is drawn in proportion to its unit count, so that a
group's share of the array's capacitance, wiring included, is its share of the
units. Each unit leaves on its own met4 track in the channel on its left and
runs up to the top edge, through a short stub from the unit's met4 to the track.
A channel holds one track slot a row, and the slot of a unit's track is its row,
so the stub of a lower unit passes under the slots whose tracks start higher
up. Stub and track together shorten by one slot and one row pitch for each row
up. A group whose units are centred between top and bottom, which every
accepted placement is, therefore has exactly its unit count times the stub and
track of the middle row.

Grounded met4 shields run between all tracks and on both sides of each channel.
They are tied to the met3 sheet by via3 and are cut only where a stub crosses
them. Between the rows of units runs a grounded met4 shield, and it continues
into the channel on the left under every slot whose track has not started yet,
so that no stub or track end sees the stub of the row below. Without it the
wiring of two units one above the other couples, and the extraction counts that
capacitance only when the two units belong to different groups. The dummies are
tied to the shield beside them, which puts their top plates on the bottom
plate, and LVS matches them to the netlist's dummy line.

Edge lines
----------

Above the array lie 2 n + 1 met3 edge lines for n groups, the first 1.34 µm
from the outermost capm (Magic's capm.11 and capm.2b_a of the KLayout deck).
The even lines are grounded shields, and each odd line holds one group's
segment. Every track runs on over every edge line to the outermost one and has
its via3 only on its own group's segment, so each track crosses the same lines.

The edge lines are divided into cells of one channel pitch, from the middle of
one unit column to the middle of the next. A group's segment covers t cells for
every g units, where g is the greatest common divisor of the unit counts and t
is the smallest whole number for which every segment covers the channels of its
own tracks. Since the segment ends lie over the middle of a unit column, where
no track passes, every segment is crossed by the same number of lines in each
of its cells. The rest of each odd line is a grounded filler, so every track
crosses a line at every height. A filler stops one space past the last track
beside the segment and leaves that channel's shield bare, because the two ends
of a segment couple to what lies beyond them by the same amount in every
group. A segment that reaches past the array crosses grounded met4 lines drawn
at the slots and shields of the channels it would have there. The channel right
of the last unit column holds no tracks, and all its lines are grounded shields.

Each group has one segment, so the centre unit of a group with an odd count
reaches its group's only segment. Its stub and track are those of the middle
row, half of what a pair of units has.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Where
   * - ta, tb, ...
     - met4
     - on the group's first track from the left, over its segment
   * - bot
     - met3
     - left end of the outermost edge line

The netlist has one line a group, top plate first as the kit's model expects,
with ``m`` equal to the group's unit count, and one line for all dummies with
both plates on bot.

Placement
---------

Without a ``pattern``, the generator places the units in pairs that turn into
each other under a half turn, so that every group is centred on the array. A
ring is a pair of columns equally far from the middle (the middle column of an
odd column count is a ring of its own), and a pair always lies in one ring. A
group's tracks span the channels of its outermost ring, so a group held to the
inner rings needs fewer cells. For each grid whose rows divide the unit count,
the generator finds the smallest t for which the groups fit in the rings their
segments allow, then shares out each ring's pairs from the outermost inward
among the groups allowed there, in proportion to the pairs they still need. The
pairs of a ring are spread up its columns, each ring turned by one place
against the next. A group with an odd unit count takes the centre site. Of all
grids, the one with the smallest outline (width plus height) is taken, the
fewer rows on a tie.

Equal groups can then spread over the whole array. In a ratioed array the small
groups sit in the middle columns and the large ones around them, and the
segments of the large groups can reach past the array.

A ``pattern`` given by the caller, rows joined by ``-`` from the bottom, is used
as it is once each group's units are found centred on the array. Its segments
follow its spans in the same way.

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
   :widths: 14 30 26 14 16

   * - Cell
     - Groups and unit
     - Placement, rows from the bottom
     - Cells of each segment
     - Size
   * - caparray_a
     - 2 groups of 4 units of 10 × 10 µm
     - BABA-ABAB
     - 4
     - 78.0 × 47.4 µm
   * - caparray_b
     - 4 groups of 8 units of 7.75 × 7.75 µm
     - DCBADABC-ADCBCDAB-BADCBCDA-CBADABCD
     - 8
     - 132.8 × 58.4 µm
   * - caparray_c
     - 8 groups of 6 units of 9 × 9 µm, one channel quad of the front end
     - DCBCHABC-EDEDGHAB-FGFEFGHA-AHGFEFGF-BAHGDEDE-CBAHCBCD
     - 8
     - 168.3 × 91.0 µm
   * - caparray_d
     - groups of 1, 2, 4 and 8 units of 5 × 5 µm, binary-weighted
     - DDBCD-DCACD-DCBDD
     - 1, 2, 4, 8
     - 78.6 × 35.9 µm
   * - caparray_e
     - groups of 2 and 6 units of 8 × 8 µm
     - BABB-BBAB
     - 2, 6
     - 73.4 × 39.4 µm

The segment of group D of caparray_d covers 8 cells, one more on each side than
the 6 channels of the array.

Ratio of the groups
-------------------

``benches/caparray.sp``, written by ``benches/caparray_deck.py`` from the
catalogue, places one instance of an array for each of its groups. In each
instance one group's top plate carries 1 V of AC at 10 MHz and every other pin
is grounded, so the current into that plate is the group's whole capacitance
to the rest of the extracted cell. The plates sit at 0 V because the MIM model
is linear. ``kulmo.measure.caparray`` prints ``ratio_error_pct`` for each
group, the difference between its share of the array's capacitance and its
share of the units, in percent of the drawn share. For a group of one unit in
fifteen this is fifteen times stricter than the difference of the shares in
percentage points, which the post script prints on each group's comment line.
The limit of the specification is 0.5 %.

The figures below come from ``signoff run signoff/primitives.toml`` on commit
f25f4ed, and the mismatch column from ``signoff sim signoff/primitives.toml
caparray --corner tt_27 --samples 30`` on the same tree. The model part is
2 fF/µm² times (w + 0.15 µm)(l + 0.15 µm) a unit, as the kit's combined models
give it.

.. list-table::
   :header-rows: 1
   :widths: 13 29 30 28

   * - Cell
     - Model part of each group at tt
     - Groups after extraction
     - Worst group error
   * - caparray_a
     - 824.2 fF
     - 918.99 and 919.03 fF
     - 0.0022 %
   * - caparray_b
     - 998.6 fF
     - 1171.97 to 1172.06 fF
     - 0.0049 % (A)
   * - caparray_c
     - 1004.7 fF
     - 1196.79 to 1196.91 fF
     - 0.0076 % (A)
   * - caparray_d
     - 53.0, 106.1, 212.2 and 424.4 fF
     - 66.22, 132.40, 264.77 and 529.50 fF
     - 0.0418 % (A)
   * - caparray_e
     - 265.7 and 797.1 fF
     - 302.04 and 906.01 fF
     - 0.0081 % (A)

Over 30 mismatch samples at tt the worst group error of the five arrays was
0.1777 %, with a sigma of 0.0196 %. The kit's MIM mismatch is 0.47 % µm divided
by the square root of a unit's area, 0.09 % for a single 5 µm unit such as
caparray_d's group A.

The three corners of the specification leave the capacitors typical (signoff
notes that no corner sets cap), so the figures are the same at every corner.

The wiring is 11 % to 25 % of the model part. What remains out of proportion is
the two ends of each segment, about 0.05 fF a group in Magic's extraction, which
matters only for groups of very small units (see Random probes).

Hand check
----------

``python3 -m kulmo.measure.hand_mim`` compares group A of caparray_a in a tt run
folder with the kit's model and the extracted wiring, and ``make`` runs it on
the last sign-off run. It counts the units on ta in the extracted netlist,
checks their size and plate order, and fails outside 0.97 to 1.03.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Term, caparray_a group A at tt, run of f25f4ed
     - Value
   * - model, 4 × 2 fF/µm² × 10.15 µm × 10.15 µm
     - 824.180 fF
   * - wiring on ta in the extracted netlist (sum of Cw)
     - 94.854 fF
   * - hand total
     - 919.034 fF
   * - measured by the bench
     - 919.034 fF

The ratio is 1.0000, and the measured value is 1.1151 times the model part
alone. The ngspice tree of the kit (camimc 2 fF/µm², cpmimc 0.19 fF/µm, m3_dw
−0.025 µm) would give 826.33 fF for the model part, 0.26 % more. A factor of 2
in the model part would put the ratio at 0.53 or 1.81, and a bench that missed
the wiring at 0.90.

A scratch extraction of the layout of commit 3a74e90, whose units and plates
are drawn as they are now, showed that Magic counts 27.8 fF of the wiring of
caparray_a's group A as met4 over the met3 sheet under the units, as if the
capm between them were absent. The rest of the wiring part is the met4 of ta
against the met3 sheet and the grounded shields. That extraction was not
repeated on the present layout.

Tests
-----

``tests/test_mim.py`` reads every catalogue array and twelve random ratioed
arrays (seed 2020) back with klayout's LayoutToNetlist and checks, for each
group, that the met4 outside the capacitors, the met3, the met4 over other
met3, the met3 under any met4 and the via3 off the plates, each divided by the
unit count, are the same for every group to the square nanometre, and that the
met4 of a group reaches exactly its own units. A case with 0.2 µm of metal
added to one port shows that the check sees such a change. Other tests check
the refusals, the centring and half-turn symmetry of 40 random placements
(seed 130), that every segment covers its tracks with cells in proportion to
the unit counts, the least t of four grids, the catalogue's ports, netlists,
capacitor boxes and enclosures, the 5 nm grid, and the met3 and met4 spacing of
random arrays.

Limits of the design
--------------------

The two ends of a segment add the same capacitance to every group. For units
of 1 × 1 µm a single-unit group is then 0.41 % over its share, near the limit,
and a 2 µm unit keeps it at 0.20 % (the second probe below).

A unit count with no divisor but itself gives a single row, and a ratioed
array whose small groups cannot all sit in the middle rings needs a larger t,
with segments that reach past the array.

The lines are 0.34 µm wide, the width that holds a via3 with its enclosures,
and are not sized for current.

Random probes
-------------

Two probes were built outside the repository from the generator of commit
f25f4ed and run with ``signoff run`` on drc, lvs, pex and the caparray bench
with its post script. Every cell passed DRC, LVS and extraction. Both were run
again on the next commit, which changed how a grid's outline is measured, and
gave the same placements and figures.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Probe
     - Cells
     - Worst group error at tt
   * - seed 20261220
     - 16 arrays of 2 to 6 groups of 1 to 12 units with at least two
       different counts, w and l from 1 to 10 µm
     - 0.0437 % (group A of 4 among 4, 3, 8 and 2 units of 3.535 × 2.27 µm)
   * - seed 20261221
     - 6 such arrays, and units of 1 × 1 µm in groups 1, 2, 4, 8 and in
       groups 2, 6, units of 2 × 2 µm in groups 1 to 32 binary-weighted and in
       26 groups, 1.005 × 20.1, 20.1 × 1.005 and 40 × 39 µm units, a single
       unit, and the pattern ABBA-BAAB
     - 0.4067 % (the single unit of the 1 × 1 µm binary array), 0.2039 % for
       the 2 µm binary array, 0.0179 % at most for the six random arrays

An earlier form of this design, with the fillers reaching to the middle of the
unit column beside each segment and the row shields stopping at the channel,
gave 1.28 % and then 0.73 % for the single unit of the 1 × 1 µm binary array.
The design before it, with buses of one length for every group and joints at
both sides, missed unequal groups by 1.7 % to 159 %.
