CPU budget
==========

Every whole-converter bench simulates all three analog blocks as transistors
(about 460 PSP instances, 256 of them in the DAC), the kit's standard cells at
the logic boundary and the logic through d_cosim. ngspice spends about 18 ms
on each time point of this netlist, and a decision cycle needs several hundred
points, so one conversion costs about a minute of CPU. The plan assumed 10 s.

Measured runs
-------------

The figures below are the user CPU time of one ``signoff sim`` run of the
named bench on this machine (one ngspice thread), with the solver options of
the sign-off configuration: ``method=gear reltol=1e-4``, with
``chgtol=1e-14`` for the whole converter and ``chgtol=1e-13`` for the block
benches.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Simulated
     - CPU
   * - dc_linearity, 8 points
     - tt / ss_cold / ff_hot
     - 57.5 us
     - 713 / 703 / 686 s
   * - wake
     - tt / ss_cold / ff_hot
     - 23.5 us
     - 257 / 260 / 258 s
   * - supply_current
     - tt
     - 25.5 us
     - 410 s
   * - powerdown
     - ff_hot
     - 12 us
     - 58 s
   * - comparator_trim, 8 samples
     - tt / ss_cold / ff_hot
     -
     - 453 / 732 / 680 s
   * - comparator_trip, dac_order and track_hold_sine together
     - tt / ss_cold / ff_hot
     -
     - 126 / 127 / 123 s
   * - comparator_noise, dac_settle, track_hold_step
     - tt
     -
     - 7, 10, 2 s

One dc_linearity point (power-down, wake and one conversion, 6.5 us) costs
about 89 s. Power-down is cheap because nothing switches, so nearly all of it
is the conversion. An MSB-only trial (2.45 us) costs about half a
conversion. With the looser ``chgtol=1e-13`` a point cost 64 s, but the
transient then stalled at random decisions (see the note on converter
transient stalls).

The whole run
-------------

Per corner, the sign-off run has 8 dc_linearity points and 3 wake
conversions, with 4 conversions of supply_current at tt and one power-down
transient at ff_hot, about 37 conversions in all against the plan's 41. The
measured runs above add up to about 94 CPU-minutes, inside the 150
CPU-minutes of the plan, and the whole-converter benches take 56 of them.
Without msb_dnl the later benches (offset_agreement with about 16
conversions a corner, the model, the logic flow and the planted faults) must
fit in the remaining 56 CPU-minutes, which offset_agreement alone would
nearly fill at 89 s a conversion.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU
   * - ``signoff run signoff/lift_charge.toml`` on 8 cores, first cut with
       ``chgtol=1e-13`` everywhere
     - 13 min
     - 72 CPU-minutes
   * - ``.ci/run`` on 8 cores in a fresh clone, with ``chgtol=1e-14`` for the
       converter, while msb_dnl ran on two of the cores
     - 15 min
     - 90 CPU-minutes
   * - ``.ci/run`` on 8 cores in a fresh clone of commit 930dbd5, while
       msb_dnl ran on four of the cores
     - about 35 min, then SIGNOFF FAIL
     - dc_linearity timed out at 20 minutes at all three corners
   * - ``.ci/run`` on 8 cores in a fresh clone of commit 7e75921, with
       the long msb_dnl runs stopped while it ran (user time from ``time``,
       build and tests included)
     - 15 min 19 s, SIGNOFF OPEN
     - 108 CPU-minutes
   * - ``.ci/run`` on 8 cores in a fresh clone of commit da2f040, nothing
       else running (user time from ``time``, build and tests included)
     - 20 min 7 s, SIGNOFF OPEN, the same figures
     - 136 CPU-minutes; why it took 28 more than the run above is not found
       yet, and it leaves 14 CPU-minutes of the 150

The time-out of each whole-converter bench in the sign-off configuration is
now about three times its measured CPU (40 minutes for dc_linearity and
comparator_trim, 25 for supply_current), so that a machine with fewer free
cores still finishes; the run that failed above is why.

The production trim
-------------------

msb_dnl is the exception. The trim on the transistors searches T511, T512 and
T513 at 0.04 LSB for every code it measures, at the two probe codes, the
predicted code and its neighbours, and measures the kept code again at the
corner's temperature. That is about 9 bisection steps a transition and five
to six codes. The run at tt below took 127.7 conversion-equivalents (T512
from MSB-only runs) and about 3.2 CPU-hours for each sample, and the one at
ff_hot, which measures the kept code again at 85 C, 149.9 and about 3.8. The row asks for
2 samples at 3 corners, so msb_dnl alone takes about twenty CPU-hours, eight
times the whole budget.

We have cut what can be cut within the row: every trial starts from
power-down with no settling conversion, all trials of a sample run in one
ngspice process with ``alterparam`` and ``reset``, T512 comes from MSB-only
runs, brackets start from the previous transition, and a code measured once
is never measured again. That is still far from CI, so msb_dnl runs outside
it with ``make msb-dnl`` (configuration ``runs/msb_dnl.toml``), and the row
stays on the pending list. Its recorded results are below, each from the
command that ``make msb-dnl`` runs, ``signoff sim runs/msb_dnl.toml msb_dnl
--corner CORNER --samples 2``, started by hand after ``make all`` on the
sources of commit 930dbd5, with the two samples on two cores. All are from
the schematic. The CPU is the time of each sample's one ngspice process: its wall
time less the 17 minutes for which it was stopped while the CI run had the
cores.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Trim code
     - DNL of codes 511 and 512
     - Conversions
     - CPU
   * - tt, 1
     - 32 (estimates -0.95, -0.24 and +0.37 mV at 31, 32 and 33)
     - -0.109 and -0.359 LSB
     - 127.7
     - about 3 h 12 min
   * - tt, 2
     - 35 (estimates -0.67, -0.09 and +0.55 mV at 34, 35 and 36)
     - -0.328 and -0.422 LSB
     - 127.7
     - about 3 h 12 min
   * - ff_hot, 1
     - 32 at 27 C (estimates -0.92, -0.18 and +0.40 mV at 31, 32 and 33), held at 85 C
     - -0.141 and -0.328 LSB at 85 C
     - 149.9
     - about 3 h 48 min
   * - ff_hot, 2
     - 35 at 27 C (estimates -0.70, -0.06 and +0.55 mV at 34, 35 and 36), held at 85 C
     - -0.609 and -0.391 LSB at 85 C
     - 149.9
     - about 3 h 48 min
   * - ss_cold
     - not run
     -
     -
     -

At tt the row's figure, the larger DNL magnitude of the two codes, is 0.359 and
0.422 LSB against 0.5, met on the schematic with 0.08 LSB to spare. The trim's own estimate of the
offset left at the kept code is 0.24 and 0.09 mV. Both codes are narrower
than an LSB in both samples, which an offset does not do (it widens one code
and narrows the other); the cause of that common narrowing is not found yet,
and it takes most of the row's margin.

At ff_hot the second sample misses the row: 0.609 LSB against 0.5, with both
codes narrow again (together 1.0 LSB short of two LSB). The offset that the
two widths give at 85 C is about 0.2 mV, in line with the drift that
comparator_trim reports, so the miss comes from the common narrowing, not from
the drift of a 27 C trim. The note on narrow codes beside the MSB transition
under doc/failures/ keeps what is known of it.
