Power-down current
==================

In power-down every switch is open, CLKC is low and the logic holds cycle 0,
so what the analog supply and the reference draw is leakage. The
specification's stretch row asks for 100 nA at 85 C at the fast corner. The
converter's powerdown bench gave 230 nA at ff_hot in the first cut.

The DAC's power-down input
--------------------------

cs_dac has a PD input, wired in sar_adc to PD_B, the PD pin through a kit
buffer on VDDD (VDDD equals VDDA at every corner). It takes effect at once,
while the logic follows three falling clock edges later. Inside the DAC, PD
and its complement pdb switch a footer under every gate whose output is high
in power-down and a header over every gate whose output is low:

.. list-table::
   :header-rows: 1

   * - Gate
     - Level in power-down
     - Cut by
   * - NAND drivers of the pmos switches (sp_dir, sp_rev)
     - high, switch open
     - footer under the nmos pair, twice its width
   * - NOR drivers of the nmos switches (sn_dir, sn_rev)
     - low, switch open
     - header over the pmos pair, four times its width at 0.40 um
   * - connect delay pull-down, condb and polb inverters
     - high
     - one 0.30 um footer a bit
   * - cond inverter
     - low
     - 1.20/0.40 um header
   * - precharge drivers pre_x and pre_p, pre_n
     - high, low
     - footer, header

Only the half of a gate that is off in power-down is cut, so every node is
still driven to its power-down level and no switch closes or floats. If PD
rises in the middle of a conversion, a closed switch stays closed until the
logic clears CON, and then opens through the uncut half of its driver. The
headers are long because a long pmos of this kit leaks less, and the
footers are short because a long nmos leaks more.

By block
--------

The powerdown_blocks bench wires track_hold, cs_dac and the comparator as
in the converter, each on its own VDDA branch, holds every control input
(PD high) at its power-down level through the kit's buffers, and averages
each branch over the same window as the powerdown bench. At ff_hot, on
commit 3a8177d (``signoff sim signoff/lift_charge.toml powerdown_blocks
--corner ff_hot``):

.. list-table::
   :header-rows: 1

   * - Block
     - Current
   * - track_hold
     - 8.2 nA
   * - cs_dac from VDDA
     - 24.7 nA
   * - cs_dac from VREF
     - below 0.2 nA
   * - comparator
     - 66.8 nA
   * - sum
     - 99.5 nA

The powerdown bench on the same commit gives 99.52 nA at ff_hot, so the
stretch row is met by 0.5 nA. Most of what is left is the comparator's. A
cut of the comparator to 26.2 nA was built and taken back (below).

How the DAC got there
---------------------

The first cut's DAC drew 154.9 nA, nearly all of it in the logic of the
switch drivers. In this kit an nmos leaks more as its channel gets longer,
because its threshold falls with length: at ff_hot a 1 um wide nmos leaks
1.9 nA at l = 0.13 um and 12 nA at l = 0.4 um, while a pmos leaks 4.3 and
0.4 nA. Splitting the long, weak NAND pull-downs of the small bits into two
series halves brought the DAC to 124.0 nA. The longer sharing pmos for the
fast, hot, low-supply case need NAND drivers three times as strong, which
raised it to 115.9 nA before the power-down input went in. Each step below is
a powerdown_blocks run at ff_hot:

.. list-table::
   :header-rows: 1

   * - Attempt
     - cs_dac from VDDA
   * - footers four times the NAND pair, headers four times the NOR pair and
       twice the cond pull-up, all 0.13 um long
     - 40.6 nA
   * - headers 0.40 um long at twice the width
     - 30.5 nA
   * - NAND footers twice the pair, headers four times the NOR pair and
       twice the cond pull-up at 0.40 um, logic footers 0.30 um, NOR
       pull-ups a fifth stronger (commit db95417)
     - 24.7 nA

In a stack of two off devices the current is set by the one that leaks
less, so the second and third attempts made the headers and footers
themselves leak less. Of the 24.7 nA that remain, about 9.7 nA pass the
headers (NOR drivers, cond inverters and precharge driver), 4.6 nA the NAND
footers and 5.6 nA the logic footers, and about 5 nA is junction leakage.

None of this moved the switch timing by much. dac_order gives 2.81 and
2.31 ns of margin at ss_cold and ff_hot with no overlap, dac_settle leaves
0.0005 LSB of sharing error after 125 ns at ss_cold, dac_weights keeps the
MSB weight within 0.05 LSB at tt, ss_cold and ff_hot and at ff_hot with
1.08 V, and the wake bench still gives the first valid code 1.069 periods
after PD falls at tt (all on commit db95417).

The comparator
--------------

The comparator below was built and then taken back, because its new layout
gave the converter's fixed-seed samples new comparator draws, and with them
msb_dnl missed its row at ff_hot (failure note on comparator leakage in
power-down). The comparator is the first cut's, at 66.8 nA.

In power-down the comparator sits in reset with both integrating nodes and
both latch nodes at VDDA, so its current is the leakage of the devices that
are off with the whole supply across them. The first cut drew the trim code
inverters at l = 0.3 um, the worst length for an nmos here, the tail at
l = 1.3 um, and the clock, SR latch and output pmos at minimum length. The
latch nmos are long too, but they have no voltage across them in reset.

Those devices now have the lengths that leak least: the tail is two series
halves of l = 0.65 um, the trim inverters have a minimum-length nmos and a
pmos of l = 0.4 um, and the pmos that are off in reset have l = 0.25 um and
more width. powerdown_blocks at ff_hot gave 26.2 nA for the comparator
(from 66.8 nA), and 158.3 nA for the three blocks with the DAC as it then
was, at 124.0 nA (``signoff sim runs/crossings.toml powerdown_blocks
--corner ff_hot``, commit 84e562c). The comparator needs no power-down input. The failure note
on comparator leakage in power-down lists the devices and what they cost in
decision time.

