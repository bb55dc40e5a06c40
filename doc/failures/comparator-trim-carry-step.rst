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

The carries still grow at ff_hot, so the step there is 0.81 mV against the
plan's budget of 0.7 mV, and a part with no offset keeps 0.41 mV. That case
stays on the pending list until the banks are sized over the corners.
