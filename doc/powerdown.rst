Power-down current
==================

In power-down every switch is open, CLKC is low and the logic holds cycle 0,
so what the analog supply and the reference draw is leakage. The
specification's stretch row asks for 100 nA at 85 C at the fast corner. The
converter's powerdown bench gave 230 nA at ff_hot in the first cut.

By block
--------

The powerdown_blocks bench wires track_hold, cs_dac and the comparator as
in the converter, each on its own VDDA branch, holds every control input at
its power-down level through the kit's buffers, and averages each branch over
the same window as the powerdown bench. At ff_hot, on the DAC of the first
cut:

.. list-table::
   :header-rows: 1

   * - Block
     - Current
   * - track_hold
     - 8.2 nA
   * - cs_dac from VDDA
     - 154.9 nA
   * - cs_dac from VREF
     - below 0.01 nA
   * - comparator
     - 67.4 nA
   * - sum
     - 230.5 nA

The sum agrees with the powerdown bench, so the logic boundary cells (on
VDDD, outside the row) and the wiring add nothing to it. The DAC draws two
thirds. Removing groups of its devices in throwaway copies of the netlist
(powerdown_blocks at ff_hot, on the DAC with the wider top precharge
switches, 155.9 nA) shows where it goes:

.. list-table::
   :header-rows: 1

   * - Removed
     - cs_dac from VDDA
   * - nothing
     - 155.9 nA
   * - the NAND gates of the switch drivers
     - 85.7 nA
   * - the NOR gates of the switch drivers
     - 129.3 nA
   * - the nine connect-delay nmos (0.15/6 um), on the first cut's DAC
     - 133.2 nA, from 154.9 nA
   * - the precharge drivers
     - 142.4 nA
   * - the sharing switches, on the first cut's DAC
     - 151.8 nA, from 154.9 nA
   * - the precharge switches
     - 154.8 nA

So the leakage is in the logic of the switch drivers, not in the switches.
The NAND gates of the small bits have a weak pull-down, made of a narrow
nmos with a long channel (up to 1.15 um) to slow the closing ramp of the
pmos switch. In this kit an nmos leaks more as its channel gets longer,
because its threshold falls with length: at ff_hot a 1 um wide nmos leaks
1.9 nA at l = 0.13 um and 12 nA at l = 0.4 um, while a pmos leaks 4.3 and
0.4 nA.

The attempt
-----------

We split each weak NAND nmos of 0.5 um length or more into two series halves
of the same total length. The pull-down stays about as weak, and two off
devices in series leak far less than one. On the same netlist otherwise,
powerdown_blocks at ff_hot gives 124.0 nA for the DAC (from 155.9) and
198.9 nA for the sum. dac_order still gives 2.82 and 2.07 ns of margin at
ss_cold and ff_hot (2.84 and 1.97 before), with no overlap, and dac_weights
keeps the MSB weight within 0.03 LSB at the three corners.

The stretch row is still missed by about a factor of two. What is left is
spread over the NOR gates (about 25 nA), the connect-delay nmos (about
22 nA), the short NAND devices of the large bits, and the comparator
(67 nA), whose tail and latch nmos are long for matching and leak in the
same way. A power-down switch in the VDDA of the DAC drivers would take the
largest part, at the cost of a wake-up of the drivers, and is not tried
here.

The comparator
--------------

In power-down the comparator sits in reset with both integrating nodes and
both latch nodes at VDDA, so its current is the leakage of the devices that
are off with the whole supply across them. The first cut drew the trim code
inverters at l = 0.3 um, the worst length for an nmos here, the tail at
l = 1.3 um, and the clock, SR latch and output pmos at minimum length. The
latch nmos are long too, but they have no voltage across them in reset.

Those devices now have the lengths that leak least: the tail is two series
halves of l = 0.65 um, the trim inverters have a minimum-length nmos and a
pmos of l = 0.4 um, and the pmos that are off in reset have l = 0.25 um and
more width. powerdown_blocks at ff_hot gives 26.2 nA for the comparator
(from 66.8 nA) and 158.3 nA for the three blocks with the DAC as above
(``signoff sim runs/crossings.toml powerdown_blocks --corner ff_hot``,
commit 84e562c). The comparator needs no power-down input. The failure note
on comparator leakage in power-down lists the devices and what they cost in
decision time.

