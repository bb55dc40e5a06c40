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

Cause
-----

Both widths equal the MSB's shared charge less the sum of the lower
capacitors' charges, so a light MSB narrows both codes alike. The dac_weights
testbench measures that error directly. It runs the track-and-hold and the DAC
with the comparator as their load through the switch sequences of codes 511,
512 and 514 at the converter's timing, and prints the MSB weight error in
widths of code 513 (negative for a light MSB). With the first-cut DAC,
``signoff sim signoff/lift_charge.toml dac_weights --corner C`` printed:

.. list-table::
   :header-rows: 1

   * - Corner
     - MSB weight error
   * - tt
     - -0.217 LSB
   * - ss_cold
     - -0.206 LSB
   * - ff_hot
     - -0.239 LSB
   * - tt, samples 1 and 2 (``--samples 2``)
     - -0.265, -0.395 LSB

The samples draw the same capacitors as the converter's samples of the same
seed. A copy of the converter's trial deck, with the header of the dac_weights
sample decks, printed the same first unit of C8 and the same C0 (9.76496 and
9.79286 fF for sample 1, 9.7821 and 9.75696 fF for sample 2). Twice the
sample's error, -0.53 and -0.79 LSB, is close to the sums of DNL511 and DNL512
that msb_dnl found at tt (-0.47 and -0.75 LSB), so the light MSB accounts
for the whole narrowing.

To find the charge that the capacitors bring beyond their units, we changed
one class of parasitic at a time in a copy of cs_dac and ran the tt deck that
``signoff sim`` wrote for dac_weights with ngspice directly:

.. list-table::
   :header-rows: 1

   * - Change to the first-cut DAC
     - Error at tt
   * - none
     - -0.217 LSB
   * - plate wiring removed
     - -0.217 LSB
   * - precharge switch junctions removed (as, ad, ps and pd near zero)
     - -0.198 LSB
   * - sharing switch junctions removed
     - -0.175 LSB
   * - all switch junctions removed
     - -0.156 LSB
   * - precharge gate drivers slowed with 8 um channels
     - -0.190 LSB
   * - sharing switches at 0.15 um per unit from C0 up
     - -0.194 LSB
   * - both precharge switches at 0.15 um per unit from C0 up
     - -0.031 LSB (+7.08 LSB at ff_hot)
   * - bottom precharge nmos alone at 0.15 um per unit
     - -0.058 LSB
   * - top precharge pmos alone at 0.15 um per unit, one finger
     - +0.026 LSB
   * - the same pmos folded into 2.4 um fingers
     - -0.269 LSB
   * - dummies with drain and source on the plate, making up both precharge
       switches to 0.15 um per unit
     - -0.239 LSB

The cause is the precharge switches. Their widths were scaled down from
C8's 1.02 um and stopped at the minimum of 0.15 um from C5 down, so C0's
switches were 37 times wider per unit than C8's. When they open, part of
their channel and gate charge stays on the plates and is shared with the
capacitor's own. At tt, just before sharing, C0's plates stood 42 and 31 mV
above VREF and 0 V, and C8's about 2 mV. Per unit the small bits got far
more of that charge than C8, so C0 to C7 plus one unit outweighed the MSB.
Wiring, junctions and the sharing switches each move the error by a few
hundredths of an LSB.

The error is the small difference between the MSB's extra charge and that
of the other bits, which are about 250 units' worth each. A dummy that copies
a switch's charge to within a few percent therefore misses by as much as the
original fault, and so does a folded pmos, whose shared drain diffusion gives the
large bits less junction per unit than C0.

Fix
---

The top precharge pmos is now 0.15 um per unit from C0 up (38.4 um for C8),
one finger, as the conducting switch itself rather than a dummy. The bottom
nmos keeps its old widths. Scaling it too made the MSB 7 LSB heavy at
ff_hot, because an off nmos with 0.5 V across it leaks about 1 nA per um of
width there (ff, 85 C), and the shared bottom plates lose that charge out
of N or P for the rest of the conversion, the MSB for the longest. The pmos
is held off by VDDA above VREF and leaks about 8 pA per um at ff_hot.

With the fix, the same command printed:

.. list-table::
   :header-rows: 1

   * - Corner
     - MSB weight error
     - Before
   * - tt
     - +0.026 LSB
     - -0.217 LSB
   * - ss_cold
     - +0.006 LSB
     - -0.206 LSB
   * - ff_hot
     - -0.018 LSB
     - -0.239 LSB
   * - tt, samples 1 and 2
     - -0.026, -0.157 LSB
     - -0.265, -0.395 LSB
   * - ss_cold, samples 1 and 2
     - -0.038, -0.136 LSB
     - not run
   * - ff_hot, samples 1 and 2
     - -0.010, -0.239 LSB
     - -0.261, -0.506 LSB

The figures before the fix at ff_hot come from the sample decks that
``signoff sim`` wrote, run by ngspice with the first-cut DAC. Twice them,
-0.52 and -1.01 LSB, again match the sums of DNL511 and DNL512 that msb_dnl
found at ff_hot. The drawn capacitors alone (the sums of their values in the
tt sample decks) give -0.050 and -0.179 LSB on samples 1 and 2, so what is
left on the samples is capacitor mismatch, with a few hundredths of an LSB
more at ff_hot. Sample 2 is a 2-sigma sample of that mismatch. The
own row dac_msb_weight holds the error within 0.1 LSB at every corner
without mismatch, and the stretch row dac_msb_weight_samples prints it on the
two msb_dnl samples.

The switch order and settling still hold (``signoff sim
signoff/lift_charge.toml BENCH --corner C``). dac_order gives a polarity
margin of 2.37, 2.84 and 1.97 ns at tt, ss_cold and ff_hot, with no overlap.
dac_settle gives a precharge error of 0.0025, 0.0041 and 0.0075 LSB and a
sharing error after 125 ns of 0.0031, 0.0005 and 0.077 LSB. The ff_hot deck
that ``signoff sim`` wrote, run with the first-cut DAC, gave 0.079 LSB of
sharing error, so that figure is not from the fix.

The wider top switch leaves more charge on the floating plate pairs, and
C8's plates now stand about 0.11 to 0.15 V above VREF and 0 V just before
sharing (1.110 V on its top plate at ss_cold, 30 mV above VDDA, from the
ss_cold deck run by ngspice with the fix). That puts the top pmos at the
edge of conduction at ss_cold, and the ss_cold figures above include it.

The residues after the sequences of codes 0 and 1023 grew by 0.5% at tt (a
copy of the dac_weights deck with those sequences), so the DAC's total charge
against C_TH grew by about as much, and the converter's codes per volt will
fall by about 0.5%. C_TH was then trimmed for 1022 codes
per volt.

With the fix, the production trim in the clean-clone sign-off run of commit
b71dfcc (msb_dnl, 2 samples a corner, the comparator extracted) gives a
largest DNL of codes 511 and 512 of 0.024 and 0.212 LSB at tt, 0.120 and
0.209 LSB at ss_cold and 0.113 and 0.354 LSB at ff_hot, where the first cut
had 0.609 LSB at ff_hot. The same run's dac_weights samples print the same
drawn capacitors as msb_dnl's. One dac_weights sample deck, ff_hot sample 2,
stopped there with 'timestep too small' at 15 ns, so its signed figure
(a stretch row) was not printed in that run.
