Trim range and decision time of the extracted comparator
========================================================

The schematic carried 3 fF of estimated wiring on each integrating node.
The first layout put 94 fF there, and the trim range, which scales with
1/C on Di, shrank. The table gives comparator_trip at tt for each step,
on the schematic (estimated wire loads removed) and on the extracted
netlist.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Di+ wiring
     - Code 0
     - Code 63
     - Step 31 to 32
     - Decision
     - Charge
   * - schematic
     - none
     - -19.69 mV
     - +19.69 mV
     - 0.63 mV
     - 8.32 ns
     - 0.86 pC
   * - first layout, latch tracks fixed
     - 94 fF
     - -11.39 mV
     - +11.94 mV
     - 2.19 mV
     - 12.58 ns
     - 1.37 pC
   * - bank capacitors over their switches
     - 74 fF
     - -13.78 mV
     - +14.12 mV
     - 1.12 mV
     - 12.64 ns
     - 1.36 pC
   * - free tracks beside the latch nodes
     - 75 fF
     - -14.35 mV
     - +13.88 mV
     - 1.14 mV
     - 12.40 ns
     - 1.35 pC
   * - pair drains inside, free tracks beside Di
     - 52 fF
     - -15.87 mV
     - +15.34 mV
     - 1.24 mV
     - 11.77 ns
     - 1.30 pC
   * - pair strips on Metal2 only at the channel end
     - 43 fF
     - -16.02 mV
     - +15.47 mV
     - 1.25 mV
     - 11.73 ns
     - 1.30 pC

The large carry step came from the bank nodes. A bank capacitor that is
switched off still adds its series value with the wiring on its bottom
plate, and for the small units that is a large part of the unit, so the low
bits lost more weight than C5. In the first layout each bank node ran down
through the channel to a capacitor below it. The capacitors now sit over
their switch and reset devices, joined to the drains by Metal5 with no
track, which leaves 2.0 fF of wiring on bank 0 and 3.5 fF on bank 5, most
of it the bottom plate to substrate.

The Di load was cut by putting the drain of each input pair piece on its
inner strip (the outer strips carry the tail, next to the guard ring), by
taking the pair's strips up to Metal2 only at the channel end, by moving the
banks next to the latch so that the Di track is short, and by free tracks
beside Di in both channels. Di+ now carries 15 fF to ground, 11 fF to the
tail and 6 fF to VDDA.

At tt the range was then about 15.7 mV against the 19.7 mV of the
schematic, and at ss_cold the same bench gave -13.70 mV at code 0 and
+13.32 mV at code 63, with a decision of 16.76 ns, so the extracted
comparator missed the 15 mV row there. The last cut of Di, from 52 to
43 fF, moved the range by only 0.1 mV, so the Di load is not the whole
cause. The clock (94 fF of wiring) and the tail (60 fF) are far heavier
than in the schematic as well, and the bank nodes carry the junctions of
the generator's dogbone contacts (0.10 um² of drain on a 0.15 um switch).

Fix
---

The banks were sized again against the extracted netlist, in four passes of
comparator_trip at the three corners, each on a fresh layout from the same
size table. A switched-off unit loads Di with about its bottom-plate
wiring and junction, so the effective weight of bit k is close to C_k less a
fixed part, and the small bits needed the largest increase (C0 by 35%, C5
by 26%). With the sizes now in the schematic and in the layout script's
table, comparator_trip on the extracted comparator gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step
     - Range each way from the neutral point
     - Decision
   * - tt
     - 0.596 mV
     - 17.8 mV
     - 12.0 ns
   * - ss_cold
     - 0.527 mV
     - 15.2 mV
     - 17.2 ns
   * - ff_hot
     - 0.693 mV
     - 20.2 mV
     - 9.6 ns

The range at ss_cold is 1.6% over the specification's 15 mV, and the
largest step at ff_hot 1% under the 0.7 mV of the own row trim_carry_step,
because the trim gain is 1.32 times larger at ff_hot than at ss_cold. The
clock and tail wiring are still far above the schematic's estimate; cutting
them would give the window more room.
