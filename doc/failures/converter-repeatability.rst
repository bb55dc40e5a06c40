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

Both meet the row's 0.5 LSB. A conversion at that input decides its last
bit on a residue of a fraction of an LSB, so any difference in the numbers
shows there first, but the same deck and commands should still give the
same numbers. The cause is not found. Candidates are state that ngspice's
``reset`` does not clear (the d_cosim instance of the logic, or the
Verilator model behind it) and a dependence of the compiled device models on
memory layout. Until it is found, a figure from a whole-converter search
should be read as one draw of a result that can move by a code step near a
transition, and msb_dnl's margin (0.354 LSB at the worst of six samples
against 0.5) covers that.
