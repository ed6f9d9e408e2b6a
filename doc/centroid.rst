Common-centroid pair and current mirror
=======================================

The input pair of the transconductor and the bias mirrors of the front end are
drawn by ``kulmo.primitives.centroid``. Both generators place units of an even
number of fingers on one diffusion per row, so that every unit begins and ends
on a source column and neighbouring units share it. The source columns have vias
to a met2 strap along the row. A pair routes side A out of the top of each row
(drain bus, then gate bar) and side B out of the bottom on the mirror image of
the same routes. Both drain buses span the same drain columns and both gate bars
span every unit finger. In a two-row pattern the top nets are joined on met2 at
the left and the bottom nets at the right, which makes ABBA-BAAB turn into
itself under a half turn with A and B exchanged. A test checks that half turn on
the drawn shapes of every layer from diffusion to met2.

A mirror is the same row with the reference units leaving at the top, the output
units at the bottom, and one gate bar for all units. The units form a palindrome
of R and O, so both groups are centred on the row. A ratio with two odd terms has
no such palindrome, so each unit is then split into two halves.

Limits of the generators
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Refused when
   * - pattern
     - it holds a letter other than A and B, rows of unequal length, unequal
       numbers of A and B units, or A and B units whose centroids differ
   * - fingers
     - odd, or under 2 (a mirror whose ratio has two odd terms needs a
       multiple of 4)
   * - w
     - over 27.66 µm with ``tap=True``, because the tap rows either side of a
       row then no longer reach its middle under LU.2 or LU.3 as Magic
       measures them (14.915 µm)
   * - ratio
     - a term that is zero, negative or not a whole number

A random probe drew 14 centred patterns of one to three rows, 12 mirrors with
ratios up to 5:5, the three devices at w = 27.66 µm, and a pair and a mirror of
each device inside a guard ring with ``tap=False`` (seed 20261219, outside the
repository). All 35 cells passed ``signoff run --only drc,lvs``, and none was
refused.

Capacitance skew of the pairs
-----------------------------

The pair bench (``benches/pair.sp``) holds every pin of each pair cell on a DC
source, with gates and drains at vdd/2 and source and body on their rail, and
drives one node at a time with 1 V of AC at 10 MHz on its own instance. The
imaginary part of the current into the driven node gives its capacitance to the
rest of the extracted cell. The figure is the larger of the drain skew (da
against db) and the gate skew (ga against gb), each in percent of the mean of
the two sides. The limit of the specification is 3 %.

The figures below come from ``taskset -c 0,1 bash .ci/run`` on a clean clone of
commit 297bc6b with an empty HOME. The capacitances are those at tt 27 °C.

.. list-table::
   :header-rows: 1
   :widths: 12 22 14 14 14 24

   * - Cell
     - Pattern, device
     - da, db (fF)
     - ga, gb (fF)
     - Skew at tt 27 °C
     - Worst corner
   * - pair_a
     - ABBA, nfet_01v8
     - 3.730, 3.721
     - 7.041, 6.993
     - 0.688 %
     - 0.698 % (ss 125 °C)
   * - pair_b
     - ABBA, nfet_01v8_lvt
     - 6.159, 6.151
     - 29.701, 29.702
     - 0.127 %
     - 0.132 % (ff −40 °C)
   * - pair_c
     - ABBA, pfet_01v8
     - 17.927, 17.922
     - 127.077, 127.179
     - 0.081 %
     - 0.101 % (ff −40 °C)
   * - pair_d
     - ABBA-BAAB, nfet_01v8
     - 8.899, 8.899
     - 15.532, 15.532
     - 0.000 %
     - 0.000 % (every corner)
   * - pair_e
     - ABBA-BAAB, nfet_01v8
     - 14.608, 14.608
     - 36.989, 36.989
     - 0.000 %
     - 0.000 % (every corner)
   * - pair_f
     - ABBA-BAAB, nfet_01v8
     - 62.437, 62.437
     - 533.743, 533.743
     - 0.000 %
     - 0.000 % (every corner)

The two-row pairs have equal sides to the last printed digit, because their
layout is symmetric under the half turn and Magic extracts both sides alike. A
one-row ABBA has no such symmetry, because its A units sit at the row ends and
its B units in the middle. Its skew comes from the different surroundings of
the two sides near the row ends, and is largest on the smallest cell.

The bench was checked for sensitivity with the planted fault
``tests/faults/pair_drain_stub.patch``, which draws the top drain bus of every
row 2 µm longer at the left. In a scratch copy at tt this raised pair_a's da from
3.730 fF to 4.032 fF and its skew to 8.04 %. In the same CI run the fault was
caught by spec:pair_cap_skew at 8.39 % (ff −40 °C). In the scratch copy pair_d
and pair_e rose to 2.82 % and 1.38 %, and pair_f did not change, because its
left joins already reach past the stub.

Hand calculation of one node
----------------------------

``python3 -m kulmo.measure.hand`` compares pair_e's ga capacitance at tt with a
hand calculation, and ``make`` runs it on the last sign-off run. Side A has 8
fingers of 2 µm / 0.25 µm. The constants come from the bin nshort_model.30 of
the kit's ``models_fet.spice`` at tt.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Term
     - Per finger
     - Side A
   * - intrinsic, (2/3) W (L − 2 dlc) Cox, with toxe = 4.148 nm
     - 2.556 fF
     - 20.445 fF
   * - overlap, W (cgso + cgdo)
     - 0.980 fF
     - 7.837 fF
   * - wiring on ga in the extracted netlist (sum of Cw)
     -
     - 7.216 fF
   * - hand total
     -
     - 35.498 fF
   * - measured by the bench
     -
     - 36.989 fF

The measured value is 1.042 times the hand figure, and the check fails outside
0.7 to 1.43. The device sits only about 0.2 V above its threshold at the bench
bias. A single-device ngspice run at the same bias, outside the repository, gave
a gate-body term of 0.47 fF a finger, which the hand figure leaves out, and a
gate-source term about 10 % under (2/3) W L Cox. With these two the fingers and
the wiring add up to the measured value. A factor of 2 in the device part would
put the ratio at 0.62 or 1.88. A factor of 2 in the overlap term alone would
not be caught, and neither would an error in the extracted wiring, which enters
both sides.

Ratio of the mirrors
--------------------

``benches/mirror.sp`` feeds each mirror 10 µA per reference unit and holds its
output at the reference's own voltage, so both sides run at the same drain
voltage. No row of the specification judges it, and it is run with
``signoff sim signoff/primitives.toml mirror``. The figures below are from that
command on commit 835d25c.

.. list-table::
   :header-rows: 1
   :widths: 16 26 28 30

   * - Cell
     - Ratio, device
     - Error at tt, ss 125 °C, ff −40 °C
     - Sigma of 30 mismatch samples at tt
   * - mirror_a
     - 1:1, nfet_01v8, 4 × 2 µm / 1 µm a unit
     - below 1e-9 %
     - 3.37 %
   * - mirror_b
     - 1:4, nfet_01v8, 2 × 1 µm / 0.5 µm a unit
     - below 1e-9 %
     - 6.31 %
   * - mirror_c
     - 2:3, pfet_01v8, 2 × 4 µm / 1 µm a unit
     - below 1e-9 %
     - 1.85 %

Without mismatch the extracted mirrors give their drawn ratio to within the
simulator's accuracy at every corner, because the extracted devices are
identical and the default extraction adds no wire resistance. The systematic
error that the centroid placement guards against, from gradients and from the
distance of each unit to the row ends, is not modelled by this extraction. The
spread is that of the kit's mismatch models for the drawn gate areas, and it
falls with area as expected. With 30 samples each sigma is known to about
±13 %.
