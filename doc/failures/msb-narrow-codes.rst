Narrow codes beside the MSB transition
======================================

The production trim on the transistors (msb_dnl, 2 fixed-seed samples a
corner, run outside CI with the command of ``make msb-dnl``) found codes 511
and 512 both narrower than an LSB after the trim:

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Kept trim code
     - DNL of 511 and 512
     - Sum
   * - tt, 1
     - 32
     - -0.109, -0.359 LSB
     - -0.47 LSB
   * - tt, 2
     - 35
     - -0.328, -0.422 LSB
     - -0.75 LSB
   * - ff_hot, 1 (trimmed at 27 C, measured at 85 C)
     - 32
     - -0.141, -0.328 LSB
     - -0.47 LSB
   * - ff_hot, 2 (trimmed at 27 C, measured at 85 C)
     - 35
     - -0.609, -0.391 LSB
     - -1.00 LSB

A comparator offset widens one of the two codes and narrows the other by the
same amount, so it does not explain a sum below zero. The offset that the
difference of the widths gives is at most 0.24 mV at the kept codes,
so the trim did its part. The narrowing is common to both codes: T511 sits
high and T513 sits low against the MSB transition. It is larger at the
second sample, and at ff_hot it takes the row msb_dnl_trimmed over its
limit (0.609 LSB against 0.5).

Cause: not found yet. The runs show only the three transitions around
mid-scale, not the residue of each decision. Candidates that the next run
should tell apart are an error of the MSB capacitor's shared charge against
the sum of the lower ones (from the unit arrays and the parasitic on P and
N), and a comparator memory that depends on the run of equal decisions after
the MSB.

Fix: none yet. The row stays on the pending list with these figures. The
shortest run that shows the cause is the residue after each decision at
codes 511 and 512 at ff_hot from one conversion at each of T511 and T513 of
sample 2.
