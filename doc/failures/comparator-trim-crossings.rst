Trim range and step at the passive crossings
============================================

The crossing runs put ss transistors with fast passives (ss_cold_bcs,
1.08 V, -20 C) and ff transistors with slow passives (ff_hot_wcs, 1.32 V,
85 C) beside the sign-off corners. comparator_trip on the extracted
comparator reached only 14.1 mV each way at ss_cold_bcs, against the
specification's 15 mV, and its largest step was 0.732 mV at ff_hot_wcs,
against the 0.7 mV of the own row trim_carry_step. This note is about why
no sizing of the banks meets both, and the three attempts that showed it.

Trim gain over the corners
--------------------------

The mean step of comparator_trip (the trip point of code 63 less that of
code 0, over 63) on the extracted comparator of commit 84e562c, run with
``signoff sim runs/crossings.toml comparator_trip --corner C``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Passives
     - Mean step
     - Largest step
     - Range each way
   * - ss_cold_bcs
     - fast
     - 0.448 mV
     - 0.498 mV
     - 14.1 mV
   * - ss_cold
     - slow
     - 0.485 mV
     - 0.518 mV
     - 15.3 mV
   * - tt
     - typical
     - 0.567 mV
     - 0.596 mV
     - 17.8 mV
   * - ff_hot
     - fast
     - 0.642 mV
     - 0.693 mV
     - 20.2 mV
   * - ff_hot_wcs
     - slow
     - 0.694 mV
     - 0.742 mV
     - 21.9 mV

The sign-off corners pair the cold corner with slow passives and the hot
corner with fast ones, and the crossings pair them the other way. Each
crossing sits at the same passive corner as the opposite sign-off corner,
so the passives cancel between them: ff_hot over ss_cold_bcs is 1.433, and
ff_hot_wcs over ss_cold is 1.432. That ratio belongs to the transistors, the
supply and the temperature alone. On the extracted netlist of commit
a3702c0, with a reduced copy of the testbench (codes 0 and 63 only), the
step at typical process grows 1.32 times from -20 to 85 C (kT/q alone
would give 1.41), and from ss at 1.08 V to ff at 1.32 V it grows a further
7 to 10%, with n of the pair about 3% larger at ff_hot than at ss_cold.

The step is also not the same over the code range. At the ends the input
(about 20 mV at ff_hot) is no longer small against 2nkT/q, the pair's
currents differ, and a unit of capacitance moves the trip point further.
A single-unit step at ff_hot is 0.664 mV from code 0 to 1 and from 62 to
63, and 0.635 mV from 32 to 33 (the same reduced testbench on commit
84e562c). The largest step is at least 1.034 times the
mean for any binary weights.

With the largest step at ff_hot held to 0.7 mV, the mean there is at most
0.677 mV, the mean at ss_cold_bcs at most 0.472 mV, and the range there at
most 14.9 mV. The same holds for ss_cold against ff_hot_wcs: 15 mV at
ss_cold gives at least 0.705 mV at ff_hot_wcs. So no bank meets both rows
at the crossings without breaking the own row at the sign-off corner
ff_hot. The passives only decide how much worse the crossings are.

Passive sensitivity
-------------------

Between fast and slow passives at tt the mean step moves from 0.5425 to
0.5862 mV (reduced testbench, commit a3702c0), so the trim gain follows the
MIM area term k as k^0.39. We estimate that Di+ carries about 30% of
capacitance that the passive corner does not move: 43 fF of
wiring, the drains of the input pair and the sources of the latch. A
switched-off bank unit hangs in series with the parasitic of its bottom
plate, which makes its weight move faster than the MIM. The perimeter term
of the small units works the other way, by a few percent. Taking the Di
wiring out of a copy of the netlist brought the exponent to 0.33, and the
bank node wiring to 0.34.

Attempts
--------

Each attempt was made on an edited copy of the extracted netlist of commit
a3702c0 with a reduced copy of the comparator_trip testbench (codes 0 and
63, or the carries where stated), and none was committed.

1. Every bank bit built from 2^k MIM units of one size (1.35 um), with the
   switch and reset devices of each bit drawn with two fingers a unit. The
   exponent rose to 0.46, because a small unit carries a larger share of
   bottom-plate parasitic, and ff_hot_wcs over ss_cold_bcs was 1.537
   (1.545 before). The carries then depended on the charge that the reset
   devices leave on a switched-off unit: the step from code 31 to 32 was
   0.16 mV at ss_cold against a mean of 0.47 mV with the enable devices at
   minimum, and 1.31 mV at ff_hot_wcs with them scaled per unit.
2. Each bit's units joined to Di by a transmission gate with two fingers a
   unit, so that the gate's channel and junctions give the unit the same
   share of non-MIM capacitance as Di (C_int 10.3 x 10.3 um). The exponent
   fell to 0.05, but that capacitance follows the transistor corner, and
   at ss_cold the gate conducts poorly at mid-rail: ff_hot_wcs over
   ss_cold_bcs stayed at 1.543, and the decision at ss_cold took 20.3 ns.
3. C_int 11 x 11 um, so that MIM makes a larger share of Di. The exponent
   fell to 0.32, while the decision at ss_cold rose from 17.2 to 19.8 ns,
   and the ratio at equal passives does not change.

Result
------

The banks are unchanged. The two crossing cases stay on the pending list
with the figures of commit 84e562c: 14.1 mV at ss_cold_bcs and 0.742 mV at
ff_hot_wcs (0.732 mV before the power-down changes to the clock and trim
inverters). Meeting both needs a trim gain whose spread over process,
supply and temperature at equal passives is under about 1.42, or limits
that allow for the spread of kT/q.
