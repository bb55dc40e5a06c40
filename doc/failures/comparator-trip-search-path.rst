Comparator trip points that followed the search
===============================================

The model's block runs find the comparator's trip point at TRIM = 0 and at
each trim bit by bisection, one decision from reset a trial, in one ngspice
session. When the brackets of those searches were changed, the trim step of
bit 0 at tt moved by 45 uV, well over the 10 uV resolution of the search. The
trip point seemed to depend on the trials run before it.

What was measured
-----------------

The experiments below ran in throwaway scripts on the comparator deck that
``signoff sim signoff/lift_charge.toml model_enob --corner tt --samples 0``
wrote at commit a3702c0 (nominal tt, no mismatch), with TRIM = 0.

First we looked for state carried from one trial to the next. The same trial
(-18.09 mV) was run alone in a fresh ngspice, after a trial at +10 mV, after
one at -30 mV, after one at TRIM = 63, and twice in a row. Every saved node of
the five runs agreed bit for bit at all 99 time points. Nothing carries over
in this deck. Each ``tran`` starts from its own operating point, and the plain
Newton attempt of that operating point never converges here, so ngspice goes
to gmin stepping, which clears the solution and the device states first. The
time step and the breakpoint list start afresh with every ``tran``.

The trials depended on the input instead, and not smoothly:

.. list-table::
   :header-rows: 1

   * - Deck
     - Decisions from -18.110 to -18.070 mV
   * - as it was, 2 uV apart
     - H L L H H H H H L H H ..., not monotonic over 16 uV
   * - output latch held, 1 ns maximum step, 1 uV apart
     - L ... L H H L L H L ... L H ..., not monotonic over 15 uV
   * - output latch held, 0.1 ns maximum step, 1 uV apart
     - every trial L, 518 time points each

Two things made the decision erratic. The operating point, with the clock
low, left the NOR latch behind the comparator's outputs at its metastable
point (OUTP = OUTN = 0.367 V). It resolved during the run at 19 to 25 ns,
either way and at a time set by rounding, right at the clock edge of
20.35 ns. And with the default maximum step of 1 ns the truncation error set
the step sizes, which changed in jumps with the input. A search then lands
anywhere inside that band, depending on the inputs it happens to try, so a
different bracket gave a different trip point. The same trip point from the
deck as it was came out at -18.0906 mV from a bracket of -25 to -12 mV and at
-18.1054 mV from the bracket of the block runs.

The fix
-------

Each trial now starts with the output latch held by ``.ic`` (OUTP low), the
clock edge 2 ns into the run, and a maximum step of 0.2 ns. A ``stop`` ends
the run once the latch and the output on the deciding side have passed 80% of
the supply. The comparator_trim bench uses the same trials. With this deck
the decisions at TRIM = 0 and tt went from L to H once between -18.105 and
-18.085 mV at 1 uV steps, with the decision time rising smoothly from 14.6 to
16.4 ns towards the trip point. The TRIM = 0 trip point came out at -18.0842,
-18.0842 and -18.0906 mV at maximum steps of 0.05, 0.1 and 0.2 ns. At
ss_cold, two block runs with different first brackets and bit margins gave
trip points within 3.9 uV of each other for all seven codes (run at commit
99172c2 on the deck of ``signoff sim ... model_enob --corner ss_cold
--samples 0``). The edge has since moved to 0.5 ns, which left every trip
point and delay at tt as it was to the last printed digit.

The trip points moved by up to 32 uV, which is what the old searches carried.
The delays now come from single decisions from reset as well, and are 0.24 ns
longer at tt than in the old 4 MHz train, because the tail node of the input
pair recovers slowly after a decision (0.61 V at the operating point, 0.46 V
after 125 ns of reset). The regeneration constant did not change. The
converter's MSB decision follows four clock periods of tracking, so neither
history is the converter's in general, and no model figure reads the delay
unless a decision takes half a clock period.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
   * - comparator_offset
     - -18.1054 mV
     - -18.0954 mV
     - -15.4757 mV
     - -15.4458 mV
   * - comparator_trim_step_0
     - 0.5571 mV
     - 0.5871 mV
     - 0.5063 mV
     - 0.5053 mV
   * - comparator_trim_step_5
     - 18.0987 mV
     - 18.0773 mV
     - 15.4896 mV
     - 15.4573 mV
   * - comparator_delay
     - 11.341 ns
     - 11.585 ns
     - 16.227 ns
     - 16.686 ns
   * - comparator_regeneration
     - 0.4185 ns
     - 0.4197 ns
     - 0.5617 ns
     - 0.5626 ns

The model kept its trim code at tt (31), and enob_250k and enob_500k moved by
0.001 and 0.003 bit (model_enob at tt without mismatch, commits a3702c0 and
99172c2).

The comparator_trim bench already ran on a 0.2 ns step, with its clock edge
at 10 ns. With the new trials its figures at tt moved by at most 8 uV over
the eight samples, and no trim code changed (``signoff sim signoff/lift_charge.toml comparator_trim --corner tt
--samples 8`` at commits a3702c0 and 83b73c2).

For the whole converter
-----------------------

The converter session differs from this deck in two ways that matter here,
neither of them measured on the converter in this work. Its trials start with
``uic`` from power-down, so the output latch starts from zero and has 0.6 us
before the first decision. Its transient takes a maximum step of 20 ns at
trtol 7, so a decision on a small residue rests on step sizes chosen by the
truncation error, the mechanism that made the decisions above flip back and
forth, and a search on such decisions can depend on the inputs it tries. Two
runs with the same commands giving different codes need a cause that the
block deck did not show: separate processes running the same trials agreed
bit for bit.

The comparator does carry one thing from a decision to the next, through the
circuit rather than the simulator. In a 4 MHz train on the old deck at the
0.2 ns step, a decision made 125 ns of reset after one at -10 mV tripped at
-17.897 mV at TRIM = 0, 0.19 mV above the single decision from the operating
point (-18.091 mV). The tail node of the input pair, which recovers slowly
after a decision, sat at 0.46 V at that clock edge against 0.61 V at the
operating point. The block runs still take single decisions from reset, so
the model's comparator offset is the one after a long reset, as before the
MSB decision. Whether this accounts for part of the 0.49 to 0.61 mV by which
the transistors' transfer offset sits below the model has not been checked.
