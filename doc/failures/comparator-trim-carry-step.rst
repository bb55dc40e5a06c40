Comparator trim step at the neutral point
=========================================

The first cut of the trim banks had nearly equal single-bit steps, but the
step from code 31 to code 32 was 1.03 mV at tt, against a mean step of
0.62 mV (comparator_trip at tt: trip points of -19.66, -0.51, +0.51 and
+19.66 mV at codes 0, 31, 32 and 63). The step from 15 to 16 was 0.73 mV.
Codes 31 and 32 lie either side of the neutral point, where most parts
trim, so a comparator with no offset at all kept 0.51 mV after the trim,
over the 0.5 mV of the specification. The eight mismatch samples did not
happen to land there, and comparator_trim passed.

The cause was C5, and to a lesser degree C4, being heavier than the sum of
the lower units plus one, by about 2% and 1%. The bits interact, so the
single-bit steps did not show it. We cut the area of C5 by 2.6% and of C4 by
1%. comparator_trip now prints the carries as well (codes 15, 16, 47 and 48).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean step
     - 15 to 16
     - 31 to 32
   * - tt
     - 0.617 mV
     - 0.625 mV
     - 0.615 mV
   * - ss_cold
     - 0.521 mV
     - 0.508 mV
     - 0.498 mV
   * - ff_hot
     - 0.706 mV
     - 0.791 mV
     - 0.811 mV

The carries still grew at ff_hot, so the step there was 0.81 mV against the
plan's budget of 0.7 mV, and a part with no offset kept 0.41 mV.

Across the corners
------------------

comparator_trip now measures the step of every kind: the single-unit step
(code 0 to 1) and the carry into each bit (1 to 2, 3 to 4, 7 to 8, 15 to 16,
31 to 32, and 47 to 48), and prints the largest as ``max_carry_step_mv``.
With the banks above, the steps at ff_hot rose with the bit, from 0.712 mV
for C0 to 0.810 mV into C5, while at ss_cold they fell with the bit, from
0.557 to 0.498 mV, and at tt they were flat. The kit scales the plate area
term of cap_cmim over its corners but not the edge term, and the bits have
different shares of edge, so no sizing at one corner holds at another. The
mean step at ff_hot, 0.706 mV, was itself over 0.7 mV, and the trim gain is
1.36 times larger at ff_hot than at ss_cold, where the range must still
reach 15 mV.

We sized the bits against trip points at ff_hot, in three passes of
comparator_trip at ff_hot and ss_cold, so that every step at ff_hot is
close to the mean and the whole bank about 8% smaller. C0 moved the most,
because the switch junction of an unused unit loads Di as well, and that
load is a larger share of the smallest unit. The figures below come from
comparator_trip on the schematic at each corner, after the last pass.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean step
     - Largest step (max_carry_step_mv)
     - Range from code 31.5 (nominal)
   * - tt
     - 0.571 mV
     - 0.615 mV
     - 18.0 mV
   * - ss_cold
     - 0.483 mV
     - 0.527 mV
     - 15.2 mV
   * - ff_hot
     - 0.654 mV
     - 0.674 mV
     - 20.6 mV

The own row trim_carry_step holds the largest step within 0.7 mV at every
corner. The range at ss_cold keeps only 1.4% over the specification's
15 mV; a wider window needs a smaller spread of the trim gain between the
corners, not another sizing.
