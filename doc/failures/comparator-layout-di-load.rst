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

This is still open. At tt the range is about 15.7 mV against the 19.7 mV of
the schematic. At ss_cold the same bench on the extracted netlist gives
-13.70 mV at code 0 and +13.32 mV at code 63, with a decision of 16.76 ns,
where the schematic's smallest range was 16.4 mV (comparator_trim, 8
samples), so the extracted comparator misses the 15 mV row there. The last
cut of Di, from 52 to 43 fF, moved the range by only 0.1 mV, so the Di load
is not the whole cause. The clock (94 fF of wiring) and the tail (60 fF) are
far heavier than in the schematic as well, and the bank nodes carry the
junctions of the generator's dogbone contacts (0.10 um² of drain on a
0.15 um switch). The C4 and C5 trim that matched the carries on the
schematic no longer holds either. The banks are to be sized again against
the extracted netlist.
