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

Cost of one conversion
----------------------

We profiled one conversion on its own. The deck was the converter fixture
with the stimulus of the converter session (reset and power-down until
0.6 us, 0.2 mV of differential input, a transient to 5.2 us) and ``rusage
all`` after its ``tran``, run with ``signoff sim`` at tt. It is kept out of
the repository. With the sign-off options it took 108 s of CPU, 94 s of them
in device load. It accepted 6362 time points and rejected 2137, with 29145
Newton iterations, or 3.4 for each point tried.

Nearly all points sit at the clock edges. Of the 325 accepted points in an
average 250 ns cycle, 84 fall within 2 ns after the rising edge, 129 within
3 ns after the falling edge, 46 in the comparator decision (2 to 20 ns after
the rising edge) and 32 in the settling of P and N after the DAC switches.
The other 33 are steps of up to the 20 ns maximum. At the rising edge the
clock source has breakpoints at 0 and 1 ns, CLK_B switches at 0.66 ns, the
logic's output ramp runs from 0.92 to 1.0 ns with a breakpoint at each end,
and CLKC follows at 1.05 ns. At the falling edge CLKC falls while the CON and
POL bits switch, and P and N settle over the next 3 to 4 ns. After each
breakpoint ngspice goes back to first order and cuts the next step to a tenth
of the last one.

The largest cause is not in the circuit. As soon as a deck holds an XSPICE
device, ngspice cuts trtol from 7 to 1 for every device ("Reducing trtol to
1 for xspice 'A' devices" in the log), which makes the truncation-error limit
of the transistors seven times tighter as well. ``.option xtrtol=7`` sets it
back. The profile runs below each add options to the fixture and keep the
sign-off options. Every run that finished gave code 511.

.. list-table::
   :header-rows: 1

   * - Options added to the fixture
     - Accepted points
     - Rejected points
     - Iterations
     - CPU
   * - none (trtol 1)
     - 6362
     - 2137
     - 29145
     - 108.3 s
   * - ``xtrtol=7``
     - 3471
     - 1040
     - 17985
     - 48.5 s
   * - ``xtrtol=3``
     - 4551
     - 1406
     - 21756
     - 62.2 s
   * - ``xtrtol=7 method=trap``
     - 2654
     - 776
     - 14811
     - 53.5 s
   * - ``xtrtol=7 reltol=2e-4``
     - 2864
     - 840
     - 15891
     - 45.5 s
   * - ``xtrtol=7 abstol=1e-10``
     - 3480
     - 1059
     - 17718
     - 47.3 s
   * - ``xtrtol=7 itl4=30``
     - 3471
     - 1040
     - 17985
     - 49.2 s
   * - ``xtrtol=7 maxord=3``
     - 3471
     - 1040
     - 17985
     - 54.2 s
   * - ``xtrtol=7``, bridge edges of 200 ps in place of 80 ps
     - 3516
     - 1128
     - 18468
     - 50.8 s
   * - ``xtrtol=7 klu``
     - 
     - 
     - 
     - stopped after 4 minutes

The CPU of the same run varies by about 15% with the load on the machine
(the same 17985 iterations took 41.2 and 47.0 s of device load), so the
iterations are the better measure. ``itl4=30`` changed nothing, so outside a
stall no time point failed Newton within ten iterations, and every rejected
point was rejected for its truncation error. The logic's 80 ps output edges
are about as fast as those of the kit cells they feed (40 to 55 ps from 10 to
90% on CLK_B, CLKC and TRACK), and slower ones gained nothing. The PWL sources
add a few dozen breakpoints to a whole run, which is not measurable. We did
not take ``reltol=2e-4`` further, because ``reltol=1e-3`` had already changed
comparator decisions (see the note on wrong comparator decisions at loose
tolerances).

Attempts
^^^^^^^^

A change counts when, on the same circuit, T511, T512 and T513 at trim code
32 (nominal, no mismatch) agree with and without it within 1/32 LSB
(0.0306 mV) at tt, and dc_linearity gives the same eight codes at tt, ss_cold
and ff_hot. The transitions come from ``signoff sim runs/midscale.toml
midscale --corner tt``, which bisects them to 1/128 LSB, and the codes from
``signoff sim signoff/lift_charge.toml dc_linearity --corner CORNER``. The CPU
is the user time of the run from ``/usr/bin/time -v``, and for dc_linearity
a point is an eighth of it. The runs shared the machine with other
simulations. The runs before the change used the sources of commit cb494fe,
with the midscale bench added (it changes no netlist).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Commit
     - CPU
     - Result
   * - before: sign-off options
     - cb494fe
     - dc_linearity 728.9 / 677.8 / 721.1 s at tt / ss_cold / ff_hot
       (91.1 s a point at tt), midscale 1936 s for 25.7 conversions
     - codes 59, 188, 317, 446, 576, 705, 834, 963 at tt, 58, 187, 317,
       446, 576, 705, 835, 964 at ss_cold, 59, 188, 317, 446, 575, 705, 833,
       962 at ff_hot. T511, T512 and T513 -0.31342, 0.32488 and 1.2919 mV,
       no trial retried
   * - 1: ``xtrtol=7``
     - 97538e8
     - dc_linearity 437.0 s at tt (54.6 s a point), midscale 1240 s for
       25.7 conversions
     - failed. The codes at tt and the transitions agree (T511, T512 and
       T513 -0.32871, 0.32488 and 1.2842 mV, within 0.016 LSB), but midscale
       retried one trial after a stall, and dc_linearity at ss_cold stopped
       at 22.26 us with 'timestep too small'
   * - 2: ``xtrtol=7 method=trap``
     - 97538e8 with the option added to the fixture, not committed
     - dc_linearity 388.6 s at tt (48.6 s a point)
     - failed. Code 8 is 964 against 963 at tt
   * - 3: ``xtrtol=3``
     - 647faa4
     - 
     - failed. dc_linearity at tt stopped at 10.51 us with 'timestep too
       small'

None of the three attempts passed, and none reached the 45 s a conversion
that the plan needs. The fixture is back at the options of cb494fe, so a
conversion still costs about 91 s at tt. The note on converter transient
stalls at a raised trtol describes the stalls. With ``abstol=1e-10`` the
decks ran through both stall points, and that option changed the iterations
of the profile by 1.5%, so ``xtrtol=7 abstol=1e-10`` is the next candidate.
It has not been through the acceptance test, and with the 54.6 s a point of
attempt 1 it would still miss 45 s.

Attempt 4 came after the sign-off run outgrew CI's two hours. It raises trtol
to 7 in the converter session alone (msb_dnl, offset_agreement and midscale),
where a trial that stalls can be run again. A stalled trial is repeated at
trtol 1 with the same 20 ns maximum step, which is how every bench ran before,
and then with a 5 ns step. The plain decks (dc_linearity, wake,
supply_current, powerdown) keep trtol 1, because a stall there would stop the
bench. The midscale runs below are ``signoff sim runs/midscale.toml midscale
--corner tt`` on commit 7883348 and on the same commit with the change, run
at the same time on a machine that was running up to four other simulations.

.. list-table::
   :header-rows: 1

   * - Run
     - T511, T512, T513
     - Conversions
     - CPU
   * - trtol 1, commit 7883348
     - -1.03198, -0.01147, 0.98612 mV
     - 20.8
     - 2344 s (113 s a conversion)
   * - trtol 7 in the session, commit 69ebd29
     - -1.03963, -0.01147, 0.98612 mV
     - 20.8
     - 1558 s (75 s a conversion)

T511 moved by 0.0077 mV (0.008 LSB), inside the 1/32 LSB of the acceptance
test, and no trial was retried. The dc_linearity part of the test does not
apply, because its deck is unchanged. The session now takes two thirds of the
CPU it took, which is still short of the plan's 45 s a conversion, so the
row stays on the pending list.

Attempts 5 to 8 came with the work to bring the sign-off run under 240
CPU-minutes. Every trial now runs in an ngspice of its own (next section),
so each setting below applies to a whole trial, and a stalled trial runs
again in a fresh process at the fixture's trtol 1. A single conversion of
0.2 mV at trim code 32 (tt, ``rusage all`` after the ``tran``) gives the
Newton iterations of each setting, which do not depend on the load of the
machine. The transitions come from ``signoff sim runs/midscale.toml
midscale --corner tt`` with the setting patched into a throwaway copy of the
trials of commit aa1add7, which carry the input and the trim code in the
trial's deck, on the circuit of commit a3702c0, while up to six other
simulations shared the machine. The first row's trials still set them by
``alterparam`` and ``reset`` in the fresh ngspice.

.. list-table::
   :header-rows: 1

   * - Setting of the first attempt of a trial
     - Iterations of one conversion
     - T511, T512, T513
     - Result
   * - trtol 7, chgtol 1e-14 (attempt 4), each trial in a fresh ngspice
     - 17867
     - -1.03963, -0.01147, 0.98612 mV
     - the same as the session of attempt 4 to the last digit
   * - 5: chgtol 1e-13
     - 8938
     - -1.00905, -0.17200, 0.74150 mV
     - failed, T512 moved by 0.16 mV and T513 by 0.24 mV
   * - 6: trtol 20
     - 13718
     - -1.06256, 0.02676, 0.99376 mV
     - failed, T512 moved by 0.038 mV
   * - 7: trtol 12
     - 15959
     - -1.05492, -0.01911, 0.98612 mV
     - T511, T512 and T513 within 0.016 mV
   * - 8: chgtol 2e-14
     - 15936
     - -1.03963, -0.01147, 0.97083 mV
     - T511, T512 and T513 within 0.016 mV
   * - trtol 12 and chgtol 2e-14 together
     - 13350
     - -0.97083, 0.08027, 1.07785 mV
     - failed, every transition moved by 0.07 to 0.09 mV

Attempts 7 and 8 each pass the transitions, and together they do not, so
the transitions move by a few hundredths of an LSB with any change of the
time steps (the note on a conversion that did not repeat measures that
band). The dc_linearity part of the test then decided. At ff_hot on the
circuit of commit a3702c0 the deck at trtol 1 gave the codes 54, 185, 315,
446, 577, 708, 838 and 969, and the eight inputs as separate trials gave:

.. list-table::
   :header-rows: 1

   * - Trials
     - Codes that differ from the deck's
   * - trtol 1
     - none
   * - trtol 7
     - 184 for 185, 839 for 838
   * - trtol 12
     - 839 for 838

So the benches that a dc_linearity code holds (dc_linearity, and wake and
supply_current, which run on the same setting) stay at trtol 1 and gain
only the retry and, for dc_linearity, trials side by side. The searches of
msb_dnl, offset_agreement and midscale run at trtol 12 (attempt 7), whose
dc_linearity part does not apply to them, as for attempt 4. That takes 11%
off a conversion of the searches. No setting reached the plan's 45 s a
conversion, and a conversion of the plain benches still costs about 90 s.

The production trim
-------------------

In the first cut msb_dnl ran a long trim: two probe codes, a line through
them, then the predicted code and its neighbours, each with T511, T512 and
T513 searched to 0.04 LSB. That took 127.7 conversion-equivalents and about
3.2 CPU-hours a sample at tt (149.9 and 3.8 at ff_hot, on commit 930dbd5),
about twenty CPU-hours for the row, so it ran outside CI.

The production trim is now what a tester would run. It bisects the trim
codes for the change of CODE9 with the inputs shorted (eight MSB-only trials,
about 3.8 conversion-equivalents), measures T512 from MSB-only trials and
T511 and T513 from full conversions at that code, each to 1/16 LSB from a
bracket that the previous transition gives, and moves to the neighbour only
while the estimate is over half the local step. At a corner other than tt it
measures the kept code again at the corner's temperature, and it takes the
code width from two conversions at -0.45 and +0.45 V. A sample costs 17.7
conversions when the threshold code is kept, 30.0 when one move is tried at
tt, and 42.4 at ss_cold and ff_hot with one move.

The runs below are ``signoff sim signoff/lift_charge.toml msb_dnl --corner
CORNER --samples 2`` on the circuit of commit ab9ed08 (the comparator
extracted, the rest schematic), the three corners at once, which shared the
8 cores with up to four other simulations. The CPU is the user time of the
run from ``/usr/bin/time -v``, both samples together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples 1 and 2: kept code, largest DNL of 511 and 512
     - Conversions
     - CPU
     - Wall time
   * - tt
     - 31, 0.024 LSB; 31, 0.071 LSB
     - 30.0, 17.7
     - 56 min
     - 38 min
   * - ss_cold
     - 31, 0.120 LSB; 32, 0.209 LSB
     - 42.4, 42.4
     - 102 min
     - 55 min
   * - ff_hot
     - 31, 0.113 LSB; 32, 0.354 LSB
     - 30.0, 42.4
     - 87 min
     - 56 min

So msb_dnl takes about 245 CPU-minutes of the sign-off run, and its longest
sample, 42.4 conversions, sets the wall time of the whole run at about an
hour on a free machine. It runs first in the configuration so that it starts
at once.

Since then each search after the first takes its brackets of T511 and T513
from a code or temperature already measured. The MSB is decided on the held
input alone, so T512 moves with the comparator offset, while T511 and T513 are
decided with the whole array shared and move by 1 + 1/alpha times as much. The
prediction from the T512 just found leaves brackets of a quarter of an LSB
each way for the next code and three eighths for the corner's temperature,
which take three and four conversions in place of five. The T512 bracket of
the next code narrows to three eighths of an LSB. With trtol 7 in the
converter session (attempt 4 above) ``signoff sim signoff/lift_charge.toml
msb_dnl --corner ss_cold --samples 2`` on the sources of commit 519d4e4
took 5042 CPU-seconds for both samples, against about 8600 in
the clean-clone run of bae8359, with up to five other simulations on the
machine.

.. list-table::
   :header-rows: 1

   * - Sample at ss_cold
     - Kept code, largest DNL, run of bae8359
     - Kept code, largest DNL, with the change
     - Conversions
     - Retried trials
   * - 1
     - 31, 0.120 LSB
     - 31, 0.130 LSB
     - 35.9
     - 1
   * - 2
     - 32, 0.209 LSB
     - 32, 0.195 LSB
     - 35.9
     - 0

The retried trial stalled at trtol 7 and went through at trtol 1.

The long reference trim (``make msb-dnl MSB_CORNERS=tt``: the production
trim, then a walk over both neighbours of its code) ran at tt on the same
circuit while the rest was built, at the lowest priority. It kept the
production trim's code on both samples (31 and 32, 42.4 conversions each)
and gave 0.024 and 0.212 LSB, the same as the clean-clone sign-off run
below. On sample 2 both differ from the run in the table above (code 31,
0.071 LSB), which the note on a conversion that did not repeat describes. It
was not run at ss_cold and ff_hot, which would take about three more
CPU-hours each.

The whole run after the corners were closed
-------------------------------------------

``.ci/run`` in a fresh clone of commit b71dfcc (``d=$(mktemp -d); git clone
-q . $d/main; cp -r ../shared $d/shared; cd $d/main && CI=true
HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run``) exited 0, with SIGNOFF PASS
for the comparator and SIGNOFF OPEN for the converter. It took 1 h 13 min of
wall time and 421 CPU-minutes (user time, build and tests included), while
the long reference trim ran beside it at the lowest priority. That is over
the plan's 60 minutes and inside CI's 120.

.. list-table::
   :header-rows: 1

   * - Item
     - CPU, measured
     - Run behind it
   * - msb_dnl, 2 samples at 3 corners
     - about 245 min
     - the runs of the table above
   * - comparator_trim, 8 samples a corner on the extracted comparator
     - about 13 min a corner
     - ``signoff sim ... comparator_trim --corner ss_cold --samples 8``, 782 s
   * - dc_linearity, 3 corners
     - about 37 min
     - 747 and 738 s at ss_cold and ff_hot, 729 s at tt before the DAC fix
   * - dac_weights, 9 runs
     - about 13 min
     - 85 s a run at tt
   * - wake, supply_current, powerdown, block benches, faults
     - the rest, about 90 min
     - the clean-clone run less the items above

The planted faults took 86 s in the run (the DAC fault reruns dac_weights at
three corners) and 4 s for the layout fault. The clean-clone run of da2f040
above, without msb_dnl, took 136 CPU-minutes, so msb_dnl and the
extracted comparator add about 285. Cutting the conversion cost is what
would bring the run back to the plan's hour, and it stays on the pending
list.

Model, logic and the new faults
-------------------------------

The model's parameters come from block runs at each corner and sample
(lift_charge/block_params.py). One set of runs for both conversion rates
takes about 6.3 minutes of one core, of which the model itself (Icarus, the
production trim and two 2^14-point sines) takes about 11 s. The figures below
are the wall time of single-threaded ``signoff sim`` runs while other runs
shared the machine, so they bound the CPU from above.

.. list-table::
   :header-rows: 1

   * - Item
     - CPU
     - Run behind it
   * - model_enob, 3 samples at 3 corners
     - about 60 min
     - ``signoff sim ... model_enob --corner tt``, 3 samples in about 6.5 min each
   * - offset_agreement, 3 corners
     - about 25 min a corner
     - ``signoff sim ... offset_agreement --corner tt``, block runs and 12 conversions in 26 min
   * - unit_capacitor_length fault, model_enob again at every corner and sample
     - about 60 min
     - priced as model_enob
   * - logic_bench and the reset test
     - about 1 s
     - ``signoff sim ... logic_bench --corner tt``
   * - logic_flow
     - about 70 s
     - ``signoff sim ... logic_flow --corner tt``
   * - pd_keeps_switches fault, logic_bench again
     - about 1 s
     - priced as logic_bench

The three block decks (sharing and held sine, comparator trip points and
delay, noise) now run side by side as three ngspice processes, and one delay
run at 4 MHz serves both rates. ``signoff sim runs/model_params.toml
model_params --corner tt`` took 326 CPU-seconds and 2 min 56 s of wall time,
against 481 s and 8 min 1 s before, and 475 s and 3 min 56 s at ss_cold on a
loaded machine (commit ffc3c7b). This matters most for the DAC unit fault,
which signoff runs on two of the eight cores.

That adds about 195 CPU-minutes to the run. The circuit fault that moves a
model figure could only be aimed at enob_250k, because offset_agreement
compares the model with the same transistors and so does not move when both
are built from the faulty netlist.

The whole run after the CI time-out
-----------------------------------

With the model, logic and fault benches added, the sign-off run of commit
bae8359 outgrew CI's two hours (see the failure note on the sign-off run
time). After the changes above, ``.ci/run`` in a fresh clone of commit 548e15c
(``d=$(mktemp -d); git clone -q . $d/main; cp -r ../shared $d/shared; cd
$d/main && CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run``) exited
0, with SIGNOFF PASS for both configurations. A full ``pytest`` ran beside it
for 12 minutes at low priority.

.. list-table::
   :header-rows: 1

   * - Item
     - Run of bae8359
     - Run of 548e15c
   * - whole ``.ci/run``, wall time
     - over 7200 s (stopped)
     - 5084 s
   * - whole ``.ci/run``, CPU
     -
     - 565 CPU-minutes
   * - converter spec items, wall time
     - 5548 s
     - 3901 s
   * - planted faults, wall time
     - about 2100 s (estimated, stopped at 1700 s)
     - 1028 s
   * - longest msb_dnl sample (ss_cold sample 1), wall time
     - 4355 s, 42.4 conversions
     - 2914 s, 35.9 conversions
   * - offset_agreement, wall time a corner
     - 1522 to 2021 s, 11 to 16 conversions
     - 936 to 1002 s, 8 to 9 conversions
   * - model_enob, wall time a corner-sample
     - 402 to 489 s
     - 311 to 378 s

That is still well over the plan's hour and the specification's aim of 30
minutes. msb_dnl remains the largest item.


The block runs and the comparator trim, cut again
-------------------------------------------------

The comparator trials of the block runs and of comparator_trim now start from
a held output latch with the clock edge early in the run, on a fixed 0.2 ns
step, and stop at the decision (failure note on comparator trip points that
followed the search). A trip trial in the analog core takes about 1.4
CPU-seconds at tt, a third of it in its operating point, against 2.2 to 3 s
before. The six delays come from single decisions instead of a 4 MHz train of 8500 time
points. In the sharing deck the DAC's pulses set no breakpoints in the
track-and-hold runs, and the held run at 250 kS/s takes a 40 ns maximum
step. The noise deck moves its holds and its clock with ``alter`` instead of
parsing the analog core again (2.7 s each time) and ends its window
transient at 25 ns. comparator_trim centres each search on the trip points
it has already found and rules out a neighbouring code with one or two
decisions, which takes 37 to 49 trials a sample at tt against 68 to 92.
offset_agreement leaves out the noise deck and the delay trials, and runs the
sharing deck at 250 kS/s alone, as before.

The CPU below is the user time from ``/usr/bin/time -v`` of ``signoff sim
signoff/lift_charge.toml BENCH --corner CORNER`` (``-j 1`` for model_enob,
``-j 2`` for comparator_trim), before on commit a3702c0 and after on commit
60ce497, whose code the later commits of this work leave as it is. The runs
shared the machine with up to five other simulations, so the same run varies
by 20 to 30%.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - model_enob, tt, no mismatch, run one after the other
     - 398 s
     - 250 s
   * - model_enob, tt, 3 samples
     - 1047 s
     - 657 s
   * - model_enob, ss_cold, 3 samples
     - 1005 s
     - 722 s
   * - comparator_trim, tt, 8 samples
     - 511 s
     - 79 s
   * - comparator_trim, ss_cold, 8 samples
     - 958 s
     - 143 s

One deck at a time at tt without mismatch, from a script that runs the
decks of block_params as the bench does, two at once on a machine with few
other runs, took the CPU below.

.. list-table::
   :header-rows: 1

   * - Deck
     - Before
     - After
   * - comparator (trip searches and delays)
     - 163 s
     - 75 s
   * - sharing and held sine, both rates
     - 118 s
     - 105 s
   * - noise
     - 25 s
     - 11 to 15 s

So one set of block runs takes about three fifths of its CPU before, not the
half that was aimed at. The sharing deck is now the largest part, and most of
it is the two held-sine runs: each of their 17 samples has four clusters of
time points at the edges of TRACK, PRE and the residue short, and every time
point evaluates the DAC's 336 transistors, which the kit's mismatch order
keeps in every deck. Moving the end of the residue short onto the next
TRACK edge saved 3.4% of the held run's iterations, a static PRE 3%, and a
25 ns step at 500 kS/s moved the fitted cubic term by 6%, so none of them
was kept. The figures that the block runs feed stayed put against the runs
of 99172c2, the first with the new trials: the same trip points and DAC
weights, the track-and-hold fit within a few uV, and the same trim codes and
ENOB at tt without mismatch.
