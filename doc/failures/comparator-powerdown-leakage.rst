Comparator leakage in power-down
================================

In power-down CLKC is low and the comparator sits in reset, with Di+, Di-
and both latch nodes pulled to VDDA. powerdown_blocks at ff_hot gave
66.8 nA for the comparator, a third of the macro's 198.9 nA against the
specification's stretch row of 100 nA.

An operating point of the schematic at ff_hot (a throwaway deck with CLKC
low, the inputs at 0.3 and 0.7 V and trim code 32, 69.0 nA in all) gave
the current of every device. It all went through devices that are off with
the full supply across them:

.. list-table::
   :header-rows: 1

   * - Devices
     - Current
   * - six trim code inverters, their nmos (w=0.3u l=0.3u)
     - 22 nA
   * - the tail (w=1u l=1.3u), with the input pair above it
     - 8.7 nA
   * - the clock pmos (w=2u l=0.13u)
     - 7.5 nA
   * - the pmos of the output buffers, the SR latch and the set and clear
       inverters (l=0.13u)
     - 14.2 nA
   * - the bank switches and enables
     - 7.4 nA
   * - the rest
     - 8.9 nA

In this kit an off nmos leaks more as its channel gets longer, and a pmos
less: at ff_hot, 1.32 V and 1 um of width, an nmos leaks 1.9 nA at
l=0.13u and 12 nA at l=0.4u, a pmos 4.3 nA at l=0.13u and 0.7 nA at
l=0.25u. The trim inverters had been drawn at l=0.3u as static buffers,
which is the worst length for their nmos. The latch nmos are long as well
(l=0.6u), but in reset their drains and sources are both at VDDA and they
carry no current.

Fix
---

Every device that is off in power-down got the length that leaks least,
with its width raised where it sits in the decision path:

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
   * - tail
     - w=1u l=1.3u
     - two in series, w=1.1u l=0.65u each
   * - trim inverters, nmos and pmos
     - w=0.3u l=0.3u
     - nmos w=0.3u l=0.13u, pmos w=0.4u l=0.4u
   * - clock pmos
     - w=2u l=0.13u
     - w=3u l=0.25u
   * - set and clear pmos
     - w=0.6u l=0.13u
     - w=0.8u l=0.25u
   * - SR latch pmos, output buffer pmos
     - w=1u l=0.13u
     - w=1.5u l=0.25u

Two off nmos in series leak about a third of one of twice the length
(3.8 against 10.7 nA per um at ff_hot), because the lower one has almost
no voltage across it and the upper one has its source raised. The series
halves carry about 7% less current than the single tail when on, which
made a decision at ss_cold 0.9 ns slower on the schematic, so each half is
10% wider. The bank switches and enables were left alone, because their
junctions and charge set the weights of the trim bits.

The throwaway operating point gives 24.7 nA, and powerdown_blocks at ff_hot
on the extracted comparator gives 26.2 nA for the comparator and 158.3 nA
for the macro with the DAC unchanged (``signoff sim runs/crossings.toml
powerdown_blocks --corner ff_hot``, commit 84e562c). What is left is spread
over the tail (about 4 nA), the bank switches and enables (about 7 nA), the
trim inverters (about 4 nA) and the logic of the latch and its outputs. comparator_trip on the
same commit gives a decision at 0.1 mV of 12.4, 17.5 and 10.1 ns at tt,
ss_cold and ff_hot (12.0, 17.2 and 9.6 ns before), and the same trim steps
within 0.01 mV at tt.

Taken back
----------

Every converter bench simulates the comparator from its extracted layout,
and the kit draws a sample's mismatch per device in the order of the
extracted netlist, which Magic sets afresh for any change to the layout. The
redrawn comparator therefore gave the fixed-seed samples of the converter
new comparator draws. With it, msb_dnl at ff_hot (``signoff sim
signoff/lift_charge.toml msb_dnl --corner ff_hot --samples 2``, commit
a3e6581) gave 0.036 LSB on sample 1 and 0.682 LSB on sample 2, against the
specification's 0.5 LSB. Sample 2 kept code 34 at 27 C (estimate +0.26 mV),
and at 85 C its offset had moved to +0.60 mV, which splits codes 511 and 512
by 0.31 LSB each way. comparator_trim gives the same sample a drift of
0.49 mV from its 27 C code, the largest of the eight, where the first cut's
comparator gave it 0.19 mV. On top of that the sample's MSB reads 0.37 LSB
light at ff_hot (dac_weights, of which 0.18 LSB is its capacitors alone), so
DNL511 reached -0.68 LSB. The capacitors and the drift alone add up to
0.49 LSB, so no change to the DAC would bring that sample under the row.

The comparator is back at the netlist and layout of the first cut. With it,
the same sample keeps code 34 at 27 C and gives 0.416 LSB at ff_hot with the
DAC of this work (0.091 LSB on sample 1, in a throwaway copy with the first
cut's comparator). The leakage cut above waits for the comparator's next
redraw. It takes the comparator from 66.8 to 26.2 nA at ff_hot, and it must
go in with enough margin on msb_dnl_trimmed for whatever draw the new layout
gives: a 2-sigma capacitor draw with the largest drift from the 27 C trim
already takes 0.49 LSB of the 0.5.
