A conversion that did not repeat
================================

msb_dnl ran twice on sample 2 at tt on the same circuit (commit ab9ed08):
once as ``signoff sim signoff/lift_charge.toml msb_dnl --corner tt
--samples 2`` and once as the long reference trim of ``make msb-dnl``. The
two run folders hold the same header, the same cells (but for the title
line) and the same converter deck, and both printed the same drawn
capacitors (9.78210 fF for the first unit of C8). Both ngspice sessions sent
the same commands in the same order, and the trials agreed up to the first
conversion of the T513 search at trim code 31 (+0.642 mV of input). That
conversion gave a code below 513 in the first run and 513 or above in the
second. From there the searches went apart, and the kept codes and figures
differ:

.. list-table::
   :header-rows: 1

   * - Run
     - Estimate at code 31
     - Kept code
     - Largest DNL of 511 and 512
   * - signoff sim, msb_dnl
     - -0.046 mV
     - 31
     - 0.071 LSB
   * - make msb-dnl, msb_dnl_full
     - -0.413 mV
     - 32
     - 0.212 LSB

Both meet the row's 0.5 LSB.

What we looked for
------------------

A search whose trials depend on the trials before them can move a figure
between two CI runs, so we looked for state that one trial hands to the next
inside one ngspice session. The runs below are on the circuit of commit
a3702c0 at tt, with the session's own settings (trtol 7, chgtol 1e-14), and
compare the saved V(P) and V(N) of whole conversions point by point.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Result
   * - -0.5 mV at trim code 32 alone, against the same trial after a
       conversion of +3 mV at code 10 in the same session
     - the same 3606 time points and the same voltages, bit for bit
   * - the same trial run twice in one session
     - bit for bit the same
   * - the same trial in two fresh ngspice processes
     - bit for bit the same
   * - +0.3 mV at code 31 in fresh processes in three run folders, with
       paths of different lengths
     - bit for bit the same
   * - +0.642 mV at code 31 in fresh processes with environments of
       different sizes
     - bit for bit the same

So ``reset`` after ``alterparam`` hands nothing over that reaches the
numbers: the logic's d_cosim instance, the bridges, the time step and the
breakpoints all start again as in a fresh process. We did not reproduce the
conversion that differed, and its cause is still not found.

A search still depends on the inputs that it tries, because a decision on a
residue of a few microvolts rests on step sizes that the truncation error
chooses, and those change in jumps with the input (the note on comparator trip
points that followed the search found the same in the comparator's block
deck). We measured how wide that band is on the converter at tt, trim code
32, nominal, with the trials of commit f9fc8a0 (trtol 12), in 4 uV steps:

.. list-table::
   :header-rows: 1

   * - Transition
     - Decisions around it
     - Band
   * - T512, MSB-only trials
     - low up to -0.0266 mV, then H L H L H H H from -0.0226 mV
     - 16 uV
   * - T511, whole conversions
     - 510 up to -1.0589 mV, 511 from -1.0549 mV, one 510 at -1.0349 mV
     - 20 uV

Both bands are a third of the searches' resolution (1/16 LSB, 61 uV), so a
transition moves by at most about 0.02 LSB with the path of its search, and a
DNL of codes 511 or 512 by at most about 0.04 LSB. The row msb_dnl_trimmed
had 0.11 LSB of margin at its worst sample in the clean-clone run of commit
548e15c.

The fix
-------

Every converter trial now runs in an ngspice of its own, started from a deck
that carries the trial's input and trim code as parameters, so nothing can
carry over from one trial to the next by construction, and the trials of a
search can run side by side. On ``signoff sim runs/midscale.toml midscale
--corner tt``, fresh processes that still set the input by ``alterparam``
and ``reset`` gave T511, T512 and T513 of -1.03963, -0.01147 and 0.98612 mV,
the same to the last printed digit as the session of commit 69ebd29. Starting ngspice on the converter deck takes about 2
CPU-seconds, against about 1 for the ``alterparam`` and ``reset`` that it
replaces, so a trial costs about a second more.
