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
