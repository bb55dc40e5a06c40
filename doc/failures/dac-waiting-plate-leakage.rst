Leakage of the waiting DAC plates at low supply
===============================================

At ff, 1.08 V, 85 C (the crossing ff_hot_low) dac_weights gave an MSB weight
error of +0.491 LSB against the own row's 0.1 LSB, and +0.57 LSB on mismatch
sample 1. At ff_hot, 1.32 V, it was -0.018 LSB.

A capacitor that waits for its turn floats on both plates from the end of
precharge until its connect, with its top plate near VREF. The pmos that
touch that plate (the top precharge switch and the sharing pmos, gates at
VDDA) are held off by VDDA - VREF, only 80 mV at 1.08 V. When pre_p rose on
a fast edge, the overlap of the precharge pmos lifted both floating plates
by 20 to 90 mV (most on C8), which took away what hold-off there was. The
waiting capacitors then lost charge through the sharing pmos into P and N
and through the precharge pmos back to VREF, the longer the wait the more,
so the MSB read heavy. At 1.32 V the same lift leaves 0.2 V of hold-off.

Throwaway runs at ff_hot_low on commit a3702c0 split the case
(``signoff sim runs/crossings.toml dac_weights --corner ff_hot_low``):

.. list-table::
   :header-rows: 1

   * - Change
     - MSB weight error
   * - none
     - +0.491 LSB
   * - precharge pmos at l = 0.40 um, W_MIN per unit
     - +0.689 LSB
   * - top-plate sharing pmos at l = 0.40 um
     - +0.217 LSB
   * - both
     - +0.230 LSB
   * - all four sharing pmos at l = 0.40 um
     - +0.153 LSB

So the sharing pmos hold most of the leak, and a longer precharge pmos makes
things worse: its larger channel charge lifts the floating plates further.
Stacking it did the same (+0.316 LSB with the top sharing pmos long), and
holding the bottom plates at VSS until each connect moved the weight at
ff_hot to -0.26 LSB, because the precharge pmos then injects straight into
the capacitor.

The fix keeps the precharge pmos at W_MIN per unit, minimum length, and
makes all four sharing pmos 0.40 um long. pre_p now rises through a
0.15/6.0 um pmos over about 200 ns, so that the precharge pmos bleeds the
lift back to VREF while it turns off, and a pmos gated by conb8 finishes the
edge firmly at the first connect. The NAND drivers of the long sharing pmos
were made three times as strong (twice on the small bits) to keep the pmos
and nmos gates ramping together. On commit db95417 dac_weights gives
-0.019, -0.029, -0.047 and +0.032 LSB at tt, ss_cold, ff_hot and ff_hot at
1.08 V, and the mismatch samples at ff_hot at 1.08 V give -0.055 and -0.400
LSB (the second sample is -0.37 LSB at ff_hot and -0.20 LSB at tt as well,
so most of it is its capacitors). dac_settle
at ss_cold leaves 0.0008 LSB of precharge error and 0.0005 LSB of sharing
error after 125 ns, and dac_order keeps 2.81 and 2.31 ns of margin at
ss_cold and ff_hot with no overlap. The own row dac_msb_weight_low_supply
keeps the case in CI.

The weight at ff_hot_low depends on how long pre_p takes. Before the
power-down footers went in it was +0.161 and +0.134 LSB for pull-ups 2 and
3 um long, and with the second attempt's footers +0.084, +0.045 and -0.003
LSB for 5, 6 and 7 um. At 7 um pre_p is still short of VREF at the first
connect at ff_hot_low, so 6 um was taken. With a faster clock the first
connect comes before pre_p is up, and conb8 then finishes the edge. That
case has not been run.

The slow edge also took away the lift that had made C8 slightly heavy at
the sign-off corners, so without mismatch the MSB now reads 0.02 to 0.05 LSB
light there. On sample 2 of msb_dnl, whose capacitors alone make its MSB
0.18 LSB light, dac_weights gives -0.373 LSB at ff_hot. With the first cut's
comparator msb_dnl still gives 0.153 and 0.416 LSB at ff_hot on its two
samples (in a throwaway copy of commit a3e6581 with that comparator, which
commit 291cf10 then took), and ten of C8's units drawn 10 nm longer, 0.04 of
a unit in all, left that 0.416 LSB as it was, so the DAC is kept as above.
The drawn DAC nulls what its extraction shows with a fraction of a unit on
C8.
